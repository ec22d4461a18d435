"""SPICE subcircuits that serve as LVS schematics."""

from dataclasses import dataclass, field


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def mos(self, name, model, drain, gate, source, body, w, l, m=1):
        for net in (drain, gate, source, body):
            if not net:
                raise ValueError(f"{self.name}.{name} has an unnamed terminal")
        line = f"X{name} {drain} {gate} {source} {body} {model} w={_fmt(w)} l={_fmt(l)}"
        if m != 1:
            line += multiplier(m)
        self.devices.append(line)

    def mim(self, name, model, top, bottom, w, l, m=1):
        if not top or not bottom:
            raise ValueError(f"{self.name}.{name} has an unnamed plate")
        line = f"X{name} {top} {bottom} {model} w={_fmt(w)} l={_fmt(l)}"
        if m != 1:
            line += multiplier(m)
        self.devices.append(line)

    def instance(self, name, cell, nets):
        for net in nets:
            if not net:
                raise ValueError(f"{self.name}.{name} has an unnamed terminal")
        self.devices.append(f"X{name} {' '.join(nets)} {cell}")

    def text(self, origin):
        lines = [f"* {self.name}, written by {origin}", f".subckt {self.name} {' '.join(self.ports)}"]
        lines += self.devices
        lines.append(".ends")
        return "\n".join(lines) + "\n"


def multiplier(m):
    """m copies the device; the kit's models scale their random mismatch by 1/sqrt(w l mult), so mult must
    carry the same count or every copy gets the spread of one finger. netgen drops mult before comparing."""
    return f" m={m} mult={m}"


def _fmt(value_um):
    return f"{value_um:.3f}".rstrip("0").rstrip(".")
