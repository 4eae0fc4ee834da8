"""The kit's row template, read out of its cell LEF, technology LEF and GDS."""

import argparse
import sys
import tempfile
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import yaml

from eftrack import ROOT, replace_file
from eftrack import rules as kit_rules
from eftrack import template as row_template
from eftrack.views import lefparse

KIT = "ihp-sg13g2"
DEFAULT = ROOT / "template" / "sg13g2_stdcell.yaml"
PER_CELL = row_template.PER_CELL
PROGRAM = "python -m eftrack.kit_template"

# keys the kit leaves to each cell, because its cells place their own contacts and carry their own ties
LEFT_TO_CELLS = ("n_contact_track", "p_contact_track", "gate_track", "tap_cell", "tap_spacing_max",
                 "tap_inner_shapes")
EDGE_LAYERS = (("NWell", "nwell_bottom", "nwell_top"), ("pSD", "psd_bottom", "psd_top"))


class KitTemplateError(Exception):
    pass


def read_lef(path):
    try:
        return lefparse.read(path)
    except lefparse.LefParseError as error:
        raise KitTemplateError(str(error)) from None


def _text(value):
    """A length as YAML reads back a float: 0.44, 3.78, 0.0."""
    text = format(value.normalize(), "f")
    return text if "." in text else text + ".0"


# cell LEF

@dataclass
class Rail:
    cell: str
    pin: str
    bottom: Decimal
    top: Decimal

    @property
    def width(self):
        return self.top - self.bottom


def site(library, path):
    """Name, width and height of the one site that every cell names."""
    macros = library.blocks("MACRO")
    if not macros:
        raise KitTemplateError(f"{path} holds no MACRO")
    named = {}
    for macro in macros:
        words = macro.one("SITE", path)
        if len(words) != 1:
            raise KitTemplateError(f"{path}: {macro.describe()} has SITE {' '.join(words)}, not one site name")
        named.setdefault(words[0], []).append(macro.name)
    if len(named) != 1:
        uses = ", ".join(f"{name} ({len(cells)} cells)" for name, cells in sorted(named.items()))
        raise KitTemplateError(f"{path}: the cells name more than one site: {uses}")
    name = next(iter(named))
    found = [block for block in library.blocks("SITE") if block.name == name]
    if len(found) != 1:
        raise KitTemplateError(f"{path}: site {name} is defined {len(found)} times, not once")
    width, height = lefparse.size(found[0], path)
    return name, width, height


def _metal1_rects(pin, path):
    rects = []
    for port in pin.blocks("PORT"):
        layer = None
        for item in port.items:
            if not isinstance(item, lefparse.Statement):
                continue
            if item.keyword == "LAYER":
                if len(item.words) < 2:
                    raise KitTemplateError(f"{path}: LAYER on line {item.line} names no layer")
                layer = item.words[1]
            elif item.keyword == "RECT" and layer == "Metal1":
                x0, y0, x1, y1 = lefparse.numbers(item.words[1:], 4, path, f"RECT on line {item.line}")
                rects.append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    return rects


def _uses(pin):
    return [word.upper() for statement in pin.statements("USE") for word in statement.words[1:]]


def rails(library, path):
    """The full-width Metal1 rail of every cell's power and ground pin, each checked to be centred on its edge."""
    found = []
    for macro in library.blocks("MACRO"):
        origin = macro.statements("ORIGIN")
        if origin and lefparse.numbers(origin[0].words[1:], 2, path, f"ORIGIN of {macro.name}") != [0, 0]:
            raise KitTemplateError(f"{path}: {macro.describe()} has its origin off the lower left corner")
        width, height = lefparse.size(macro, path)
        for use, edge, side in (("POWER", height, "top"), ("GROUND", Decimal(0), "bottom")):
            pins = [pin for pin in macro.blocks("PIN") if _uses(pin) == [use]]
            if len(pins) != 1:
                raise KitTemplateError(f"{path}: {macro.name} has {len(pins)} {use} pins, not one")
            pin = pins[0]
            # A rail may run past a side (sg13g2_nor3_2's VSS ends at 4.325 um in a 4.32 um cell), so we take
            # every RECT that covers the cell's width.
            full = [rect for rect in _metal1_rects(pin, path) if rect[0] <= 0 and rect[2] >= width]
            if len(full) != 1:
                raise KitTemplateError(f"{path}: {macro.name} pin {pin.name} has {len(full)} Metal1 RECTs across "
                                       f"the full cell width ({_text(width)} um), not one rail")
            rail = Rail(macro.name, pin.name, full[0][1], full[0][3])
            if rail.bottom + rail.top != 2 * edge:
                off = (rail.bottom + rail.top) / 2 - edge
                raise KitTemplateError(f"{path}: the {pin.name} rail of {macro.name} (y = {_text(rail.bottom)} to "
                                       f"{_text(rail.top)} um) is centred {_text(off)} um off the {side} edge "
                                       f"(y = {_text(edge)} um)")
            found.append(rail)
    return found


def rail_width(found, path):
    widths = {}
    for rail in found:
        widths.setdefault(rail.width, []).append(rail)
    if len(widths) != 1:
        groups = []
        for width, members in sorted(widths.items(), key=lambda entry: (-len(entry[1]), entry[0])):
            cells = ", ".join(f"{rail.cell} {rail.pin}" for rail in members[:3])
            more = ", ..." if len(members) > 3 else ""
            groups.append(f"{_text(width)} um in {len(members)} rail(s) ({cells}{more})")
        raise KitTemplateError(f"{path}: the cells disagree on the rail width, and rail_width cannot be left to "
                               f"each cell: {'; '.join(groups)}")
    return next(iter(widths))


# technology LEF

def _layer(library, name, path):
    found = [block for block in library.blocks("LAYER") if block.name == name]
    if len(found) != 1:
        raise KitTemplateError(f"{path}: LAYER {name} is defined {len(found)} times, not once")
    return found[0]


def routing(library, name, path):
    """PITCH and OFFSET of a routing layer."""
    layer = _layer(library, name, path)
    if [word.upper() for word in layer.one("TYPE", path)] != ["ROUTING"]:
        raise KitTemplateError(f"{path}: {layer.describe()} is not a routing layer")
    pitch, = lefparse.numbers(layer.one("PITCH", path), 1, path, f"PITCH of {name}")
    offset, = lefparse.numbers(layer.one("OFFSET", path), 1, path, f"OFFSET of {name}")
    if pitch <= 0:
        raise KitTemplateError(f"{path}: {name} has PITCH {pitch}")
    return pitch, offset


def manufacturing_grid(library, path):
    grid, = lefparse.numbers(library.one("MANUFACTURINGGRID", path), 1, path, "MANUFACTURINGGRID")
    if grid <= 0:
        raise KitTemplateError(f"{path}: MANUFACTURINGGRID is {grid}")
    return grid


def _by_layer(block, path):
    sections = {}
    layer = None
    for item in block.items:
        if isinstance(item, lefparse.Block):
            continue
        if item.keyword == "LAYER":
            if len(item.words) != 2:
                raise KitTemplateError(f"{path}: LAYER on line {item.line} is not 'LAYER name'")
            layer = item.words[1]
            if layer in sections:
                raise KitTemplateError(f"{path}: {block.describe()} names layer {layer} twice")
            sections[layer] = []
        elif layer is not None:
            sections[layer].append(item)
    return sections


def landing_width(library, path, cut_layer="Via1", below="Metal1"):
    """Metal1 across a Via1 landing: the cut plus the side enclosure on both sides, from the generated via rule."""
    rules = [block for block in library.blocks("VIARULE")
             if "GENERATE" in [word.upper() for word in block.header] and cut_layer in _by_layer(block, path)]
    if len(rules) != 1:
        raise KitTemplateError(f"{path}: {len(rules)} VIARULE ... GENERATE blocks have a {cut_layer} cut, not one")
    rule = rules[0]
    sections = _by_layer(rule, path)
    if below not in sections:
        raise KitTemplateError(f"{path}: {rule.describe()} has no {below} layer")

    cuts = [item for item in sections[cut_layer] if item.keyword == "RECT"]
    if len(cuts) != 1:
        raise KitTemplateError(f"{path}: {rule.describe()} has {len(cuts)} {cut_layer} RECTs, not one")
    x0, y0, x1, y1 = lefparse.numbers(cuts[0].words[1:], 4, path, f"RECT on line {cuts[0].line}")
    cut = abs(x1 - x0)
    if cut != abs(y1 - y0) or cut == 0:
        raise KitTemplateError(f"{path}: the {cut_layer} cut of {rule.name} is {abs(x1 - x0)} by {abs(y1 - y0)} um, "
                               f"not a square")

    enclosures = [item for item in sections[below] if item.keyword == "ENCLOSURE"]
    if len(enclosures) != 1:
        raise KitTemplateError(f"{path}: {rule.describe()} has {len(enclosures)} {below} ENCLOSUREs, not one")
    first, second = lefparse.numbers(enclosures[0].words[1:], 2, path, f"ENCLOSURE on line {enclosures[0].line}")
    return cut + 2 * min(first, second)


# GDS

def side_bands(gds, layers):
    """For each top cell, the y spans of NWell and pSD just inside its left and right sides, in um."""
    gds = Path(gds)
    if not gds.is_file():
        raise KitTemplateError(f"GDS file is missing: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise KitTemplateError(f"cannot read {gds}: {error}") from None
    cells = layout.top_cells()
    if not cells:
        raise KitTemplateError(f"{gds} holds no cell")
    dbu = Decimal(repr(layout.dbu))

    def region(cell, layer):
        index = layout.find_layer(*layer)
        return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    found = {}
    for cell in cells:
        boundary = region(cell, layers("prBoundary", "boundary"))
        if boundary.count() != 1 or not boundary.is_box():
            raise KitTemplateError(f"{gds}: {cell.name} has {boundary.count()} prBoundary shapes, not one box")
        box = boundary.bbox()
        if box.left != 0 or box.bottom != 0:
            raise KitTemplateError(f"{gds}: the prBoundary of {cell.name} does not start at the origin")
        found[cell.name] = {}
        for name, _, _ in EDGE_LAYERS:
            drawn = region(cell, layers(name))
            reach = max(abs(drawn.bbox().bottom), abs(drawn.bbox().top), box.top) + 1
            sides = []
            for x in (box.left, box.right - 1):
                inside = drawn & db.Region(db.Box(x, -reach, x + 1, reach))
                sides.append(tuple((piece.bbox().bottom * dbu, piece.bbox().top * dbu)
                                   for piece in sorted(inside.merged().each(), key=lambda piece: piece.bbox().bottom)))
            found[cell.name][name] = tuple(sides)
    return found


def edge_band(bands, layer):
    """The layer's one band at both sides of every cell, or None and the reason it must be left to each cell."""
    seen = {}
    split = []
    for cell, sides in sorted(bands.items()):
        for spans in sides[layer]:
            if len(spans) != 1:
                split.append((cell, len(spans)))
                break
            seen.setdefault(spans[0], []).append(cell)
    if split:
        counts = sorted({count for _, count in split})
        return None, (f"{layer} is not one band at a side in {len(split)} of {len(bands)} cells "
                      f"({' or '.join(str(count) for count in counts)} bands, e.g. {split[0][0]})")
    if len(seen) != 1:
        return None, f"{layer} meets the cells' sides at {len(seen)} different bands"
    band = next(iter(seen))
    return band, f"{layer} meets both sides of every cell from {_text(band[0])} to {_text(band[1])} um"


# template

def values(cell_lef, tech_lef, gds, layers):
    """Every template key with its value, and a comment for some keys."""
    try:
        return _values(cell_lef, tech_lef, gds, layers)
    except lefparse.LefParseError as error:
        raise KitTemplateError(str(error)) from None


def _values(cell_lef, tech_lef, gds, layers):
    library = read_lef(cell_lef)
    technology = read_lef(tech_lef)
    found, notes = {}, {}

    found["site"], found["site_width"], found["height"] = site(library, cell_lef)
    found["metal1_pitch"], _ = routing(technology, "Metal1", tech_lef)
    found["metal2_pitch"], found["metal2_offset"] = routing(technology, "Metal2", tech_lef)
    found["rail_width"] = rail_width(rails(library, cell_lef), cell_lef)

    bands = side_bands(gds, layers)
    macros = {macro.name for macro in library.blocks("MACRO")}
    if set(bands) != macros:
        only_gds = sorted(set(bands) - macros)
        only_lef = sorted(macros - set(bands))
        raise KitTemplateError(f"{gds} and {cell_lef} hold different cells (only in the GDS: "
                               f"{', '.join(only_gds) or 'none'}; only in the LEF: {', '.join(only_lef) or 'none'})")
    for layer, bottom_key, top_key in EDGE_LAYERS:
        band, notes[bottom_key] = edge_band(bands, layer)
        found[bottom_key], found[top_key] = band if band else (PER_CELL, PER_CELL)

    found["pin_grid"] = manufacturing_grid(technology, tech_lef)
    found["pin_width"] = landing_width(technology, tech_lef)
    for key in LEFT_TO_CELLS:
        found[key] = PER_CELL
    notes[LEFT_TO_CELLS[0]] = "kit cells place their own contacts and carry their own ties"
    return found, notes


def render(found, notes, sources):
    kinds = row_template.keys()
    if set(kinds) != set(found):
        unknown = sorted(set(kinds) - set(found))
        extra = sorted(set(found) - set(kinds))
        raise KitTemplateError(f"the generator and {row_template.KEYS_FILE.name} differ in keys "
                               f"(not generated: {', '.join(unknown) or 'none'}; not in the key list: "
                               f"{', '.join(extra) or 'none'})")
    lines = [f"# Generated by {PROGRAM} from {', '.join(sources[:-1])} and {sources[-1]}; do not edit."]
    for key in kinds:
        if key in notes:
            lines.append(f"# {notes[key]}")
        value = found[key]
        if isinstance(value, Decimal):
            lines.append(f"{key}: {_text(value)}")
        else:
            lines.append(yaml.safe_dump({key: value}, default_flow_style=False).rstrip("\n"))
    return "\n".join(lines) + "\n"


def generate(cell_lef, tech_lef, gds, layers):
    """The template's text, loaded once with the project's own reader before it is handed back."""
    found, notes = values(cell_lef, tech_lef, gds, layers)
    text = render(found, notes, [Path(cell_lef).name, Path(tech_lef).name, Path(gds).name])
    with tempfile.TemporaryDirectory() as directory:
        check = Path(directory) / "template.yaml"
        check.write_text(text)
        try:
            row_template.load(check)
        except row_template.TemplateError as error:
            raise KitTemplateError(f"the generated template does not load: {error}") from None
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("-o", "--output", default=str(DEFAULT))
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--lef", help="cell LEF (default: the kit's)")
    parser.add_argument("--tech-lef", help="technology LEF (default: the kit's)")
    parser.add_argument("--gds", help="cell GDS (default: the kit's)")
    options = parser.parse_args(argv)
    try:
        cell_lef = Path(options.lef) if options.lef else kit_rules.kit_file(options.kit, "cell_lef")
        tech_lef = Path(options.tech_lef) if options.tech_lef else kit_rules.kit_file(options.kit, "tech_lef")
        gds = Path(options.gds) if options.gds else kit_rules.kit_file(options.kit, "cell_gds")
        text = generate(cell_lef, tech_lef, gds, kit_rules.load_layers(options.kit))
    except (KitTemplateError, kit_rules.RuleError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    replace_file(options.output, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
