"""Gain-boosted folded-cascode OTA core, netlisted from the sizing record."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from kadcell.spice import Subckt

ROOT = Path(__file__).resolve().parents[1]

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

PORTS = ["inp", "inn", "outp", "outn", "vcmfb", "vbn", "vbp", "vbp_boost", "vbp_casc_boost",
         "vref_fold", "vref_sink", "vdd", "vss"]
BIAS_PORTS = ["vbn", "vbp", "vbp_boost", "vbp_casc_boost", "vref_fold", "vref_sink"]

DEVICES = {
    "main": ["pair", "tail", "source", "pcascode", "ncascode", "sink"],
    "pbooster": ["input", "tail", "source", "cascode", "sink"],
    "nbooster": ["input", "tail", "load"],
}
LEVELS = ["vcmi", "vocm", "fold", "sink_top"]

MIN_L = 0.15
MIN_FINGER_W = 0.42
MIN_MIM_SIDE = 2.0
MIM_AREA_CAP = 2e-15
MIM_GROWTH = 0.15
COMPENSATED = {"pbooster": "pgate", "nbooster": "ngate"}
BIAS_REPLICAS = {"pair": ("main", "pair"), "tail": ("main", "tail"), "source": ("main", "source"),
                 "boost": ("pbooster", "source")}
BIAS = "benches/ota_bias.inc"
# name=value on a .param line; a value in braces may hold spaces
PARAM = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{]\S*)")

RECORD = "design/ota.json"
TABLE = "doc/ota_devices.inc"
TABLE_ROWS = [
    ("main", "pair", "input pair, a side", "nfet_01v8"),
    ("main", "tail", "tail", "nfet_01v8"),
    ("main", "source", "PMOS source, a side", "pfet_01v8"),
    ("main", "pcascode", "PMOS cascode, a side", "pfet_01v8"),
    ("main", "ncascode", "NMOS cascode, a side", "nfet_01v8"),
    ("main", "sink", "NMOS sink, a side", "nfet_01v8"),
    ("pbooster", "input", "PMOS-cascode booster input", "nfet_01v8"),
    ("pbooster", "tail", "PMOS-cascode booster tail", "nfet_01v8"),
    ("pbooster", "source", "PMOS-cascode booster source", "pfet_01v8"),
    ("pbooster", "cascode", "PMOS-cascode booster cascode", "pfet_01v8"),
    ("pbooster", "sink", "PMOS-cascode booster mirror", "nfet_01v8"),
    ("nbooster", "input", "NMOS-cascode booster input", "pfet_01v8"),
    ("nbooster", "tail", "NMOS-cascode booster tail", "pfet_01v8"),
    ("nbooster", "load", "NMOS-cascode booster mirror", "nfet_01v8"),
]
COMPENSATION_ROWS = [
    ("pbooster", "PMOS-cascode booster output to vss, a side"),
    ("nbooster", "NMOS-cascode booster output to vss, a side"),
]


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitor:
    w: float
    l: float

    @property
    def capacitance(self):
        return MIM_AREA_CAP * (self.w + MIM_GROWTH) * (self.l + MIM_GROWTH)


@dataclass(frozen=True)
class Device:
    w: float
    l: float
    fingers: int
    id: float

    @property
    def finger_w(self):
        return self.w / self.fingers


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise RecordError(f"{where} must be a positive number, not {value!r}")
    return float(value)


def _device(entry, where):
    if not isinstance(entry, dict):
        raise RecordError(f"{where} must be an object with w, l, fingers and id")
    missing = [key for key in ("w", "l", "fingers", "id") if key not in entry]
    if missing:
        raise RecordError(f"{where} has no {', '.join(missing)}")
    fingers = entry["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise RecordError(f"{where}.fingers must be a positive whole number, not {fingers!r}")
    device = Device(_number(entry["w"], f"{where}.w"), _number(entry["l"], f"{where}.l"), fingers,
                    _number(entry["id"], f"{where}.id"))
    if device.l < MIN_L - 1e-9:
        raise RecordError(f"{where}.l = {device.l} um is below the {MIN_L} um minimum")
    if device.finger_w < MIN_FINGER_W - 1e-9:
        raise RecordError(f"{where}: finger width {device.finger_w:g} um is below {MIN_FINGER_W} um")
    finger_nm = device.finger_w * 1000
    if abs(finger_nm - round(finger_nm / 5) * 5) > 1e-6:
        raise RecordError(f"{where}: w = {device.w:g} um does not split into {fingers} fingers on the 5 nm grid")
    return device


def _capacitor(entry, where):
    """A booster's compensation capacitor, or None where the record has none or 0."""
    if entry is None or (not isinstance(entry, bool) and isinstance(entry, (int, float)) and entry == 0):
        return None
    if not isinstance(entry, dict):
        raise RecordError(f"{where} must be 0 or an object with w and l")
    missing = [key for key in ("w", "l") if key not in entry]
    if missing:
        raise RecordError(f"{where} has no {', '.join(missing)}")
    capacitor = Capacitor(_number(entry["w"], f"{where}.w"), _number(entry["l"], f"{where}.l"))
    for side in ("w", "l"):
        value = getattr(capacitor, side)
        if value < MIN_MIM_SIDE - 1e-9:
            raise RecordError(f"{where}.{side} = {value:g} um is below the {MIN_MIM_SIDE:g} um minimum")
        if abs(value * 1000 - round(value * 200) * 5) > 1e-6:
            raise RecordError(f"{where}.{side} = {value:g} um is off the 5 nm grid")
    if "c_f" in entry:
        stated = _number(entry["c_f"], f"{where}.c_f")
        if abs(stated / capacitor.capacitance - 1) > 0.01:
            raise RecordError(f"{where}.c_f = {stated:g} F does not match its {capacitor.w:g}/{capacitor.l:g} um "
                              f"({capacitor.capacitance:.4g} F)")
    unknown = sorted(set(entry) - {"w", "l", "c_f"})
    if unknown:
        raise RecordError(f"{where} has an unknown entry {unknown[0]!r}")
    return capacitor


def _section(record, name, where):
    section = record.get(name)
    if not isinstance(section, dict):
        raise RecordError(f"{where} has no {name!r} section")
    return section


def read_record(path):
    """The OTA sizing record as {group: {role: Device}}, with its levels and supply."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"cannot read the OTA sizing record {path}: {error.strerror or error}") from None
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(record, dict):
        raise RecordError(f"{path} must hold one JSON object")

    name = path.name
    if not isinstance(record.get("source"), str) or not record["source"].strip():
        raise RecordError(f"{name} does not say where it came from (source)")
    vdd = _number(_section(record, "supply", name).get("vdd"), f"{name}: supply.vdd")
    levels = _section(record, "levels", name)
    for level in LEVELS:
        _number(levels.get(level), f"{name}: levels.{level}")
    if record.get("bias_ports") != BIAS_PORTS:
        raise RecordError(f"{name}: bias_ports must be {BIAS_PORTS}, not {record.get('bias_ports')!r}")

    devices = {}
    for group, roles in DEVICES.items():
        section = _section(record, group, name)
        devices[group] = {role: _device(section.get(role), f"{name}: {group}.{role}") for role in roles}

    compensation = record.get("compensation", {})
    if not isinstance(compensation, dict):
        raise RecordError(f"{name}: compensation must be an object keyed by booster")
    unknown = sorted(set(compensation) - set(COMPENSATED))
    if unknown:
        raise RecordError(f"{name}: compensation names an unknown booster {unknown[0]!r}")
    capacitors = {group: _capacitor(compensation.get(group), f"{name}: compensation.{group}")
                  for group in COMPENSATED}
    return {"source": record["source"], "vdd": vdd, "levels": dict(levels), "devices": devices,
            "compensation": capacitors}


def bias_values(found):
    """Parameters of the testbenches' bias block that follow a record read by read_record: the replica
    fingers, their currents and the fold and sink levels, as the deck writes them."""
    values = {}
    for name, (group, role) in BIAS_REPLICAS.items():
        device = found["devices"][group][role]
        values |= {f"{name}_w": f"{device.finger_w:.6g}", f"{name}_l": f"{device.l:g}",
                   f"{name}_id": f"{{{device.id * 1e6:.6g}u/{device.fingers}}}"}
    levels = found["levels"]
    values |= {"vcmi": f"{levels['vcmi']:g}", "vocm": f"{levels['vocm']:g}",
               "fold_drop": f"{found['vdd'] - levels['fold']:.6g}", "sink_top": f"{levels['sink_top']:.6g}"}
    return values


def with_bias(text, values):
    """text with every named .param value replaced; each name must be set exactly once."""
    seen = dict.fromkeys(values, 0)

    def swap(match):
        key = match.group(1)
        if key not in values:
            return match.group(0)
        seen[key] += 1
        return f"{key}={values[key]}"

    lines = [PARAM.sub(swap, line) if line.lower().startswith(".param ") else line for line in text.splitlines()]
    wrong = [key for key, count in seen.items() if count != 1]
    if wrong:
        raise RecordError(f"the bias block sets {wrong[0]} {seen[wrong[0]]} times, not once")
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


@dataclass
class OtaCore:
    """Schematic-only cell: it has no layout method, so the builder writes its netlist alone."""

    name: str
    record: str = RECORD
    compensated: bool = True

    def record_path(self):
        path = Path(self.record)
        return path if path.is_absolute() else ROOT / path

    def ports(self):
        return list(PORTS)

    def schematic(self):
        found = read_record(self.record_path())
        devices, capacitors = found["devices"], found["compensation"]
        if not self.compensated:
            capacitors = dict.fromkeys(capacitors)
        main, pbooster, nbooster = devices["main"], devices["pbooster"], devices["nbooster"]
        circuit = Subckt(self.name, self.ports())

        def add(name, model, drain, gate, source, device):
            body = "vss" if model == NMOS else "vdd"
            circuit.mos(name, model, drain, gate, source, body, device.finger_w, device.l, device.fingers)

        add("tail", NMOS, "tail", "vbn", "vss", main["tail"])
        for side, inp, out in (("p", "inp", "outp"), ("n", "inn", "outn")):
            fold, sink, pgate, ngate = f"fold_{side}", f"sink_{side}", f"pgate_{side}", f"ngate_{side}"

            add(f"pair_{side}", NMOS, fold, inp, "tail", main["pair"])
            add(f"source_{side}", PMOS, fold, "vbp", "vdd", main["source"])
            add(f"pcascode_{side}", PMOS, out, pgate, fold, main["pcascode"])
            add(f"ncascode_{side}", NMOS, out, ngate, sink, main["ncascode"])
            add(f"sink_{side}", NMOS, sink, "vcmfb", "vss", main["sink"])

            # the input on the output branch senses, so the booster inverts from the fold node to the gate
            tail, diode = f"pb_tail_{side}", f"pb_diode_{side}"
            add(f"pb_tail_{side}", NMOS, tail, "vbn", "vss", pbooster["tail"])
            for branch, gate, drain in (("out", fold, pgate), ("diode", "vref_fold", diode)):
                top = f"pb_fold_{branch}_{side}"
                add(f"pb_input_{branch}_{side}", NMOS, top, gate, tail, pbooster["input"])
                add(f"pb_source_{branch}_{side}", PMOS, top, "vbp_boost", "vdd", pbooster["source"])
                add(f"pb_cascode_{branch}_{side}", PMOS, drain, "vbp_casc_boost", top, pbooster["cascode"])
                add(f"pb_sink_{branch}_{side}", NMOS, drain, diode, "vss", pbooster["sink"])

            tail, diode = f"nb_tail_{side}", f"nb_diode_{side}"
            add(f"nb_tail_{side}", PMOS, tail, "vbp", "vdd", nbooster["tail"])
            for branch, gate, drain in (("out", sink, ngate), ("diode", "vref_sink", diode)):
                add(f"nb_input_{branch}_{side}", PMOS, drain, gate, tail, nbooster["input"])
                add(f"nb_load_{branch}_{side}", NMOS, drain, diode, "vss", nbooster["load"])

            # the bottom plate goes to vss, where its larger parasitic does no harm
            for group, prefix in (("pbooster", "pb"), ("nbooster", "nb")):
                capacitor = capacitors[group]
                if capacitor:
                    circuit.mim(f"{prefix}_comp_{side}", MIM, f"{COMPENSATED[group]}_{side}", "vss",
                                capacitor.w, capacitor.l)
        return circuit


def device_table(devices, record=RECORD, capacitors=None):
    """The device table of doc/ota.rst, in reStructuredText, from the devices of a sizing record and
    its compensation capacitors."""
    lines = [
        f".. written by make ota-table (python3 -m kadcell.ota --record {record} --table {TABLE})",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Device",
        "     - Type",
        "     - W/L (um)",
        "     - Fingers",
        "     - Current at tt (uA)",
    ]
    for group, role, label, kind in TABLE_ROWS:
        device = devices[group][role]
        lines += [
            f"   * - {label}",
            f"     - {kind}",
            f"     - {device.w:g}/{device.l:g}",
            f"     - {device.fingers}",
            f"     - {device.id * 1e6:.3g}",
        ]
    for group, label in COMPENSATION_ROWS:
        capacitor = (capacitors or {}).get(group)
        if capacitor:
            lines += [
                f"   * - {label}, {capacitor.capacitance * 1e15:.0f} fF",
                "     - cap_mim_m3_1",
                f"     - {capacitor.w:g}/{capacitor.l:g}",
                "     - 1",
                "     - none",
            ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kadcell.ota",
                                     description="write the OTA device table, or the bench bias block, from a record")
    parser.add_argument("--record", default=RECORD, help=f"sizing record (default {RECORD})")
    parser.add_argument("--table", default=TABLE, help=f"table to write (default {TABLE})")
    parser.add_argument("--bias", help=f"bias block to bring to the record in place (for example {BIAS})")
    args = parser.parse_args(argv)
    absolute = lambda name: Path(name) if Path(name).is_absolute() else ROOT / name
    try:
        found = read_record(absolute(args.record))
        if args.bias:
            try:
                text = absolute(args.bias).read_text()
            except OSError as error:
                raise RecordError(f"cannot read {args.bias}: {error.strerror or error}") from None
            absolute(args.bias).write_text(with_bias(text, bias_values(found)))
            print(f"brought {args.bias} to {args.record}")
            return 0
    except RecordError as error:
        print(f"ota: {error}", file=sys.stderr)
        return 2
    absolute(args.table).write_text(device_table(found["devices"], args.record, found["compensation"]))
    print(f"wrote {args.table} from {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
