"""Structural Verilog of the bus-multiplexer block, built from the row cells of cells/library.yaml."""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

from eftrack import ROOT, replace_file
from eftrack import library
from eftrack import logic
from eftrack import rules
from eftrack.views import libparse

GENERATOR = "eftrack.block"
TOP = "busmux"
WIDTH = 8
USED_KINDS = ("logic", "tiehi", "tielo")
KIT = "ihp-sg13g2"
KIT_CELL = re.compile(r"sg13g2_\w+")


class BlockError(Exception):
    pass


@dataclasses.dataclass
class Instance:
    cell: str
    name: str
    pins: dict  # pin: net


def structure(width=WIDTH):
    """Ports, wires and instances of the block.

    src0 and src1 meet in a mux2_1 per bit, whose ebufn_2 drives the bus while sel[1] is low. src2 and
    src3 each have an ebufn_2 per bit, enabled for sel 2 and 3 by two shared mux2_1 decoders whose
    constant input is a tie cell. Exactly one driver is on for every sel, so the bus never floats.
    clear forces each bit to 0 in a mux2_1 with a tielo, and a buf_2 drives each output.
    """
    top = width - 1
    ports = [("input", f"[{top}:0]", f"src{index}") for index in range(4)]
    ports += [("input", "[1:0]", "sel"), ("input", "", "clear"), ("output", f"[{top}:0]", "out")]
    wires = [(f"[{top}:0]", name) for name in ("tree", "bus", "cleared", "low")]
    wires += [("", name) for name in ("sel0_b", "src2_high", "src3_high", "src2_enable_b", "src3_enable_b")]

    # shared enables of the src2 and src3 drivers, off while sel[1] is low
    instances = [
        Instance("eftrack_inv_1", "sel0_inverter", {"A": "sel[0]", "Y": "sel0_b"}),
        Instance("eftrack_tiehi", "src2_enable_tie", {"L_HI": "src2_high"}),
        Instance("eftrack_mux2_1", "src2_enable_mux",
                 {"A0": "src2_high", "A1": "sel[0]", "S": "sel[1]", "X": "src2_enable_b"}),
        Instance("eftrack_tiehi", "src3_enable_tie", {"L_HI": "src3_high"}),
        Instance("eftrack_mux2_1", "src3_enable_mux",
                 {"A0": "src3_high", "A1": "sel0_b", "S": "sel[1]", "X": "src3_enable_b"}),
    ]

    # bit slices
    for bit in range(width):
        instances += [
            Instance("eftrack_mux2_1", f"tree_mux_{bit}",
                     {"A0": f"src0[{bit}]", "A1": f"src1[{bit}]", "S": "sel[0]", "X": f"tree[{bit}]"}),
            Instance("eftrack_ebufn_2", f"tree_driver_{bit}",
                     {"A": f"tree[{bit}]", "TE_B": "sel[1]", "Z": f"bus[{bit}]"}),
            Instance("eftrack_ebufn_2", f"src2_driver_{bit}",
                     {"A": f"src2[{bit}]", "TE_B": "src2_enable_b", "Z": f"bus[{bit}]"}),
            Instance("eftrack_ebufn_2", f"src3_driver_{bit}",
                     {"A": f"src3[{bit}]", "TE_B": "src3_enable_b", "Z": f"bus[{bit}]"}),
            Instance("eftrack_tielo", f"clear_tie_{bit}", {"L_LO": f"low[{bit}]"}),
            Instance("eftrack_mux2_1", f"clear_mux_{bit}",
                     {"A0": f"bus[{bit}]", "A1": f"low[{bit}]", "S": "clear", "X": f"cleared[{bit}]"}),
            Instance("eftrack_buf_2", f"out_buffer_{bit}", {"A": f"cleared[{bit}]", "X": f"out[{bit}]"}),
        ]
    return ports, wires, instances


def _release_rank(release):
    if release not in library.RELEASES:
        raise BlockError(f"unknown release '{release}' (known: {', '.join(library.RELEASES)})")
    return library.RELEASES.index(release)


def row_cells(cells, release):
    """Cells of the release and the ones before it that the netlist must use, in library order.

    A cell that the flow places for buffering and repair (placed_by: flow) is left to the flow, and the
    routed check finds it in the block.
    """
    rank = _release_rank(release)
    return [name for name, entry in cells.items()
            if entry["kind"] in USED_KINDS and entry.get("placed_by") != "flow"
            and library.RELEASES.index(entry["release"]) <= rank]


def check(instances, cells, release, source):
    rank = _release_rank(release)
    pins = {}
    for instance in instances:
        name = instance.cell
        if name not in pins:
            entry = cells.get(name)
            if entry is None:
                raise BlockError(f"the block instantiates {name}, which is not in {source}")
            if entry["kind"] not in USED_KINDS:
                raise BlockError(f"the block instantiates {name}, whose kind {entry['kind']} is placed by the flow")
            if library.RELEASES.index(entry["release"]) > rank:
                raise BlockError(f"the block instantiates {name} of release {entry['release']}, "
                                 f"after release {release}")
            try:
                view = logic.cell(name, entry)
            except logic.LogicError as error:
                raise BlockError(f"{source}: {error}") from None
            pins[name] = set(view.inputs) | set(view.outputs)
        wanted, given = pins[name], set(instance.pins)
        if wanted != given:
            missing, extra = sorted(wanted - given), sorted(given - wanted)
            raise BlockError(f"{instance.name} ({name}): pins {', '.join(missing) or 'none'} left open, "
                             f"{', '.join(extra) or 'none'} not in {source}")

    used = {instance.cell for instance in instances}
    unused = [name for name in row_cells(cells, release) if name not in used]
    if unused:
        raise BlockError(f"row cells of release {release} that the block does not use: {', '.join(unused)}")


def kit_cells(instances, cells, liberty):
    """The instances with each cell replaced by its nearest kit cell, whose pins must be the same."""
    try:
        kit = {cell.name: cell for cell in libparse.read(liberty).children("cell")}
    except libparse.LibertyReadError as error:
        raise BlockError(str(error)) from None
    swapped = []
    for instance in instances:
        nearest = cells[instance.cell]["nearest"]
        if not isinstance(nearest, str) or not KIT_CELL.fullmatch(nearest):
            raise BlockError(f"{instance.cell} has no single nearest kit cell (nearest: {nearest})")
        if nearest not in kit:
            raise BlockError(f"{instance.cell}: its nearest cell {nearest} is not in {liberty}")
        pins = {pin.name for pin in kit[nearest].children("pin")}
        if pins != set(instance.pins):
            raise BlockError(f"{nearest} has pins {', '.join(sorted(pins))}, "
                             f"{instance.cell} has {', '.join(sorted(instance.pins))}")
        swapped.append(dataclasses.replace(instance, cell=nearest))
    return swapped


def _declaration(kind, width, name):
    return f"  {kind} {width} {name};" if width else f"  {kind} {name};"


def verilog(ports, wires, instances, header):
    lines = [header, "", f"module {TOP} ({', '.join(name for _, _, name in ports)});"]
    lines += [_declaration(kind, width, name) for kind, width, name in ports]
    lines += [""] + [_declaration("wire", width, name) for width, name in wires]
    lines.append("")
    for instance in instances:
        connections = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write(release, cells_path=library.LIBRARY, kit=False):
    source = _shown(cells_path)
    try:
        cells = library.load(cells_path)
    except library.LibraryError as error:
        raise BlockError(str(error)) from None
    ports, wires, instances = structure()
    check(instances, cells, release, source)
    header = f"// Generated by {GENERATOR} from {source} for release {release}; do not edit."
    if kit:
        try:
            liberty = rules.kit_file(KIT, "liberty_tt")
        except rules.RuleError as error:
            raise BlockError(str(error)) from None
        instances = kit_cells(instances, cells, liberty)
        header = (f"// Generated by {GENERATOR} from {source} for release {release}, each cell replaced by "
                  f"its nearest {KIT} cell; do not edit.")
    return verilog(ports, wires, instances, header)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("--release", required=True,
                        help="use the row cells of this release and the ones before it")
    parser.add_argument("--library", default=str(library.LIBRARY), help="cell list (default cells/library.yaml)")
    parser.add_argument("--kit", action="store_true", help="use the nearest kit cell in place of each cell")
    parser.add_argument("-o", "--out", required=True, help="Verilog file to write")
    options = parser.parse_args(argv)

    try:
        text = write(options.release, options.library, options.kit)
    except BlockError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    replace_file(options.out, text)
    print(f"{TOP} -> {options.out}")
    return 0

