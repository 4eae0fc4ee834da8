"""Verilog models of the cells with specify delays from the Liberty tables."""

import argparse
import sys
from pathlib import Path

from eftrack import ROOT, replace_file
from eftrack import logic
from eftrack import netlist
from eftrack.views import libparse

GENERATOR = "eftrack.views.verilog"
POWER = ("VDD", "VSS")
SLEW, LOAD = 1, 1
ARROWS = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>", None: "=>"}
DIRECTIONS = ("output", "inout", "input")
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")
BINARY = ("|", "&", "^")


class VerilogError(Exception):
    pass


# Liberty expressions

def _render(node, negation):
    kind = node[0]
    if kind == "name":
        return node[1]
    if kind == "const":
        return f"1'b{node[1]}"
    if kind == "!":
        inner = _render(node[1], negation)
        return f"{negation}({inner})" if node[1][0] in BINARY else f"{negation}{inner}"
    parts = []
    for operand in node[1:]:
        text = _render(operand, negation)
        # Liberty binds ^ tighter than &, Verilog the other way round, so mixed operators get parentheses
        parts.append(f"({text})" if operand[0] in BINARY and operand[0] != kind else text)
    return f" {kind} ".join(parts)


def expression(text, signals, negation="~"):
    """A Liberty boolean expression in Verilog, with operands checked against signals."""
    try:
        function = logic.Function(text)
    except logic.LogicError as error:
        raise VerilogError(str(error)) from None
    unknown = [name for name in function.inputs if name not in signals]
    if unknown:
        raise VerilogError(f"'{text}' names {', '.join(unknown)}, which is not an input of the cell")
    return _render(function.tree, negation)


# Delays

class _Delays:
    """Entries [SLEW][LOAD] of timing tables, with the index values they were taken at."""

    def __init__(self):
        self.points = set()
        self.three_state = False

    def take(self, timing, kind, where):
        tables = timing.children(kind)
        if len(tables) != 1:
            count = "no" if not tables else len(tables)
            raise VerilogError(f"{where}: {count} {kind} table{'s' if len(tables) != 1 else ''}")
        try:
            slews, loads, rows = libparse.table(tables[0])
        except libparse.LibertyReadError as error:
            raise VerilogError(f"{where}: {error}") from None
        if len(slews) <= SLEW or len(loads) <= LOAD:
            raise VerilogError(f"{where}: {kind} has no entry [{SLEW}][{LOAD}]")
        value = rows[SLEW][LOAD]
        if value <= 0 or f"{value:.4f}" == "0.0000":
            raise VerilogError(f"{where}: {kind} [{SLEW}][{LOAD}] is {value:g}, not a positive delay")
        self.points.add((slews[SLEW], loads[LOAD]))
        return f"{value:.4f}"


def _condition(timing, inputs, where):
    when = timing.attributes.get("when")
    if when is None:
        return ""
    try:
        return f"if ({expression(when, inputs, '!')}) "
    except VerilogError as error:
        raise VerilogError(f"{where}: when {error}") from None


def _paths(cell, pin, inputs, delays):
    name = f"{cell.name}/{pin.name}"
    lines = []
    seen = set()
    pending = {}
    for timing in pin.children("timing"):
        kind = timing.attributes.get("timing_type", "combinational")
        related = timing.attributes.get("related_pin", "").split()
        if kind not in TIMING_TYPES:
            raise VerilogError(f"{name}: timing_type {kind} is not modelled")
        if not related:
            raise VerilogError(f"{name}: timing group at line {timing.line} has no related_pin")
        sense = timing.attributes.get("timing_sense")
        if sense not in ARROWS:
            raise VerilogError(f"{name}: timing_sense {sense} is not known")

        for source in related:
            if source not in inputs:
                raise VerilogError(f"{name}: related_pin {source} is not an input of the cell")
            where = f"{name}: {kind} from {source}"
            condition = _condition(timing, inputs, where)
            key = (kind, source, condition)
            if key in seen:
                raise VerilogError(f"{where}: two timing groups share the same condition")
            seen.add(key)

            if kind == "combinational":
                rise = delays.take(timing, "cell_rise", where)
                fall = delays.take(timing, "cell_fall", where)
                lines.append(f"{condition}({source} {ARROWS[sense]} {pin.name}) = ({rise}, {fall});")
                continue

            if "three_state" not in pin.attributes:
                raise VerilogError(f"{where}: the pin has no three_state attribute")
            pair = pending.setdefault((source, condition), {"line": len(lines)})
            pair[kind] = (delays.take(timing, "cell_rise", where), delays.take(timing, "cell_fall", where))
            lines.append(None)

    # Three-state pairs
    for (source, condition), pair in pending.items():
        for kind in ("three_state_enable", "three_state_disable"):
            if kind not in pair:
                raise VerilogError(f"{name}: {kind} from {source} is missing")
        tz1, tz0 = pair["three_state_enable"]
        t0z, t1z = pair["three_state_disable"]
        delays.three_state = True
        lines[pair["line"]] = (f"{condition}({source} => {pin.name}) = "
                               f"({tz1}, {tz0}, {t0z}, {tz1}, {t1z}, {tz0});")
    return [line for line in lines if line is not None]


# Modules

def module(cell, ports, directions, delays):
    pins = {}
    for group in cell.groups:
        if group.kind in ("ff", "latch", "statetable", "bus", "bundle"):
            raise VerilogError(f"{cell.name}: {group.kind} groups are not modelled")
        if group.kind == "pin":
            if group.name in pins:
                raise VerilogError(f"{cell.name}/{group.name}: pin is given twice")
            pins[group.name] = group
    if set(pins) != set(ports):
        raise VerilogError(f"{cell.name}: Liberty pins {', '.join(sorted(pins)) or 'none'} "
                           f"do not match schematic ports {', '.join(ports) or 'none'}")

    declared = {}
    for port in ports:
        direction = pins[port].attributes.get("direction")
        if direction not in DIRECTIONS:
            raise VerilogError(f"{cell.name}/{port}: direction {direction} is not modelled")
        if direction.upper() != directions.get(port):
            raise VerilogError(f"{cell.name}/{port}: Liberty says {direction}, the schematic "
                               f"{directions.get(port, 'nothing')}")
        declared[port] = direction
    inputs = [port for port in ports if declared[port] != "output"]

    lines = ["`celldefine", f"module {cell.name} ({', '.join(ports)});"]
    for direction in DIRECTIONS:
        group = [port for port in ports if declared[port] == direction]
        if group:
            lines.append(f"  {direction} {', '.join(group)};")

    # Functions
    assigns = []
    for port in ports:
        pin = pins[port]
        function = pin.attributes.get("function")
        if function is None:
            if declared[port] == "output":
                raise VerilogError(f"{cell.name}/{port}: output without a function")
            continue
        try:
            logic = expression(function, inputs)
            disable = pin.attributes.get("three_state")
            if disable is not None:
                logic = f"({expression(disable, inputs)}) ? 1'bz : ({logic})"
        except VerilogError as error:
            raise VerilogError(f"{cell.name}/{port}: {error}") from None
        assigns.append(f"  assign {port} = {logic};")
    if assigns:
        lines += [""] + assigns

    # Timing
    paths = []
    for port in ports:
        paths += _paths(cell, pins[port], inputs, delays)
    if paths:
        lines += ["", "  specify"] + [f"    {path}" for path in paths] + ["  endspecify"]

    lines += ["endmodule", "`endcelldefine"]
    return lines


def _check_units(library):
    time_unit = library.attributes.get("time_unit")
    if time_unit != "1ns":
        raise VerilogError(f"{library.name}: time_unit is {time_unit}, delays are written for 1ns")
    load_unit = library.complex_values("capacitive_load_unit")
    if len(load_unit) != 1 or [item.strip().lower() for item in load_unit[0]] != ["1", "pf"]:
        raise VerilogError(f"{library.name}: capacitive_load_unit is not (1,pf)")


def write(liberty, cell_folder):
    """The Verilog text of every cell of a Liberty file."""
    library = libparse.read(liberty)
    _check_units(library)
    cells = library.children("cell")
    if not cells:
        raise VerilogError(f"{liberty}: no cells")

    delays = _Delays()
    body = []
    for cell in cells:
        circuit = netlist.read(Path(cell_folder) / f"{cell.name}.cdl")
        if circuit.name != cell.name:
            raise VerilogError(f"{cell.name}: the schematic holds {circuit.name}")
        ports = [port for port in circuit.ports if port not in POWER]
        lines = module(cell, ports, circuit.directions, delays)
        body += [""] + lines

    if len(delays.points) != 1:
        found = ", ".join(f"{slew:g} ns/{load:g} pF" for slew, load in sorted(delays.points)) or "none"
        raise VerilogError(f"{liberty}: delays must come from one slew and load, found {found}")
    slew, load = delays.points.pop()
    head = [
        f"// Generated by {GENERATOR} from {Path(liberty).name}; do not edit.",
        f"// Every delay is entry [{SLEW}][{LOAD}] of a Liberty timing table, at index_1 = {slew:g} ns",
        f"// input slew and index_2 = {load:g} pF load. Two-value paths are (cell_rise, cell_fall).",
    ]
    if delays.three_state:
        head += [
            "// Three-state paths are (t01, t10, t0z, tz1, t1z, tz0). tz1 and tz0 are cell_rise and",
            "// cell_fall of the three_state_enable arc, t0z and t1z those of the three_state_disable",
            "// arc. The enable pin never switches the output between 0 and 1, so t01 and t10 repeat",
            "// tz1 and tz0.",
        ]
    head += ["", "`timescale 1ns/1ps"]
    return "\n".join(head + body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("--liberty", default=str(ROOT / "build" / "lib" / "eftrack_typ_1p20V_25C.lib"))
    parser.add_argument("--out", default=str(ROOT / "build" / "verilog" / "eftrack.v"))
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the cell schematics")
    options = parser.parse_args(argv)

    try:
        text = write(options.liberty, options.cells)
    except (VerilogError, libparse.LibertyReadError, netlist.NetlistError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    replace_file(options.out, text)
    print(f"Verilog -> {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
