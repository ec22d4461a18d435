"""Hand sizing of the OTA core from the locked limits and the device tables.

    python3 -m kadcell.sizing [--table CSV] [--record JSON]
"""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from kadcell import devices

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "frontend.limits.toml"
ARRAY_CAPS = ROOT / "design" / "mim_array_caps.csv"
RECORD = ROOT / "design" / "ota_start.json"
MIM_PARAMETERS = Path("sky130A") / "libs.tech" / "combined" / "continuous"

NMOS = "nfet_01v8"
PMOS = "pfet_01v8"
CORNERS = ("tt", "ss_cold", "ff_hot")
BOLTZMANN = 1.380649e-23

MARGIN = 0.050
TARGET_MARGIN = 0.075
SLACK = 1e-9

# stage
VCMI = 1.0
VOCM = 0.75
RESIDUE = 0.73
AMPLIFY = 22e-9
LOAD = 0.5e-12
FLICKER_START = 1e3
RECORD_BETA = 0.19
RECORD_LOAD = 1.6e-12
SETTLING_SHARE = 0.5

# allowances for parts that are not drawn yet
SWITCH_CAP = 20e-15
CMFB_CAP = 100e-15
DRAIN_CAP_PER_UM = 0.75e-15
GATE_SOURCE_SHARE = 0.8
MIRROR_MARGIN = 2.0

# main branch currents of one side
PAIR_CURRENT = 400e-6
TAIL_CURRENT = 2 * PAIR_CURRENT
SOURCE_RATIO = 1.1
SOURCE_STEP = 10e-6
SOURCE_CURRENT = math.ceil(SOURCE_RATIO * TAIL_CURRENT / SOURCE_STEP - 1e-6) * SOURCE_STEP
SOURCE_LENGTH = 1.0
CURRENT_STEP = 0.5e-6
MIN_BOOSTER_CURRENT = 1e-6

# A booster's noise at the output grows with its unity-gain frequency, so it sits at the low end of its
# window, twice the closed-loop band at tt, which keeps it above the loop's unity gain at every corner.
BOOSTER_SPAN = 2.0
MAX_BOOSTER_CURRENT = 60e-6
CORE_CURRENT_GOAL = 2.2e-3

# the OTA noise with kT/C that ota_step holds (150 uV less room for the phase-1 term), and the hand goal
# below it; the boosters grow until the goal is met at every corner
OTA_NOISE_ROW_UV = 135.0
OTA_NOISE_GOAL_UV = 130.0
NOISE_START = 1e3
NOISE_STOP = 10e9
NOISE_POINTS = 40

# booster compensation in cap_mim_m3_1, from the kit's 2 fF/um2 and 0.15 um edge growth at tt
MIM_AREA_CAP = 2e-15
MIM_GROWTH = 0.15
MIM_MIN_SIDE = 2.0
MIM_STEP = 0.01

FINGER_MAX = 6.0
FINGER_MIN = 0.5
FINGER_STEP = 0.05

# Vgs rises by k (sqrt(phi + vsb) - sqrt(phi)) with phi = 0.9 V. The device tables hold vsb = 0 only,
# so k was fitted to .op of the kit's models at tt (W = 10 um, vsb 0 to 0.5 V), by length from the value given.
BODY_PHI = 0.9
BODY_EFFECT = {NMOS: ((0.15, 0.32), (0.5, 0.405), (1.0, 0.44)), PMOS: ((0.15, 0.35), (0.25, 0.49))}

# flicker falls as 1/f^a; the tables give it at 1 kHz only, and a is the slope of the kit's .noise from
# 1 to 10 kHz on the lengths used here (ef of the model cards), not the 1 of the textbook
FLICKER_EXPONENT = {NMOS: 0.84, PMOS: 0.97}

GROUPS = ("main", "pbooster", "nbooster")


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Part:
    kind: str
    l: float
    current: float
    density: float
    fingers: int = 0
    w: float = 0.0
    multiple: int = 1

    def sized(self):
        """Width from current and density, in fingers of at most FINGER_MAX um on a 50 nm step."""
        width = self.current * 1e6 / self.density
        fingers = max(self.multiple, math.ceil(width / FINGER_MAX / self.multiple) * self.multiple)
        finger = max(FINGER_MIN, math.ceil(width / fingers / FINGER_STEP - 1e-6) * FINGER_STEP)
        total = round(fingers * finger, 3)
        return replace(self, fingers=fingers, w=total, density=self.current * 1e6 / total)

    def trial(self, density):
        return replace(self, density=density, w=self.current * 1e6 / density)

    def record(self):
        return {"w": self.w, "l": self.l, "fingers": self.fingers, "id": round(self.current, 9)}


@dataclass
class Point:
    """One part at one corner, with the table's figures scaled to the part's width and current."""

    part: Part
    vgs: float
    vdsat: float
    vds: float
    gm: float
    gds: float
    cgg: float
    gamma: float
    flicker: float

    def vgs_at(self, vsb):
        return self.vgs + body_shift(self.part, vsb)


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = "nom"


@dataclass
class Limits:
    corners: dict
    settle_pct: float
    noise_uv: float
    gain_db: float


@dataclass
class Margin:
    group: str
    name: str
    device: str
    available: float
    vdsat: float
    required: float = MARGIN

    @property
    def value(self):
        return self.available - self.vdsat

    @property
    def missed(self):
        return self.value < self.required - SLACK


@dataclass
class Design:
    parts: dict
    reference: float = TARGET_MARGIN
    choices: dict = field(default_factory=dict)
    compensation: dict = field(default_factory=lambda: {"pbooster": 0.0, "nbooster": 0.0})


def body_coefficient(part):
    found = BODY_EFFECT[part.kind][0][1]
    for length, value in BODY_EFFECT[part.kind]:
        if part.l >= length - 1e-9:
            found = value
    return found


def body_shift(part, vsb):
    return body_coefficient(part) * (math.sqrt(BODY_PHI + max(vsb, 0.0)) - math.sqrt(BODY_PHI))


def parallel(*resistances):
    return 1 / sum(1 / r for r in resistances)


def worst(values, lowest=True):
    """Corner of the smallest value (or of the largest) and the value."""
    if not values:
        raise SizingError("no corner to pick the worst from")
    pick = min if lowest else max
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


# inputs

def load_limits(path=LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the limits {path}: {error}") from None
    corners = {}
    for entry in data.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                            float(entry["temp"]), entry.get("cap", "nom"))
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"corner entry {entry!r} in {path} is incomplete: {error}") from None
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise SizingError(f"{path} has no corner {missing[0]}")

    rows = {entry.get("name"): entry for entry in data.get("spec", [])}

    def bound(row, key):
        try:
            return float(rows[row][key])
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path} has no {key} for the row {row}") from None

    return Limits({name: corners[name] for name in CORNERS}, bound("settling", "max"), bound("noise", "max"),
                  bound("dc_gain", "min"))


def load_array(path=ARRAY_CAPS):
    """Cs, Cf and the summing-node parasitic of side p at tt, in F, from the measured array."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SizingError(f"cannot read the array capacitances {path}: {error.strerror or error}") from None
    rows = [line for line in lines if line.strip() and not line.startswith("#")]
    sampling = feedback = ground = 0.0
    seen = set()
    try:
        for row in csv.DictReader(rows):
            quantity, net, to = row["quantity"], row["net"], row["to"]
            value = float(row["femtofarad"]) * 1e-15
            if quantity == "group" and to == "sump":
                if net == "cpc":
                    feedback += value
                else:
                    sampling += value
                seen.add("feedback" if net == "cpc" else "sampling")
            elif quantity == "ground" and net == "sump":
                ground += value
                seen.add("ground")
            elif quantity == "coupling" and net == "sump":
                # the other summing node moves in antiphase, so its coupling counts twice
                ground += 2 * value if to == "sumn" else value
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: unread row ({error})") from None
    if seen != {"feedback", "sampling", "ground"}:
        raise SizingError(f"{path} lacks the Cf group, the sampling groups or the summing node's ground")
    return {"cs": sampling, "cf": feedback, "parasitic": ground}


def mim_scale(cap):
    """Capacitance of the 7.6 um MiM unit at the corner's capacitor parameters over the nominal one."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SizingError("PDK_ROOT is not set")
    values = {}
    for corner in ("nom", cap):
        path = Path(pdk) / MIM_PARAMETERS / f"parameters_cap_{corner}.spice"
        try:
            text = path.read_text()
        except OSError:
            raise SizingError(f"no capacitor parameters at {path}") from None
        found = {}
        for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
            match = re.search(rf"^\.param {name} = \{{([-0-9.eE+]+)\+corner_factor\*([-0-9.eE+]+)\}}", text, re.M)
            if not match:
                raise SizingError(f"{path}: no line for {name}")
            found[name] = float(match.group(1)) + float(match.group(2))
        side = 7.6 + found["sw_cap_mim_dw"] * 1e6
        values[corner] = found["sw_cap_mim_ca"] * side * side
    return values[cap] / values["nom"]


def density_range(table, kind, length):
    low, high = 0.0, math.inf
    for corner in CORNERS:
        curve = table.curves.get((corner, kind, length))
        if not curve:
            raise SizingError(f"the device table has no {kind} L = {length:g} um at {corner}")
        low = max(low, curve[0][devices.DENSITY])
        high = min(high, curve[-1][devices.DENSITY])
    return low, high


def point(table, part, corner):
    try:
        row = devices.lookup(table, part.kind, corner, part.l, part.density)
    except devices.TableError as error:
        raise SizingError(f"device table: {error}") from None
    scale = part.current / row["id_a"]
    return Point(part, row["vgs_v"], row["vdsat_v"], row["vds_v"], row["gm_id"] * part.current,
                 row["gds_s"] * scale, row["cgg_f"] / row["w_um"] * part.w, row["gamma"],
                 row["flicker_v2_um2_per_hz_1k"])


def operating_points(table, design, corner):
    return {key: point(table, part, corner) for key, part in design.parts.items()
            if part.current and part.density and part.l}


# levels and headroom

def levels(design, ops, corner):
    """Node voltages at one corner. The references vref_fold, vref_sink and the booster fold sit
    design.reference above the Vdsat of the device below them, as replicas in the bias block set them."""
    vdd = corner.vdd
    found = {"vdd": vdd, "high": VOCM + RESIDUE / 2, "low": VOCM - RESIDUE / 2}
    found["fold"] = vdd - ops[("main", "source")].vdsat - design.reference
    found["sink_top"] = ops[("main", "sink")].vdsat + design.reference
    found["tail"] = follower(VCMI, ops[("main", "pair")], 0.0)
    pcascode, ncascode = ops[("main", "pcascode")], ops[("main", "ncascode")]
    found["pgate"] = found["fold"] - pcascode.vgs_at(vdd - found["fold"])
    found["ngate"] = found["sink_top"] + ncascode.vgs_at(found["sink_top"])
    if ("pbooster", "source") in ops:
        found["boost_fold"] = vdd - ops[("pbooster", "source")].vdsat - design.reference
        found["pb_tail"] = follower(found["fold"], ops[("pbooster", "input")], 0.0)
        found["vbp_boost"] = vdd - ops[("pbooster", "source")].vgs
        found["vbp_casc_boost"] = found["boost_fold"] - ops[("pbooster", "cascode")].vgs_at(vdd - found["boost_fold"])
    if ("nbooster", "input") in ops:
        found["nb_tail"] = follower(found["sink_top"], ops[("nbooster", "input")], vdd)
    return found


def follower(gate, op, body):
    """Source node of a device whose gate is held, with its body at a rail (vss for NMOS, vdd for PMOS)."""
    sense = 1 if op.part.kind == NMOS else -1
    node = gate - sense * op.vgs
    for _ in range(30):
        node = gate - sense * op.vgs_at(sense * (node - body))
    return node


def headroom(design, ops, corner, groups=GROUPS):
    """Saturation margin of every device at one corner, each the available Vds less Vdsat."""
    level = levels(design, ops, corner)
    vdsat = lambda group, role: ops[(group, role)].vdsat
    rows = []
    if "main" in groups:
        rows += [
            Margin("main", "tail", "main.tail", level["tail"], vdsat("main", "tail")),
            Margin("main", "pair", "main.pair", level["fold"] - level["tail"], vdsat("main", "pair")),
            Margin("main", "source", "main.source", corner.vdd - level["fold"], vdsat("main", "source")),
            Margin("main", "pcascode at output high", "main.pcascode", level["fold"] - level["high"],
                   vdsat("main", "pcascode")),
            Margin("main", "ncascode at output low", "main.ncascode", level["low"] - level["sink_top"],
                   vdsat("main", "ncascode")),
            Margin("main", "sink", "main.sink", level["sink_top"], vdsat("main", "sink")),
            # two devices in series on one swing end, each with its own 50 mV, so the pair needs none more
            Margin("main", "source and pcascode at output high", "main.source+main.pcascode",
                   corner.vdd - level["high"] - 2 * MARGIN, vdsat("main", "source") + vdsat("main", "pcascode"),
                   0.0),
            Margin("main", "sink and ncascode at output low", "main.sink+main.ncascode",
                   level["low"] - 2 * MARGIN, vdsat("main", "sink") + vdsat("main", "ncascode"), 0.0),
        ]
    if "pbooster" in groups:
        rows += [
            Margin("pbooster", "output floor", "pbooster.sink", level["pgate"], vdsat("pbooster", "sink")),
            Margin("pbooster", "output ceiling", "pbooster.cascode", level["boost_fold"] - level["pgate"],
                   vdsat("pbooster", "cascode")),
            Margin("pbooster", "tail", "pbooster.tail", level["pb_tail"], vdsat("pbooster", "tail")),
            Margin("pbooster", "input", "pbooster.input", level["boost_fold"] - level["pb_tail"],
                   vdsat("pbooster", "input")),
            Margin("pbooster", "source", "pbooster.source", corner.vdd - level["boost_fold"],
                   vdsat("pbooster", "source")),
            Margin("pbooster", "diode cascode", "pbooster.cascode",
                   level["boost_fold"] - ops[("pbooster", "sink")].vgs, vdsat("pbooster", "cascode")),
        ]
    if "nbooster" in groups:
        rows += [
            Margin("nbooster", "output ceiling", "nbooster.input", level["nb_tail"] - level["ngate"],
                   vdsat("nbooster", "input")),
            Margin("nbooster", "output floor", "nbooster.load", level["ngate"], vdsat("nbooster", "load")),
            Margin("nbooster", "tail", "nbooster.tail", corner.vdd - level["nb_tail"], vdsat("nbooster", "tail")),
            Margin("nbooster", "diode input", "nbooster.input",
                   level["nb_tail"] - ops[("nbooster", "load")].vgs, vdsat("nbooster", "input")),
        ]
    return rows


# budgets

def capacitors(array, corner, pair_cgg):
    scale = mim_scale(corner.cap)
    return array["cs"] * scale, array["cf"] * scale, array["parasitic"] + pair_cgg + SWITCH_CAP


def settling_budget(cs, cf, cp, output_cap, gm, slew_current, settle_pct):
    """Feedback factor, effective load, time constant, and the error left at the end of the amplify phase
    after slewing the worst residue step at the source current."""
    beta = cf / (cs + cf + cp)
    load = LOAD + CMFB_CAP + output_cap + cf * (cs + cp) / (cs + cf + cp)
    tau = load / (beta * gm)
    slew_rate = slew_current / load
    slew_time = RESIDUE / slew_rate
    allowed = (AMPLIFY - slew_time) / math.log(100 / settle_pct)
    slewing = max(0.0, slew_time - tau)
    error = min(1.0, slew_rate * tau / RESIDUE) * math.exp(-(AMPLIFY - slewing) / tau)
    return {"beta": beta, "load_f": load, "tau_s": tau, "tau_allowed_s": allowed, "slew_time_s": slew_time,
            "error_pct": 100 * error, "closed_loop_hz": beta * gm / (2 * math.pi * load)}


def output_cap(design, drain_cap=DRAIN_CAP_PER_UM):
    parts = design.parts
    return drain_cap * (parts[("main", "pcascode")].w + parts[("main", "ncascode")].w)


def noise_budget(design, ops, corner, array, limits, drain_cap=DRAIN_CAP_PER_UM):
    """Input-referred noise of the stage in uV rms differential: sampled kT/C, OTA thermal and OTA flicker
    from FLICKER_START to the closed-loop band from the input, source and sink devices, and the noise of
    each booster as it reaches the output through its cascode. drain_cap is the drain capacitance per um
    of width on every node."""
    parts = design.parts
    main = {role: ops[("main", role)] for role in ("pair", "source", "sink")}
    pair = main["pair"]
    cs, cf, cp = capacitors(array, corner, pair.cgg)
    settle = settling_budget(cs, cf, cp, output_cap(design, drain_cap), pair.gm, parts[("main", "source")].current,
                             limits.settle_pct)
    level = levels(design, ops, corner)
    found_poles = poles(design, ops, drain_cap)
    held = held_nodes(design, ops, level, drain_cap)
    kt = BOLTZMANN * (corner.temp + 273.15)
    gain = cs / cf
    beta, load = settle["beta"], settle["load_f"]

    excess = sum(op.gamma * op.gm for op in main.values()) / pair.gm
    band = settle["closed_loop_hz"]
    flicker = sum((op.gm / pair.gm) ** 2 * op.flicker / (op.part.w * op.part.l)
                  * flicker_integral(band, FLICKER_EXPONENT[op.part.kind]) for op in main.values())
    terms = {
        "ktc_uv": 2 * kt * (cs + cf + cp) / cs ** 2,
        "thermal_uv": 2 * kt * excess / (beta * load) / gain ** 2,
        "flicker_uv": 2 * flicker / (beta * gain) ** 2,
    }
    for group, node, pole in (("pbooster", "fold", "fold_hz"), ("nbooster", "sink", "sink_hz")):
        density = lambda frequency, group=group: booster_density(ops, group, corner, frequency)
        conductance, capacitance = held[node]
        terms[f"{group}_uv"] = booster_noise(density, conductance, capacitance, pair.gm, beta, load, found_poles,
                                             booster_bandwidth(design, ops, level, corner, group, drain_cap),
                                             found_poles[pole]) / gain ** 2
    figures = {key: 1e6 * math.sqrt(value) for key, value in terms.items()}
    figures["total_uv"] = 1e6 * math.sqrt(sum(terms.values()))
    figures["main_uv"] = 1e6 * math.sqrt(sum(terms[key] for key in ("ktc_uv", "thermal_uv", "flicker_uv")))
    figures["gamma_excess"] = excess
    figures["margin_uv"] = limits.noise_uv - figures["total_uv"]
    figures["row_margin_uv"] = OTA_NOISE_ROW_UV - figures["total_uv"]
    return figures, settle, {"cs_f": cs, "cf_f": cf, "cp_f": cp}


BOOSTER_NOISE_ROLES = {"pbooster": ("input", "source", "sink"), "nbooster": ("input", "load")}


def booster_density(ops, group, corner, frequency):
    """Differential input-referred noise density of one booster in V^2/Hz. Each role has a device in the
    sensing branch and one in the diode branch, and every one of them reaches the booster output in full
    (the diode branch through the mirror), so each is counted twice and referred by its gm over the input's."""
    kt = BOLTZMANN * (corner.temp + 273.15)
    sensing = ops[(group, "input")]
    total = 0.0
    for role in BOOSTER_NOISE_ROLES[group]:
        op = ops[(group, role)]
        flicker = op.flicker / (op.part.w * op.part.l) * (FLICKER_START / frequency) ** FLICKER_EXPONENT[op.part.kind]
        total += 2 * (4 * kt * op.gamma * op.gm + op.gm ** 2 * flicker)
    return total / sensing.gm ** 2


def booster_noise(density, node_conductance, node_cap, gm, beta, load, found_poles, booster_hz, node_hz,
                  start=NOISE_START, stop=NOISE_STOP, points=NOISE_POINTS):
    """Output noise of the closed loop from both sides' boosters, in V^2 over start to stop, divided by the
    stage gain only by the caller. The loop of a booster holds its node to the booster's input noise v,
    with v_node/v = wu wp/(s^2 + s wp + wu wp) for a booster of unity gain wu driving a node whose own pole
    is wp. The current (G + s C) v_node that the node drives into its own admittance to ground is drawn
    through the cascode from the output, where the closed loop turns it into 1/(s C_load (1 + beta A))
    volts. density(f) is in V^2/Hz, node_conductance in S, node_cap and load in F."""
    steps = max(2, round(points * math.log10(stop / start)))
    total, last = 0.0, None
    for index in range(steps + 1):
        frequency = start * (stop / start) ** (index / steps)
        output = booster_transfer(node_conductance, node_cap, gm, beta, load, found_poles, booster_hz, node_hz,
                                  frequency)
        value = 2 * density(frequency) * abs(output) ** 2
        if last is not None:
            total += (frequency - last[0]) * (value + last[1]) / 2
        last = (frequency, value)
    return total


def booster_transfer(node_conductance, node_cap, gm, beta, load, found_poles, booster_hz, node_hz, frequency):
    """Differential output of the closed loop per volt of one booster's input noise at one frequency."""
    s = 2j * math.pi * frequency
    unity, own = 2 * math.pi * booster_hz, 2 * math.pi * node_hz
    node = unity * own / (s * s + s * own + unity * own)
    amplifier = gm / (s * load)
    for pole in found_poles.values():
        amplifier /= 1 + s / (2 * math.pi * pole)
    return (node_conductance + s * node_cap) * node / (s * load * (1 + beta * amplifier))


def booster_load(design, ops, level, corner, group, drain_cap=DRAIN_CAP_PER_UM):
    """Capacitance at a booster's output: the part of the cascode's Cgg that its source does not follow,
    the drains of the booster's own output devices and the compensation capacitor."""
    role = "pcascode" if group == "pbooster" else "ncascode"
    outputs = ("cascode", "sink") if group == "pbooster" else ("input", "load")
    driven = ops[("main", role)]
    vsb = corner.vdd - level["fold"] if group == "pbooster" else level["sink_top"]
    follow = driven.gm / (driven.gm + body_transconductance(driven, vsb) + driven.gds)
    gate = driven.cgg * (1 - follow * GATE_SOURCE_SHARE)
    drains = drain_cap * sum(design.parts[(group, output)].w for output in outputs)
    return gate + drains + design.compensation[group], follow


def booster_bandwidth(design, ops, level, corner, group, drain_cap=DRAIN_CAP_PER_UM):
    load, follow = booster_load(design, ops, level, corner, group, drain_cap)
    return ops[(group, "input")].gm * follow / (2 * math.pi * load)


def flicker_integral(stop, exponent):
    """Integral of (FLICKER_START / f)^exponent from FLICKER_START to stop, in Hz."""
    ratio = stop / FLICKER_START
    if abs(exponent - 1) < 1e-6:
        return FLICKER_START * math.log(ratio)
    return FLICKER_START * (ratio ** (1 - exponent) - 1) / (1 - exponent)


def pair_noise_density(ops, corner, frequency):
    """Gate-referred noise density of one input device in V^2/Hz, thermal plus flicker from its 1 kHz value."""
    op = ops[("main", "pair")]
    kt = BOLTZMANN * (corner.temp + 273.15)
    flicker = op.flicker / (op.part.w * op.part.l) * (FLICKER_START / frequency) ** FLICKER_EXPONENT[op.part.kind]
    return 4 * kt * op.gamma / op.gm + flicker


def output_conductance(op, vds):
    """gds at a drain voltage below the table's own. Channel-length modulation sets gds near the edge of
    saturation and scales it with 1/(Vds - Vdsat), so a device held 75 mV above Vdsat has several times
    the gds that the table gives at 0.5 V; above the table's Vds the table value is kept."""
    if vds >= op.vds:
        return op.gds
    return op.gds * (op.vds - op.vdsat) / max(vds - op.vdsat, 0.01)


def body_transconductance(op, vsb):
    return op.gm * body_coefficient(op.part) / (2 * math.sqrt(BODY_PHI + max(vsb, 0.0)))


def dc_gain(ops, level):
    """Open-loop gain at DC from the boosted output resistances above and below the outputs, with the
    outputs at vocm and every gds taken at the device's own Vds."""
    vds = {
        ("main", "pair"): level["fold"] - level["tail"],
        ("main", "source"): level["vdd"] - level["fold"],
        ("main", "pcascode"): level["fold"] - VOCM,
        ("main", "ncascode"): VOCM - level["sink_top"],
        ("main", "sink"): level["sink_top"],
        ("pbooster", "input"): level["boost_fold"] - level["pb_tail"],
        ("pbooster", "source"): level["vdd"] - level["boost_fold"],
        ("pbooster", "cascode"): level["boost_fold"] - level["pgate"],
        ("pbooster", "sink"): level["pgate"],
        ("nbooster", "input"): level["nb_tail"] - level["ngate"],
        ("nbooster", "load"): level["ngate"],
    }
    r = {key: 1 / output_conductance(ops[key], value) for key, value in vds.items()}
    pcascode, ncascode = ops[("main", "pcascode")], ops[("main", "ncascode")]
    pbooster = ops[("pbooster", "input")].gm * parallel(
        r[("pbooster", "sink")],
        ops[("pbooster", "cascode")].gm * r[("pbooster", "cascode")]
        * parallel(r[("pbooster", "source")], r[("pbooster", "input")]))
    nbooster = ops[("nbooster", "input")].gm * parallel(r[("nbooster", "input")], r[("nbooster", "load")])
    fold = parallel(r[("main", "source")], r[("main", "pair")])
    sink = r[("main", "sink")]
    upper_gm = pcascode.gm + body_transconductance(pcascode, level["vdd"] - level["fold"])
    lower_gm = ncascode.gm + body_transconductance(ncascode, level["sink_top"])
    upper = (1 + pbooster) * upper_gm * r[("main", "pcascode")] * fold + r[("main", "pcascode")] + fold
    lower = (1 + nbooster) * lower_gm * r[("main", "ncascode")] * sink + r[("main", "ncascode")] + sink
    resistance = parallel(upper, lower)
    return {"dc_gain_db": 20 * math.log10(ops[("main", "pair")].gm * resistance),
            "pbooster_gain_db": 20 * math.log10(pbooster), "nbooster_gain_db": 20 * math.log10(nbooster),
            "rout_ohm": resistance}


def node_caps(design, ops, drain_cap=DRAIN_CAP_PER_UM):
    """Capacitance of the fold node and of the sink top node with the cascode gates held, in F, as the
    signal path's poles see them above the boosters' unity gain."""
    parts = design.parts
    return {"fold": (ops[("main", "pcascode")].cgg + ops[("pbooster", "input")].cgg
                     + drain_cap * (parts[("main", "pair")].w + parts[("main", "source")].w)),
            "sink": (ops[("main", "ncascode")].cgg + ops[("nbooster", "input")].cgg
                     + drain_cap * parts[("main", "sink")].w)}


def held_nodes(design, ops, level, drain_cap=DRAIN_CAP_PER_UM):
    """Conductance (S) and capacitance (F) to ground of the fold node and of the sink top as the booster that
    holds each one sees them. The conductance is the gds of the devices below the node at their own Vds. In
    the booster's loop the cascode's gate moves with its source and the booster's tail with half its input,
    so the gate-source part of the cascode's Cgg and half that of the booster input carry no current and are
    left out. The poles keep them, because there the gates stand still."""
    caps = node_caps(design, ops, drain_cap)
    vds = {("main", "source"): level["vdd"] - level["fold"], ("main", "pair"): level["fold"] - level["tail"],
           ("main", "sink"): level["sink_top"]}
    gds = {key: output_conductance(ops[key], value) for key, value in vds.items()}
    found = {}
    for node, cascode, group, below in (("fold", "pcascode", "pbooster", ("source", "pair")),
                                        ("sink", "ncascode", "nbooster", ("sink",))):
        followed = GATE_SOURCE_SHARE * (ops[("main", cascode)].cgg + ops[(group, "input")].cgg / 2)
        found[node] = (sum(gds[("main", role)] for role in below), caps[node] - followed)
    return found


def poles(design, ops, drain_cap=DRAIN_CAP_PER_UM):
    """Non-dominant poles at the fold node and at the sink top node, in Hz."""
    caps = node_caps(design, ops, drain_cap)
    return {"fold_hz": ops[("main", "pcascode")].gm / (2 * math.pi * caps["fold"]),
            "sink_hz": ops[("main", "ncascode")].gm / (2 * math.pi * caps["sink"])}


def open_loop(gm, load, found_poles, frequency):
    """Gain and phase (degrees) of gm/(s load) with the non-dominant poles, well above the dominant pole."""
    magnitude = gm / (2 * math.pi * frequency * load)
    phase = -90.0
    for pole in found_poles.values():
        magnitude /= math.hypot(1, frequency / pole)
        phase -= math.degrees(math.atan(frequency / pole))
    return magnitude, phase


def crossing(gm, load, found_poles, level=1.0):
    """Frequency where the open-loop gain falls to level, by bisection on a log axis."""
    low, high = 1e3, 1e12
    for _ in range(100):
        middle = math.sqrt(low * high)
        if open_loop(gm, load, found_poles, middle)[0] > level:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def bandwidth_product(gm, load):
    return gm / (2 * math.pi * load)


def loop_unity_gain(gm, beta, load, found_poles):
    """Frequency where the loop gain beta A falls to 1."""
    return crossing(gm, load, found_poles, 1 / beta)


def phase_margin(gm, beta, load, found_poles):
    return 180 + open_loop(gm, load, found_poles, loop_unity_gain(gm, beta, load, found_poles))[1]


def supply_current(design):
    parts = design.parts
    return 2 * (parts[("main", "source")].current + 2 * parts[("pbooster", "source")].current
                + parts[("nbooster", "tail")].current)


# sizing

def largest_density(table, part, feasible):
    """Largest density on the swept range for which feasible(density) holds, by bisection."""
    low, high = density_range(table, part.kind, part.l)
    low *= 1 + 2 * FINGER_STEP / FINGER_MAX
    if not feasible(low):
        raise SizingError(f"{part.kind} L = {part.l:g} um misses the target margin even at {low:g} uA/um")
    if feasible(high):
        return high
    for _ in range(60):
        middle = math.sqrt(low * high)
        if feasible(middle):
            low = middle
        else:
            high = middle
    return low


def density_for_gm_id(table, part, corner, gm_id):
    low, high = density_range(table, part.kind, part.l)
    probe = lambda density: point(table, part.trial(density), corner).gm / part.current
    if not probe(high) <= gm_id <= probe(low):
        raise SizingError(f"{part.kind} L = {part.l:g} um at {corner} cannot reach gm/Id = {gm_id:.2f}")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if probe(middle) > gm_id:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def plan():
    """Lengths, currents and fixed densities of every part; a density of None is chosen by size()."""
    cascode = SOURCE_CURRENT - PAIR_CURRENT
    return {
        ("main", "pair"): Part(NMOS, 0.5, PAIR_CURRENT, None, multiple=4),
        ("main", "tail"): Part(NMOS, 1.0, TAIL_CURRENT, None, multiple=2),
        ("main", "source"): Part(PMOS, SOURCE_LENGTH, SOURCE_CURRENT, None, multiple=2),
        ("main", "pcascode"): Part(PMOS, 0.15, cascode, 5.0, multiple=2),
        ("main", "ncascode"): Part(NMOS, 0.5, cascode, 2.0, multiple=2),
        ("main", "sink"): Part(NMOS, 1.0, cascode, None, multiple=2),
        ("pbooster", "input"): Part(NMOS, 0.5, None, 0.5),
        ("pbooster", "tail"): Part(NMOS, None, None, None),
        ("pbooster", "source"): Part(PMOS, 2.0, None, None),
        ("pbooster", "cascode"): Part(PMOS, 0.5, None, 2.0),
        ("pbooster", "sink"): Part(NMOS, None, None, 2.0),
        ("nbooster", "input"): Part(PMOS, None, None, 2.0),
        ("nbooster", "tail"): Part(PMOS, None, None, None),
        ("nbooster", "load"): Part(NMOS, None, None, 2.0),
    }


def booster_parts(parts, group, current):
    """A booster's parts for an input current. Its tail shares a gate with a main device (vbn or vbp),
    so it takes that device's length and density, and the input current follows from the tail's width."""
    mirrored = parts[("main", "tail")] if group == "pbooster" else parts[("main", "source")]
    sized = replace(parts[(group, "tail")], l=mirrored.l, density=mirrored.density, current=2 * current).sized()
    tail = replace(sized, density=mirrored.density, current=sized.w * mirrored.density * 1e-6)
    branch = tail.current / 2
    found = {(group, "tail"): tail, (group, "input"): replace(parts[(group, "input")], current=branch).sized()}
    if group == "pbooster":
        found[(group, "source")] = replace(parts[(group, "source")], current=2 * branch).sized()
        found[(group, "cascode")] = replace(parts[(group, "cascode")], current=branch).sized()
        found[(group, "sink")] = replace(parts[(group, "sink")], current=branch).sized()
    else:
        found[(group, "load")] = replace(parts[(group, "load")], current=branch).sized()
    return found


def with_booster(design, group, current, compensation=0.0):
    parts = dict(design.parts)
    parts.update(booster_parts(parts, group, current))
    return replace(design, parts=parts, compensation={**design.compensation, group: compensation})


def size_booster(table, design, group, target_hz, corner):
    """Smallest input current that puts the booster's unity-gain frequency at target_hz without a
    compensation capacitor. The cascode's source follows its gate with gain gm/(gm + gmb + gds), so the
    booster moves only the rest of the cascode's Cgs (GATE_SOURCE_SHARE of its Cgg), besides the other
    part of the Cgg and the drains of its own outputs."""
    current = MIN_BOOSTER_CURRENT
    for _ in range(6):
        trial = with_booster(design, group, current)
        ops = operating_points(table, trial, corner.name)
        load, follow = booster_load(trial, ops, levels(trial, ops, corner), corner, group)
        gm_id = ops[(group, "input")].gm / trial.parts[(group, "input")].current
        current = max(MIN_BOOSTER_CURRENT,
                      math.ceil(2 * math.pi * target_hz * load / (gm_id * follow) / CURRENT_STEP - 1e-6)
                      * CURRENT_STEP)
    return booster_parts(design.parts, group, current)


def mim_side(capacitance):
    """Side of the square cap_mim_m3_1 that gives at least capacitance, or 0 for none."""
    if capacitance <= 0:
        return 0.0
    side = math.sqrt(capacitance / MIM_AREA_CAP) - MIM_GROWTH
    return max(MIM_MIN_SIDE, round(math.ceil(side / MIM_STEP - 1e-6) * MIM_STEP, 6))


def mim_capacitance(side):
    return MIM_AREA_CAP * (side + MIM_GROWTH) ** 2 if side > 0 else 0.0


def compensate(table, design, group, target_hz, corner):
    """The booster with the capacitor at its output that brings its unity-gain frequency down to
    target_hz at tt, or with none where it already lies at or below."""
    design = with_booster(design, group, design.parts[(group, "input")].current)
    ops = operating_points(table, design, corner.name)
    level = levels(design, ops, corner)
    load, follow = booster_load(design, ops, level, corner, group)
    wanted = ops[(group, "input")].gm * follow / (2 * math.pi * target_hz)
    return replace(design, compensation={**design.compensation,
                                         group: mim_capacitance(mim_side(wanted - load))})


def noisier_booster(figures):
    """The booster with the larger noise term in one corner's noise figures."""
    return max(("pbooster", "nbooster"), key=lambda name: figures[f"{name}_uv"])


def size_for_noise(table, limits, array, design, target_hz):
    """Raise the booster currents until the OTA noise with kT/C meets OTA_NOISE_GOAL_UV at every corner.
    Each step grows the booster with the larger share at the worst corner by a quarter and puts the
    capacitor at its output that holds its unity-gain frequency at target_hz. A step that takes a booster
    past MAX_BOOSTER_CURRENT or the core past CORE_CURRENT_GOAL stops the search, and the miss is left
    to the report."""
    tt = limits.corners["tt"]
    for _ in range(100):
        found = {name: noise_budget(design, operating_points(table, design, name), corner, array, limits)[0]
                 for name, corner in limits.corners.items()}
        corner, total = worst({name: figures["total_uv"] for name, figures in found.items()}, lowest=False)
        if total <= OTA_NOISE_GOAL_UV:
            break
        group = noisier_booster(found[corner])
        current = design.parts[(group, "input")].current
        grown = math.ceil(1.25 * current / CURRENT_STEP) * CURRENT_STEP
        if grown > MAX_BOOSTER_CURRENT:
            break
        trial = compensate(table, with_booster(design, group, grown), group, target_hz, tt)
        if supply_current(trial) > CORE_CURRENT_GOAL:
            break
        design = trial
    return design


def choose_mirror(table, part, target_hz):
    """Longest swept length whose mirror pole, gm over the Cgg of both devices, is MIRROR_MARGIN times
    the booster's unity-gain frequency. The mirror's other half reaches the output through that pole."""
    for length in sorted({key[2] for key in table.curves if key[1] == part.kind}, reverse=True):
        trial = replace(part, l=length, current=10e-6).sized()
        op = point(table, trial, "tt")
        if op.gm / (2 * math.pi * 2 * op.cgg) >= MIRROR_MARGIN * target_hz:
            return replace(part, l=length)
    raise SizingError(f"no {part.kind} length puts a mirror pole {MIRROR_MARGIN:g} times above "
                      f"{target_hz:.3g} Hz")


def choose_nbooster_input(table, design, corners):
    """Length and density of the PMOS input of the NMOS-cascode booster. A low density starves the output
    ceiling and a high one the tail, so for each swept length the largest swept density that keeps the
    target margin on both at every corner is taken, and the length whose booster gain is highest at its
    worst corner wins."""
    base = design.parts[("nbooster", "input")]

    def trial(length, density):
        parts = dict(design.parts)
        parts[("nbooster", "input")] = replace(base, l=length, density=density)
        parts.update(booster_parts(parts, "nbooster", MIN_BOOSTER_CURRENT))
        return replace(design, parts=parts)

    def fits(candidate):
        try:
            return all(row.value >= TARGET_MARGIN for name, corner in corners.items()
                       for row in headroom(candidate, operating_points(table, candidate, name), corner,
                                           groups=("nbooster",))
                       if row.name in ("output ceiling", "tail"))
        except SizingError:
            return False

    best = None
    for length in sorted({key[2] for key in table.curves if key[1] == PMOS}):
        low, high = density_range(table, PMOS, length)
        swept = [row[devices.DENSITY] for row in table.curves[("tt", PMOS, length)]]
        fitting = [density for density in swept if low <= density <= high
                   and fits(trial(length, density))]
        if not fitting:
            continue
        candidate = trial(length, max(fitting))
        gain = min(dc_gain(ops, levels(candidate, ops, corner))["nbooster_gain_db"]
                   for ops, corner in ((operating_points(table, candidate, name), corner)
                                       for name, corner in corners.items()))
        if best is None or gain > best[0]:
            best = (gain, length, max(fitting))
    if best is None:
        raise SizingError("no PMOS length in the device table keeps the NMOS-cascode booster's tail and ceiling")
    return replace(base, l=best[1], density=best[2])


def choose_booster_source(table, design, corners):
    """Density of the PMOS-cascode booster's long sources. Their noise reaches the booster output in
    proportion to their gm, so the density is the largest that keeps the target margin on every booster
    row and leaves vbp_casc_boost that margin above vss at every corner."""
    base = design.parts[("pbooster", "source")]

    def fits(density):
        parts = dict(design.parts)
        parts[("pbooster", "source")] = replace(base, density=density)
        parts.update(booster_parts(parts, "pbooster", MIN_BOOSTER_CURRENT))
        candidate = replace(design, parts=parts)
        for name, corner in corners.items():
            ops = operating_points(table, candidate, name)
            if levels(candidate, ops, corner)["vbp_casc_boost"] < TARGET_MARGIN - SLACK:
                return False
            if any(row.value < TARGET_MARGIN - SLACK
                   for row in headroom(candidate, ops, corner, groups=("pbooster",))):
                return False
        return True

    def sized_fits(density):
        # sizing rounds the width up, which can take the density just below the swept range
        try:
            return fits(density)
        except SizingError:
            return False

    return replace(base, density=largest_density(table, base, sized_fits))


def size(table, limits, array):
    corners = limits.corners
    parts = plan()
    design = Design(parts)
    high, low = VOCM + RESIDUE / 2, VOCM - RESIDUE / 2

    # input pair from the settling time constant, repeated for its own gate capacitance
    pair = parts[("main", "pair")]
    gm, gate_cap = PAIR_CURRENT * 14, 0.0
    for _ in range(4):
        cs, cf, cp = capacitors(array, corners["tt"], gate_cap)
        budget = settling_budget(cs, cf, cp, 0.0, gm, SOURCE_CURRENT, limits.settle_pct)
        gm = budget["load_f"] / (budget["beta"] * SETTLING_SHARE * budget["tau_allowed_s"])
        pair = pair.trial(density_for_gm_id(table, pair, "tt", gm / pair.current)).sized()
        gate_cap = point(table, pair, "tt").cgg
    parts[("main", "pair")] = pair
    design.choices["gm_target_s"] = gm

    # tail under the pair
    pair_ops = {name: point(table, pair, name) for name in corners}
    tails = {name: follower(VCMI, pair_ops[name], 0.0) for name in corners}
    tail = parts[("main", "tail")]
    fits = lambda density: all(tails[name] - point(table, tail.trial(density), name).vdsat >= TARGET_MARGIN
                               for name in corners)
    parts[("main", "tail")] = tail.trial(largest_density(table, tail, fits)).sized()

    # PMOS source under the PMOS cascode at the high output
    pcascode = parts[("main", "pcascode")] = parts[("main", "pcascode")].sized()
    source = parts[("main", "source")]

    def source_fits(density):
        for name, corner in corners.items():
            fold = corner.vdd - point(table, source.trial(density), name).vdsat - design.reference
            if fold - high - point(table, pcascode, name).vdsat < TARGET_MARGIN:
                return False
        return True

    parts[("main", "source")] = source.trial(largest_density(table, source, source_fits)).sized()

    # NMOS sink under the NMOS cascode at the low output
    ncascode = parts[("main", "ncascode")] = parts[("main", "ncascode")].sized()
    sink = parts[("main", "sink")]

    def sink_fits(density):
        for name in corners:
            top = point(table, sink.trial(density), name).vdsat + design.reference
            if low - top - point(table, ncascode, name).vdsat < TARGET_MARGIN:
                return False
        return True

    parts[("main", "sink")] = sink.trial(largest_density(table, sink, sink_fits)).sized()

    # boosters: unity-gain frequency BOOSTER_SPAN times the closed-loop band
    tt = {key: point(table, part, "tt") for key, part in parts.items() if part.density and part.current}
    cs, cf, cp = capacitors(array, corners["tt"], tt[("main", "pair")].cgg)
    budget = settling_budget(cs, cf, cp, output_cap(design), tt[("main", "pair")].gm, SOURCE_CURRENT,
                             limits.settle_pct)
    target = BOOSTER_SPAN * budget["closed_loop_hz"]
    design.choices["booster_target_hz"] = target

    parts[("pbooster", "sink")] = choose_mirror(table, parts[("pbooster", "sink")], target)
    parts[("nbooster", "load")] = choose_mirror(table, parts[("nbooster", "load")], target)
    parts[("pbooster", "source")] = choose_booster_source(table, design, corners)
    parts.update(size_booster(table, design, "pbooster", target, corners["tt"]))
    parts[("nbooster", "input")] = choose_nbooster_input(table, design, corners)
    parts.update(size_booster(table, design, "nbooster", target, corners["tt"]))
    return size_for_noise(table, limits, array, design, target)


# results

def evaluate(table, limits, array, design):
    """Every figure at every corner: headroom, noise, settling, gain, unity gain and phase margin."""
    results = {}
    for name, corner in limits.corners.items():
        ops = operating_points(table, design, name)
        noise, settle, caps = noise_budget(design, ops, corner, array, limits)
        found_poles = poles(design, ops)
        gm = ops[("main", "pair")].gm
        level = levels(design, ops, corner)
        boosters = {group: booster_bandwidth(design, ops, level, corner, group) for group in ("pbooster", "nbooster")}
        results[name] = {
            "levels": level,
            "headroom": headroom(design, ops, corner),
            "noise": noise,
            "settling": settle,
            "capacitors": caps,
            "gm_s": gm,
            "gain": dc_gain(ops, level),
            "poles": found_poles,
            "gbw_hz": bandwidth_product(gm, RECORD_LOAD),
            "ugf_hz": loop_unity_gain(gm, RECORD_BETA, RECORD_LOAD, found_poles),
            "phase_margin_deg": phase_margin(gm, RECORD_BETA, RECORD_LOAD, found_poles),
            "booster_hz": boosters,
        }
    return results


def misses(results):
    return [(name, row) for name, result in results.items() for row in result["headroom"] if row.missed]


def source_ratio(design):
    return design.parts[("main", "source")].current / design.parts[("main", "tail")].current


def design_misses(design):
    """Rules of the whole design: each source at least SOURCE_RATIO times the tail, and the core current."""
    found = []
    ratio = source_ratio(design)
    if ratio < SOURCE_RATIO - SLACK:
        found.append(("all", "source ratio", f"{ratio:.3f} times the tail against {SOURCE_RATIO:g}"))
    current = supply_current(design)
    if current > CORE_CURRENT_GOAL + SLACK:
        found.append(("all", "core current", f"{current * 1e3:.3f} mA against {CORE_CURRENT_GOAL * 1e3:g} mA"))
    return found


def window_misses(results):
    """Corners where a booster's unity-gain frequency leaves the window between the loop's unity gain
    and the fold pole, the main non-dominant pole."""
    found = []
    for name, result in results.items():
        low, high = result["ugf_hz"], result["poles"]["fold_hz"]
        for group, value in result["booster_hz"].items():
            if not low < value < high:
                found.append((name, f"{group} window", f"{value / 1e6:.0f} MHz outside {low / 1e6:.0f} to "
                                                       f"{high / 1e6:.0f} MHz"))
    return found


def budget_misses(results, limits):
    """Corners where the noise, the settling error or the DC gain is past its limit, with the figure."""
    found = []
    for name, result in results.items():
        if result["noise"]["total_uv"] > limits.noise_uv:
            found.append((name, "noise", f"{result['noise']['total_uv']:.1f} uV against {limits.noise_uv:g} uV"))
        if result["noise"]["total_uv"] > OTA_NOISE_ROW_UV:
            found.append((name, "ota noise", f"{result['noise']['total_uv']:.1f} uV against "
                                             f"{OTA_NOISE_ROW_UV:g} uV"))
        if result["settling"]["error_pct"] > limits.settle_pct:
            found.append((name, "settling", f"{result['settling']['error_pct']:.3g} % against {limits.settle_pct:g} %"))
        if result["gain"]["dc_gain_db"] < limits.gain_db:
            found.append((name, "dc gain", f"{result['gain']['dc_gain_db']:.1f} dB against {limits.gain_db:g} dB"))
    return found


def margin_key(row):
    return f"{row.group}.{row.name}".replace(" ", "_")


def corner_figures(result):
    noise, level = result["noise"], result["levels"]
    return {
        "gm_s": float(f"{result['gm_s']:.4g}"),
        "dc_gain_db": round(result["gain"]["dc_gain_db"], 1),
        "gbw_hz": float(f"{result['gbw_hz']:.4g}"),
        "ugf_hz": float(f"{result['ugf_hz']:.4g}"),
        "phase_margin_deg": round(result["phase_margin_deg"], 1),
        "noise_uv": {key: round(noise[key], 1) for key in ("ktc_uv", "thermal_uv", "flicker_uv", "pbooster_uv",
                                                           "nbooster_uv", "total_uv")},
        "booster_hz": {group: float(f"{value:.4g}") for group, value in result["booster_hz"].items()},
        "fold_pole_hz": float(f"{result['poles']['fold_hz']:.4g}"),
        "tau_ns": round(1e9 * result["settling"]["tau_s"], 3),
        "margins_mv": {margin_key(row): round(1000 * row.value, 1) for row in result["headroom"]},
        "levels": {key: round(level[key], 3) for key in ("fold", "sink_top", "boost_fold", "tail", "pgate", "ngate",
                                                          "vbp_boost", "vbp_casc_boost")},
    }


def record(design, results):
    tt = results["tt"]["levels"]
    found = {
        "source": "make hand (kadcell/sizing)",
        "supply": {"vdd": 1.8},
        "levels": {"vcmi": VCMI, "vocm": VOCM, "fold": round(tt["fold"], 3), "sink_top": round(tt["sink_top"], 3)},
    }
    for group in GROUPS:
        found[group] = {role: part.record() for (owner, role), part in design.parts.items() if owner == group}
    found["compensation"] = {group: compensation_record(value) for group, value in design.compensation.items()}
    found["bias_ports"] = ["vbn", "vbp", "vbp_boost", "vbp_casc_boost", "vref_fold", "vref_sink"]
    found["source_tail_ratio"] = round(source_ratio(design), 3)
    found["core_current_ma"] = round(supply_current(design) * 1e3, 3)
    found["figures"] = {name: corner_figures(result) for name, result in results.items()}
    return found


def compensation_record(capacitance):
    """A booster's capacitor as the record holds it: a square cap_mim_m3_1 to vss, or 0 for none."""
    side = mim_side(capacitance * (1 - 1e-9))
    if not side:
        return 0
    return {"w": side, "l": side, "c_f": float(f"{mim_capacitance(side):.4g}")}


def report(design, results, limits, out=sys.stdout):
    write = lambda text="": print(text, file=out)
    names = list(results)

    write("sizes, one side, currents at tt")
    write(f"  {'device':18} {'type':10} {'W (um)':>8} {'L (um)':>7} {'fingers':>7} {'I (uA)':>8} {'uA/um':>7}")
    for (group, role), part in design.parts.items():
        write(f"  {group + '.' + role:18} {part.kind:10} {part.w:8.2f} {part.l:7.2f} {part.fingers:7d} "
              f"{part.current * 1e6:8.1f} {part.density:7.3f}")
    write(f"  gm target {design.choices['gm_target_s'] * 1e3:.2f} mS, booster unity gain "
          f"{design.choices['booster_target_hz'] / 1e6:.0f} MHz, references {1000 * design.reference:.0f} mV "
          f"above their replicas' Vdsat")
    for group, value in design.compensation.items():
        entry = compensation_record(value)
        text = f"{1e15 * entry['c_f']:.1f} fF, cap_mim_m3_1 {entry['w']:g}/{entry['l']:g} um" if entry else "none"
        write(f"  {group} output to vss: {text}")
    write(f"  each source {source_ratio(design):.3f} times the tail (at least {SOURCE_RATIO:g}), core current "
          f"{supply_current(design) * 1e3:.3f} mA (goal at most {CORE_CURRENT_GOAL * 1e3:g} mA)")
    write()

    write("levels (V)")
    write(f"  {'node':10}" + "".join(f" {name:>8}" for name in names))
    for key in ("fold", "sink_top", "tail", "pgate", "ngate", "boost_fold", "pb_tail", "nb_tail"):
        write(f"  {key:10}" + "".join(f" {results[name]['levels'][key]:8.3f}" for name in names))
    write()

    write(f"headroom margins (mV), a miss below {1000 * MARGIN:.0f} mV")
    write(f"  {'group':9} {'device':24}" + "".join(f" {name:>8}" for name in names) + "  worst")
    for index, row in enumerate(results[names[0]]["headroom"]):
        values = {name: results[name]["headroom"][index].value for name in names}
        corner, value = worst(values)
        flag = "  MISS" if results[corner]["headroom"][index].missed else ""
        write(f"  {row.group:9} {row.name:24}" + "".join(f" {1000 * values[name]:8.1f}" for name in names)
              + f"  {corner}{flag}")
    write()

    write(f"noise, input referred (uV rms differential), OTA with kT/C against {OTA_NOISE_ROW_UV:g} uV "
          f"(ota_step) and {limits.noise_uv:g} uV")
    write(f"  {'corner':8} {'kT/C':>7} {'thermal':>8} {'gamma(1+nf)':>11} {'flicker':>8} {'main':>7} "
          f"{'pboost':>7} {'nboost':>7} {'total':>7} {'margin':>7}")
    for name in names:
        noise = results[name]["noise"]
        write(f"  {name:8} {noise['ktc_uv']:7.1f} {noise['thermal_uv']:8.1f} {noise['gamma_excess']:11.2f} "
              f"{noise['flicker_uv']:8.1f} {noise['main_uv']:7.1f} {noise['pbooster_uv']:7.1f} "
              f"{noise['nbooster_uv']:7.1f} {noise['total_uv']:7.1f} {noise['row_margin_uv']:7.1f}")
    corner, value = worst({name: results[name]["noise"]["total_uv"] for name in names}, lowest=False)
    write(f"  worst {corner}, {value:.1f} uV")
    write()

    write(f"settling, limit {limits.settle_pct:g} % at {AMPLIFY * 1e9:g} ns")
    write(f"  {'corner':8} {'Cs (pF)':>8} {'Cf (pF)':>8} {'Cp (pF)':>8} {'beta':>6} {'Ceff (pF)':>9} {'gm (mS)':>8} "
          f"{'tau (ns)':>8} {'allowed':>8} {'slew (ns)':>9} {'error %':>9}")
    for name in names:
        settle, caps = results[name]["settling"], results[name]["capacitors"]
        write(f"  {name:8} {caps['cs_f'] * 1e12:8.3f} {caps['cf_f'] * 1e12:8.3f} {caps['cp_f'] * 1e12:8.3f} "
              f"{settle['beta']:6.3f} {settle['load_f'] * 1e12:9.3f} {results[name]['gm_s'] * 1e3:8.2f} "
              f"{settle['tau_s'] * 1e9:8.3f} {settle['tau_allowed_s'] * 1e9:8.3f} {settle['slew_time_s'] * 1e9:9.2f} "
              f"{settle['error_pct']:9.1e}")
    corner, value = worst({name: results[name]["settling"]["tau_s"] for name in names}, lowest=False)
    write(f"  worst {corner}, tau {value * 1e9:.3f} ns")
    write()

    write(f"gain and bandwidth with {RECORD_LOAD * 1e12:g} pF, loop unity gain and phase margin at beta "
          f"{RECORD_BETA:g}, dc gain limit {limits.gain_db:g} dB")
    write(f"  {'corner':8} {'gain (dB)':>9} {'pboost':>7} {'nboost':>7} {'gbw (MHz)':>9} {'fold (MHz)':>10} "
          f"{'sink (MHz)':>10} {'ugf (MHz)':>9} {'pm (deg)':>8}")
    for name in names:
        result = results[name]
        gain, found_poles = result["gain"], result["poles"]
        write(f"  {name:8} {gain['dc_gain_db']:9.1f} {gain['pbooster_gain_db']:7.1f} {gain['nbooster_gain_db']:7.1f} "
              f"{result['gbw_hz'] / 1e6:9.1f} {found_poles['fold_hz'] / 1e6:10.1f} "
              f"{found_poles['sink_hz'] / 1e6:10.1f} {result['ugf_hz'] / 1e6:9.1f} {result['phase_margin_deg']:8.1f}")
    write(f"  OTA supply current {supply_current(design) * 1e3:.3f} mA")
    write()

    write("booster unity gain (MHz) in its window, the loop unity gain to the fold pole")
    write(f"  {'corner':8} {'ugf':>7} {'pboost':>7} {'nboost':>7} {'fold':>7}")
    for name in names:
        result = results[name]
        write(f"  {name:8} {result['ugf_hz'] / 1e6:7.1f} {result['booster_hz']['pbooster'] / 1e6:7.1f} "
              f"{result['booster_hz']['nbooster'] / 1e6:7.1f} {result['poles']['fold_hz'] / 1e6:7.1f}")
    write()

    missed = misses(results)
    for name, row in missed:
        write(f"miss: {row.group} {row.name} at {name}, {1000 * row.value:.1f} mV")
    over = budget_misses(results, limits) + window_misses(results) + design_misses(design)
    for name, figure, text in over:
        write(f"miss: {figure} at {name}, {text}")
    write(f"{len(missed)} headroom misses, {len(over)} budget misses")


def run(table_path=None, limits_path=LIMITS, array_path=ARRAY_CAPS):
    try:
        table = devices.load(table_path)
    except devices.TableError as error:
        raise SizingError(f"device table: {error}") from None
    limits = load_limits(limits_path)
    array = load_array(array_path)
    design = size(table, limits, array)
    return design, evaluate(table, limits, array, design), limits


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kadcell.sizing")
    parser.add_argument("--table", help="device table (default design/device_table.csv)")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--array", default=str(ARRAY_CAPS))
    parser.add_argument("--record", default=str(RECORD), help="sizing record to write")
    args = parser.parse_args(argv)
    try:
        design, results, limits = run(args.table, args.limits, args.array)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    report(design, results, limits)
    Path(args.record).write_text(json.dumps(record(design, results), indent=2) + "\n")
    print(f"wrote {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
