"""Deliberate test faults: copies of real cells drawn one grid step past a limit of the row template.

Each case reads a cell as it was built and redraws one feature one manufacturing grid step (5 nm) past the
template's value, on one side or the other, or adds one shape that the template does not allow. The template
deck must report each case under the check it names, and under no other. A case that names no check is the
same feature just inside the limit, and must come out clean. None of these cells is ever part of the library.

    python tests/past_limit.py CASE [--gds build/gds] [--out FILE]

Without --out the case is written over the cell's own GDS, as the sign-off faults need it.
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eftrack import rules as kit_rules  # noqa: E402
from eftrack import template as row_template  # noqa: E402

# case: (cell, check that must catch it, what is moved, steps)
CASES = {
    "height_tall": ("eftrack_inv_1", "height", "height", 1),
    "height_short": ("eftrack_inv_1", "height", "height", -1),
    "width_over": ("eftrack_mux2_1", "width", "width", 1),
    "width_under": ("eftrack_mux2_1", "width", "width", -1),
    "rail_wide": ("eftrack_ebufn_2", "rails", "rail_inner_edge", 1),
    "rail_narrow": ("eftrack_ebufn_2", "rails", "rail_inner_edge", -1),
    "nwell_low": ("eftrack_buf_2", "well_edges", "nwell_bottom", -1),
    "nwell_high": ("eftrack_buf_2", "well_edges", "nwell_bottom", 1),
    "pin_up": ("eftrack_inv_1", "pins", "pin_y", 1),
    "pin_down": ("eftrack_inv_1", "pins", "pin_y", -1),
    # further cases for the deck's own tests
    "rail_short": ("eftrack_ebufn_2", "rails", "rail_end", -1),
    "rail_off_centre": ("eftrack_ebufn_2", "rails", "rail_shift", 1),
    "psd_low": ("eftrack_mux2_1", "well_edges", "psd_bottom", -1),
    "psd_high": ("eftrack_mux2_1", "well_edges", "psd_bottom", 1),
    "psd_top_low": ("eftrack_mux2_1", "well_edges", "psd_top", -1),
    "pin_column_right": ("eftrack_inv_1", "pins", "pin_x", 1),
    "pin_column_left": ("eftrack_inv_1", "pins", "pin_x", -1),
    "pin_off_grid": ("eftrack_tiehi", "pins", "pin_nudge", 1),
    "pin_without_bar": ("eftrack_inv_1", "pins", "pin_square", 0),
    "boundary_missing": ("eftrack_fill_1", "boundary", "boundary_missing", 0),
    "boundary_shifted": ("eftrack_fill_1", "boundary", "boundary_shift", 1),
    # Metal1 past a rail's outer edge over one site, and the same strip ending at the edge
    "rail_strip_top": ("eftrack_mux2_1", "past_rails", "rail_strip_top", 1),
    "rail_strip_bottom": ("eftrack_buf_2", "past_rails", "rail_strip_bottom", 1),
    "rail_strip_at_edge": ("eftrack_mux2_1", None, "rail_strip_top", 0),
    # the least holes and islands that the kit's width, space and area rules allow
    "nwell_hole": ("eftrack_buf_2", "inner_edges", "nwell_hole", 0),
    "psd_hole": ("eftrack_mux2_1", "inner_edges", "psd_hole", 0),
    "psd_island": ("eftrack_ebufn_2", "inner_edges", "psd_island", 0),
    "tap_as_drawn": ("eftrack_tap_1", None, "unchanged", 0),
    "tap_nwell_hole": ("eftrack_tap_1", "inner_edges", "nwell_hole_above", 0),
    "tap_second_psd_hole": ("eftrack_tap_1", "inner_edges", "psd_hole_above", 0),
    # labels and their pin shapes
    "label_without_pin": ("eftrack_ebufn_2", "labels", "pin_removed", 0),
    "label_on_other_net": ("eftrack_mux2_1", "labels", "label_moved", 0),
}
# the cases that are sign-off faults: one step past each of the five checks, on each side, and one case of
# each kind that the later checks catch
FAULTS = ("height_tall", "height_short", "width_over", "width_under", "rail_wide", "rail_narrow", "nwell_low",
          "nwell_high", "pin_up", "pin_down", "rail_strip_top", "nwell_hole", "label_without_pin")

# the pin that each pin case moves, by its label
PIN = {"pin_y": "A", "pin_x": "Y", "pin_nudge": "L_HI", "pin_square": "A", "pin_removed": "A",
       "label_moved": "A0"}
# label_moved puts its label where this one is
OTHER_LABEL = "S"
BIG = 10 ** 7


class Drawing:
    """One cell of a GDS file, edited one merged layer at a time."""

    def __init__(self, path, cell_name):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.cell(cell_name)
        if self.cell is None:
            raise SystemExit(f"{path} has no cell '{cell_name}'")
        self.layers = kit_rules.load_layers()
        self.dbu = self.layout.dbu

    def index(self, name, purpose="drawing"):
        return self.layout.layer(*self.layers(name, purpose))

    def region(self, name, purpose="drawing"):
        return db.Region(self.cell.shapes(self.index(name, purpose))).merged()

    def replace(self, region, name, purpose="drawing"):
        shapes = self.cell.shapes(self.index(name, purpose))
        shapes.clear()
        shapes.insert(region.merged())

    def units(self, value):
        return round(value / self.dbu)

    def boundary(self):
        boxes = [shape.bbox() for shape in self.cell.shapes(self.index("prBoundary", "boundary")).each()]
        if len(boxes) != 1:
            raise SystemExit(f"{self.cell.name}: expected one prBoundary box")
        return boxes[0]

    def set_boundary(self, box):
        shapes = self.cell.shapes(self.index("prBoundary", "boundary"))
        shapes.clear()
        if box is not None:
            shapes.insert(box)

    def labels(self, text):
        layer = self.index("Metal1", "text")
        found = [shape for shape in self.cell.shapes(layer).each() if shape.is_text() and shape.text.string == text]
        if not found:
            raise SystemExit(f"{self.cell.name} has no label '{text}'")
        return found

    def add(self, box, layers):
        for name, purpose in layers:
            self.replace(self.region(name, purpose) + db.Region(box), name, purpose)

    def cut(self, box, name):
        self.replace(self.region(name) - db.Region(box), name)

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def shift_edge(region, y, step, body, width):
    """Move the full-width horizontal edge at y by step. body is +1 where the shape lies above the edge,
    -1 where it lies below. Shrinking keeps the columns where other metal carries on past the edge."""
    low, high = sorted((y, y + step))
    strip = db.Region(db.Box(0, low, width, high))
    if step * body < 0:
        return region + strip
    beyond = region & db.Region(db.Box(0, y - 1, width, y) if body > 0 else db.Box(0, y, width, y + 1))
    keep = db.Region()
    for piece in beyond.merged().each():
        keep.insert(db.Box(piece.bbox().left, low, piece.bbox().right, high))
    return region - (strip - keep)


def least_opening(drawing, grid, width, area):
    """The side of the least square that a width or space rule and an area rule allow, on the grid."""
    side = max(drawing.units(width), math.ceil(math.sqrt(area) / drawing.dbu - 1e-6))
    return -(-side // grid) * grid


def centred_square(x, y, side, grid):
    left = (x - side // 2) // grid * grid
    bottom = (y - side // 2) // grid * grid
    return db.Box(left, bottom, left + side, bottom + side)


def remove_pin(drawing, label):
    """Take the Metal1 pin shape under a label away, and keep the label and the drawing."""
    point = drawing.labels(label)[0].text.position()
    pins = drawing.region("Metal1", "pin")
    hit = db.Region([polygon for polygon in pins.each() if polygon.inside(point)])
    if hit.is_empty():
        raise SystemExit(f"{drawing.cell.name}: label '{label}' is on no pin shape")
    drawing.replace(pins - hit, "Metal1", "pin")


def move_polygon(drawing, label, dx, dy, layers):
    """Move the polygons under a pin's label on each of the layers."""
    found = drawing.labels(label)
    point = found[0].text.position()
    for name, purpose in layers:
        region = drawing.region(name, purpose)
        hit = db.Region([polygon for polygon in region.each() if polygon.inside(point)])
        if hit.is_empty():
            raise SystemExit(f"{drawing.cell.name}: label '{label}' is on no {name}.{purpose} shape")
        drawing.replace((region - hit) + hit.moved(dx, dy), name, purpose)
    for text in found:
        text.text = text.text.moved(db.Vector(dx, dy))
    return hit


def apply(case, source, out, template=None, rules=None, rename=None):
    cell_name, _, feature, steps = CASES[case]
    template = template or row_template.load()
    rules = rules or kit_rules.load()
    drawing = Drawing(source, cell_name)
    step = drawing.units(rules.grid) * steps
    box = drawing.boundary()
    width, height = box.width(), box.height()
    half_rail = drawing.units(template.rail_width) // 2
    metal = [("Metal1", "drawing"), ("Metal1", "pin")]

    if feature == "height":
        drawing.set_boundary(db.Box(0, 0, width, height + step))
        for name, purpose in metal:
            region = drawing.region(name, purpose)
            region = shift_edge(region, height + half_rail, step, -1, width)
            region = shift_edge(region, height - half_rail, step, 1, width)
            drawing.replace(region, name, purpose)
        for text in drawing.labels("VDD"):
            text.text = text.text.moved(db.Vector(0, step))
    elif feature == "width":
        drawing.set_boundary(db.Box(0, 0, width + step, height))
        for name, purpose in metal + [("NWell", "drawing"), ("pSD", "drawing")]:
            region = drawing.region(name, purpose)
            if step > 0:
                side = region & db.Region(db.Box(width - 1, -BIG, width, BIG))
                for piece in side.merged().each():
                    region.insert(db.Box(width, piece.bbox().bottom, width + step, piece.bbox().top))
            else:
                region -= db.Region(db.Box(width + step, -BIG, width, BIG))
            drawing.replace(region, name, purpose)
    elif feature == "rail_inner_edge":
        for name, purpose in metal:
            drawing.replace(shift_edge(drawing.region(name, purpose), half_rail, step, -1, width), name, purpose)
    elif feature == "rail_shift":
        for name, purpose in metal:
            region = shift_edge(drawing.region(name, purpose), half_rail, step, -1, width)
            drawing.replace(shift_edge(region, -half_rail, step, 1, width), name, purpose)
    elif feature == "rail_end":
        for name, purpose in metal:
            region = drawing.region(name, purpose) - db.Region(db.Box(width + step, -half_rail, width, half_rail))
            drawing.replace(region, name, purpose)
    elif feature in ("nwell_bottom", "psd_bottom", "psd_top"):
        layer = "NWell" if feature.startswith("nwell") else "pSD"
        y = drawing.units(getattr(template, feature))
        body = 1 if feature.endswith("bottom") else -1
        drawing.replace(shift_edge(drawing.region(layer), y, step, body, width), layer)
    elif feature == "pin_y":
        move_polygon(drawing, PIN[feature], 0, step, metal)
    elif feature == "pin_x":
        move_polygon(drawing, PIN[feature], step, 0, metal)
    elif feature == "pin_nudge":
        # one database unit, so the pin's vertices leave the 5 nm grid
        move_polygon(drawing, PIN[feature], 0, steps, metal)
    elif feature == "pin_square":
        label = drawing.labels(PIN[feature])[0].text.position()
        across = drawing.units(template.pin_width)
        square = db.Region(db.Box(label.x - across // 2, label.y - across // 2,
                                  label.x + across // 2, label.y + across // 2))
        for name, purpose in metal:
            region = drawing.region(name, purpose)
            hit = db.Region([polygon for polygon in region.each() if polygon.inside(label)])
            drawing.replace((region - hit) + square, name, purpose)
    elif feature == "boundary_missing":
        drawing.set_boundary(None)
    elif feature == "boundary_shift":
        drawing.set_boundary(box.moved(step, 0))
    elif feature in ("rail_strip_top", "rail_strip_bottom"):
        # a strip one grid step high over the first site, ending step past the outer edge
        grid = drawing.units(rules.grid)
        site = drawing.units(template.site_width)
        if feature == "rail_strip_top":
            edge = height + half_rail
            strip = db.Box(0, edge + step - grid, site, edge + step)
        else:
            edge = -half_rail
            strip = db.Box(0, edge - step, site, edge - step + grid)
        drawing.add(strip, metal)
    elif feature in ("nwell_hole", "nwell_hole_above", "psd_hole", "psd_hole_above", "psd_island"):
        grid = drawing.units(rules.grid)
        if feature.startswith("nwell"):
            layer, side = "NWell", least_opening(drawing, grid, rules.NW_b, 0.0)
            y = drawing.units((template.nwell_bottom + template.nwell_top) / 2)
        elif feature == "psd_island":
            layer, side = "pSD", least_opening(drawing, grid, rules.pSD_a, rules.pSD_k)
            y = drawing.units(template.psd_bottom - rules.pSD_b) - side // 2
        else:
            layer, side = "pSD", least_opening(drawing, grid, rules.pSD_b, rules.pSD_l)
            y = drawing.units((template.psd_bottom + template.psd_top) / 2)
        if feature.endswith("above"):
            # The tap has no room for a further hole that keeps the width rules, so this one sits midway
            # between the tap's own pSD hole and the band's top edge, clear of the ntap.
            hole = drawing.region("pSD").holes().bbox()
            top = drawing.units(template.nwell_top if layer == "NWell" else template.psd_top)
            y = (hole.top + top) // 2
        square = centred_square(width // 2, y, side, grid)
        if feature == "psd_island":
            drawing.add(square, [(layer, "drawing")])
        else:
            drawing.cut(square, layer)
    elif feature == "unchanged":
        pass
    elif feature == "pin_removed":
        remove_pin(drawing, PIN[feature])
    elif feature == "label_moved":
        target = drawing.labels(OTHER_LABEL)[0].text.position()
        for text in drawing.labels(PIN[feature]):
            text.text = text.text.moved(target - text.text.position())
    else:
        raise SystemExit(f"unknown feature '{feature}'")
    if rename:
        drawing.cell.name = rename
    drawing.write(out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tests/past_limit.py")
    parser.add_argument("case", choices=sorted(CASES))
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="folder of the built cells")
    parser.add_argument("--out", help="file to write (default: over the cell's own GDS)")
    options = parser.parse_args(argv)
    cell_name = CASES[options.case][0]
    source = Path(options.gds) / f"{cell_name}.gds"
    if not source.is_file():
        parser.error(f"{source} is missing; build the cells first")
    out = apply(options.case, source, options.out or source)
    print(f"{options.case}: {cell_name} written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
