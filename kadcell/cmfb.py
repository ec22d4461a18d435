"""Two-phase switched-capacitor common-mode feedback of the OTA core."""

import math
from dataclasses import dataclass

from kadcell.spice import Subckt

MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_MIN = 2.0
MIM_MAX = 30.0

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"
GATE_L = 0.15
GATE_MIN = 0.42
GATE_MAX = 20.0

PORTS = ["outp", "outn", "vocm", "vcm_bias", "vcmfb", "phi1", "phi2", "vdd", "vss"]
SWITCH_PORTS = ("vin", "out", "phi", "vdd", "vss")

# Cc is this many units of Ccm's size, so Ccm/Cc is exact whatever the process does to the unit
CC_UNITS = 4


class CmfbError(ValueError):
    pass


def _grid(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CmfbError(f"{where} must be a positive number of um, not {value!r}")
    nm = value * 1000
    if abs(nm - round(nm)) > 1e-6 or round(nm) % 5:
        raise CmfbError(f"{where} = {value} um is off the 5 nm grid")
    return float(value)


def _side(value, where):
    value = _grid(value, where)
    if not MIM_MIN <= value <= MIM_MAX:
        raise CmfbError(f"{where} = {value} um is outside the kit's {MIM_MIN:g} um to {MIM_MAX:g} um")
    return value


def _width(value, where):
    value = _grid(value, where)
    if not GATE_MIN <= value <= GATE_MAX:
        raise CmfbError(f"{where} = {value} um is outside {GATE_MIN:g} um to {GATE_MAX:g} um")
    return value


@dataclass
class Cmfb:
    """Schematic-only cell: it has no layout method, so the builder writes its netlist alone.

    unit is the side in um of the square MiM of one Ccm; each Cc is CC_UNITS
    such units in parallel. switch names the bootstrapped switch cell of the
    switches on driven nodes. gate_n and gate_p are the widths in um of the
    transmission gates on vcmfb, and inverter_n and inverter_p those of the
    inverter that drives their PMOS gates.
    """

    name: str
    unit: float = 3.6
    switch: str = "bootstrap_switch_small"
    gate_n: float = 2.0
    gate_p: float = 4.0
    inverter_n: float = 1.0
    inverter_p: float = 2.0

    def __post_init__(self):
        self.sizes()
        if not isinstance(self.switch, str) or not self.switch.strip():
            raise CmfbError(f"{self.name}: switch must name a bootstrapped switch cell, not {self.switch!r}")

    def sizes(self):
        found = {"unit": _side(self.unit, f"{self.name}: unit")}
        for key in ("gate_n", "gate_p", "inverter_n", "inverter_p"):
            found[key] = _width(getattr(self, key), f"{self.name}: {key}")
        return found

    def ports(self):
        return list(PORTS)

    def switch_cell(self):
        from kadcell import catalog
        from kadcell.switches import BootstrapSwitch

        try:
            cell = catalog.find(self.switch)
        except KeyError:
            raise CmfbError(f"{self.name}: no switch cell named {self.switch!r} in the catalog") from None
        if not isinstance(cell, BootstrapSwitch) or tuple(cell.ports) != SWITCH_PORTS:
            raise CmfbError(f"{self.name}: {self.switch} is not a bootstrapped switch with ports {' '.join(SWITCH_PORTS)}")
        return cell

    def schematic(self):
        sizes = self.sizes()
        side = sizes["unit"]
        self.switch_cell()
        circuit = Subckt(self.name, self.ports())

        def switch(name, vin, out, phase):
            circuit.instance(name, self.switch, [vin, out, phase, "vdd", "vss"])

        # complement of phi1 for the PMOS of both gates
        circuit.mos("phi1_inv_n", NMOS, "phi1_bar", "phi1", "vss", "vss", sizes["inverter_n"], GATE_L)
        circuit.mos("phi1_inv_p", PMOS, "phi1_bar", "phi1", "vdd", "vdd", sizes["inverter_p"], GATE_L)

        for suffix, output in (("p", "outp"), ("n", "outn")):
            plate_out, plate_ctl = f"ccm_out_{suffix}", f"ccm_ctl_{suffix}"

            # top plates on vcmfb, bottom plates on the driven side
            for index in range(CC_UNITS):
                circuit.mim(f"cc_{suffix}{index}", MIM, "vcmfb", output, side, side)
            circuit.mim(f"ccm_{suffix}", MIM, plate_ctl, plate_out, side, side)

            # phase 1: Ccm across Cc
            switch(f"share_out_{suffix}", output, plate_out, "phi1")
            circuit.mos(f"share_ctl_{suffix}_n", NMOS, plate_ctl, "phi1", "vcmfb", "vss", sizes["gate_n"], GATE_L)
            circuit.mos(f"share_ctl_{suffix}_p", PMOS, plate_ctl, "phi1_bar", "vcmfb", "vdd", sizes["gate_p"], GATE_L)

            # phase 2: Ccm charged to vocm - vcm_bias
            switch(f"charge_out_{suffix}", "vocm", plate_out, "phi2")
            switch(f"charge_ctl_{suffix}", "vcm_bias", plate_ctl, "phi2")
        return circuit
