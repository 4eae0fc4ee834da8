"""CDL schematics of our cells: ports, pin directions and devices."""

from dataclasses import dataclass, field
from pathlib import Path

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def read(path):
    """The first subcircuit of a CDL file, with continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"schematic is missing: {path}")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    circuit = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            if circuit is not None:
                raise NetlistError(f"{path}:{number}: a second .SUBCKT before .ENDS")
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .SUBCKT without a name")
            circuit = Subcircuit(words[1], words[2:])
        elif head == "*.PININFO":
            if circuit is None:
                raise NetlistError(f"{path}:{number}: *.PININFO outside a subcircuit")
            for item in words[1:]:
                pin, _, kind = item.partition(":")
                if kind not in DIRECTIONS or pin not in circuit.ports:
                    raise NetlistError(f"{path}:{number}: cannot read pin info '{item}'")
                circuit.directions[pin] = DIRECTIONS[kind]
        elif head.startswith("*"):
            continue
        elif head == ".ENDS":
            if circuit is None:
                raise NetlistError(f"{path}:{number}: .ENDS without .SUBCKT")
            missing = [port for port in circuit.ports if port not in circuit.directions]
            if missing:
                raise NetlistError(f"{path}: no pin info for {', '.join(missing)}")
            return circuit
        elif head.startswith("M"):
            if circuit is None or len(words) < 6:
                raise NetlistError(f"{path}:{number}: cannot read device line")
            params = {}
            for item in words[6:]:
                key, _, value = item.partition("=")
                try:
                    params[key.lower()] = _value(value)
                except (ValueError, IndexError):
                    raise NetlistError(f"{path}:{number}: cannot read '{item}'") from None
            circuit.devices.append(Device(words[0], words[1:5], words[5], params))
        else:
            raise NetlistError(f"{path}:{number}: unexpected line '{line.strip()}'")
    raise NetlistError(f"{path}: no complete .SUBCKT ... .ENDS")
