"""Structural Verilog of the bus-multiplexer block, built from the row cells of its sign-off configuration."""

import argparse
import dataclasses
import re
import sys
import tomllib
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
# the sign-off configuration whose row cells each release's block must use
CONFIGS = {"0.1": ROOT / "signoff" / "central.toml", "0.2": ROOT / "signoff" / "eftrack.toml"}
KIT = "ihp-sg13g2"
KIT_CELL = re.compile(r"sg13g2_\w+")


class BlockError(Exception):
    pass


@dataclasses.dataclass
class Instance:
    cell: str
    name: str
    pins: dict  # pin: net


def structure(release, width=WIDTH):
    """Ports, wires and instances of the block.

    src2 and src3 have a tri-state driver per bit, enabled for sel 2 and 3 by two shared mux2_1 decoders
    whose constant input is a tiehi. src0 and src1 meet in a two-input mux per bit, whose own tri-state
    driver is on while sel[1] is low. Exactly one driver is on for every sel, so the bus never floats.
    clear forces each bit to 0 in a mux with a tielo.

    In release 0.1 the tree is a mux2_1, every driver an ebufn_2, and a buf_2 drives each output from its
    clear mux2_1. In release 0.2 the tree is a mux2i_1 driven back onto the bus by an einvn_2, src2 passes
    an inv_1 and an einvn_1, and src3 keeps its ebufn_2, so the bus keeps the sources' polarity. A mux2_2
    clears and drives each output, and the buf_2 take the fanout of clear and sel[0] instead.
    """
    top = width - 1
    ports = [("input", f"[{top}:0]", f"src{index}") for index in range(4)]
    ports += [("input", "[1:0]", "sel"), ("input", "", "clear"), ("output", f"[{top}:0]", "out")]
    enables = ("sel0_b", "src2_high", "src3_high", "src2_enable_b", "src3_enable_b")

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

    if release == "0.1":
        wires = [(f"[{top}:0]", name) for name in ("tree", "bus", "cleared", "low")]
        wires += [("", name) for name in enables]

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

    wires = [(f"[{top}:0]", name) for name in ("tree_b", "src2_b", "bus", "low")]
    wires += [("", name) for name in enables + ("sel0_buffered", "clear_buffered")]

    # select buffers, one per net that reaches a mux in every bit
    instances += [
        Instance("eftrack_buf_2", "sel0_buffer", {"A": "sel[0]", "X": "sel0_buffered"}),
        Instance("eftrack_buf_2", "clear_buffer", {"A": "clear", "X": "clear_buffered"}),
    ]

    # bit slices
    for bit in range(width):
        instances += [
            Instance("eftrack_mux2i_1", f"tree_mux_{bit}",
                     {"A0": f"src0[{bit}]", "A1": f"src1[{bit}]", "S": "sel0_buffered", "Y": f"tree_b[{bit}]"}),
            Instance("eftrack_einvn_2", f"tree_driver_{bit}",
                     {"A": f"tree_b[{bit}]", "TE_B": "sel[1]", "Z": f"bus[{bit}]"}),
            Instance("eftrack_inv_1", f"src2_inverter_{bit}", {"A": f"src2[{bit}]", "Y": f"src2_b[{bit}]"}),
            Instance("eftrack_einvn_1", f"src2_driver_{bit}",
                     {"A": f"src2_b[{bit}]", "TE_B": "src2_enable_b", "Z": f"bus[{bit}]"}),
            Instance("eftrack_ebufn_2", f"src3_driver_{bit}",
                     {"A": f"src3[{bit}]", "TE_B": "src3_enable_b", "Z": f"bus[{bit}]"}),
            Instance("eftrack_tielo", f"clear_tie_{bit}", {"L_LO": f"low[{bit}]"}),
            Instance("eftrack_mux2_2", f"clear_mux_{bit}",
                     {"A0": f"bus[{bit}]", "A1": f"low[{bit}]", "S": "clear_buffered", "X": f"out[{bit}]"}),
        ]
    return ports, wires, instances


def _release_rank(release):
    if release not in library.RELEASES:
        raise BlockError(f"unknown release '{release}' (known: {', '.join(library.RELEASES)})")
    return library.RELEASES.index(release)


def listed_cells(config, cells, release, source):
    """The cells that the configuration's [library] lists and the netlist must use, in its order.

    Taps, fill and the cells that the flow places for buffering and repair (placed_by: flow) are the flow's,
    and the routed check finds them in the block.
    """
    shown = _shown(config)
    try:
        with open(config, "rb") as file:
            settings = tomllib.load(file)
    except OSError as error:
        raise BlockError(f"cannot read {shown}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"cannot read {shown}: {error}") from None
    section = settings.get("library")
    listed = section.get("cells") if isinstance(section, dict) else None
    if not isinstance(listed, list) or not listed or not all(isinstance(name, str) for name in listed):
        raise BlockError(f"{shown} lists no [library] cells")

    rank = _release_rank(release)
    wanted = []
    for name in listed:
        entry = cells.get(name)
        if entry is None:
            raise BlockError(f"{shown} lists {name}, which is not in {source}")
        if entry["kind"] not in library.ROW_KINDS:
            raise BlockError(f"{shown} lists {name}, whose kind {entry['kind']} is no row cell")
        if library.RELEASES.index(entry["release"]) > rank:
            raise BlockError(f"{shown} lists {name} of release {entry['release']}, after release {release}")
        if entry["kind"] in USED_KINDS and entry.get("placed_by") != "flow" and name not in wanted:
            wanted.append(name)
    return wanted


def check(instances, cells, release, source, wanted, config):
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
            if name not in wanted:
                raise BlockError(f"the block instantiates {name}, which {config} does not list "
                                 f"as a netlist cell")
            try:
                view = logic.cell(name, entry)
            except logic.LogicError as error:
                raise BlockError(f"{source}: {error}") from None
            pins[name] = set(view.inputs) | set(view.outputs)
        expected, given = pins[name], set(instance.pins)
        if expected != given:
            missing, extra = sorted(expected - given), sorted(given - expected)
            raise BlockError(f"{instance.name} ({name}): pins {', '.join(missing) or 'none'} left open, "
                             f"{', '.join(extra) or 'none'} not in {source}")

    used = {instance.cell for instance in instances}
    unused = [name for name in wanted if name not in used]
    if unused:
        raise BlockError(f"cells that {config} lists and the release {release} block does not use: "
                         f"{', '.join(unused)}")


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


def write(release, cells_path=library.LIBRARY, kit=False, config=None):
    source = _shown(cells_path)
    _release_rank(release)
    if release not in CONFIGS:
        raise BlockError(f"release {release} has no bus-multiplexer block")
    ports, wires, instances = structure(release)
    config = Path(config) if config else CONFIGS[release]
    try:
        cells = library.load(cells_path)
    except library.LibraryError as error:
        raise BlockError(str(error)) from None
    wanted = listed_cells(config, cells, release, source)
    check(instances, cells, release, source, wanted, _shown(config))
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
                        help="build this release's block from the row cells of its sign-off configuration")
    parser.add_argument("--library", default=str(library.LIBRARY), help="cell list (default cells/library.yaml)")
    parser.add_argument("--config", help="sign-off configuration whose [library] cells the block must use "
                                         "(default signoff/central.toml for 0.1, signoff/eftrack.toml for 0.2)")
    parser.add_argument("--kit", action="store_true", help="use the nearest kit cell in place of each cell")
    parser.add_argument("-o", "--out", required=True, help="Verilog file to write")
    options = parser.parse_args(argv)

    try:
        text = write(options.release, options.library, options.kit, options.config)
    except BlockError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    replace_file(options.out, text)
    print(f"{TOP} -> {options.out}")
    return 0

