"""Cell assembly: a placement on the row template, drawn from primitives and written as GDS."""

import datetime
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import yaml

from eftrack import ROOT
from eftrack import netlist
from eftrack import rules as kit_rules
from eftrack import template as row_template
from eftrack.layout import primitives as prim

CELLS = ROOT / "cells"
RAILS = {"n": "VSS", "p": "VDD"}
BAND_LAYERS = ("NWell", "pSD")

# fixed GDS timestamp, so two builds of one source give the same bytes
EPOCH = datetime.datetime(2000, 1, 1)


class CellError(Exception):
    pass


@dataclass
class Drawn:
    name: str
    width: float
    height: float
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    ports: list = field(default_factory=list)


@dataclass
class Context:
    rules: object
    layers: object
    template: object

    @classmethod
    def load(cls, template_path=row_template.DEFAULT, folder=CELLS):
        context = cls(kit_rules.load(), kit_rules.load_layers(), row_template.load(template_path))
        tap = read_placement(context.template.tap_cell, folder)
        found = row_template.problems(context.template, context.rules, tap["sites"] * context.template.site_width)
        if found:
            raise CellError(f"{context.template.path}: " + "; ".join(found))
        return context


def read_placement(name, folder=CELLS):
    path = Path(folder) / f"{name}.yaml"
    if not path.is_file():
        raise CellError(f"placement is missing: {path}")
    try:
        placement = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise CellError(f"cannot parse {path}: {error}") from None
    if not isinstance(placement, dict) or placement.get("kind") not in ("logic", "tap", "fill"):
        raise CellError(f"{path}: kind must be logic, tap or fill")
    if not isinstance(placement.get("sites"), int) or placement["sites"] < 1:
        raise CellError(f"{path}: sites must be a whole number of sites")
    needed = {"logic": ("origin", "columns"), "tap": ("ties",), "fill": ()}[placement["kind"]]
    missing = [key for key in needed if key not in placement]
    if missing:
        raise CellError(f"{path}: missing {', '.join(missing)}")
    return placement


class Builder:
    def __init__(self, name, placement, context, schematic):
        self.name = name
        self.placement = placement
        self.rules = context.rules
        self.template = context.template
        self.schematic = schematic
        self.width = round(placement["sites"] * self.template.site_width, 6)
        self.height = self.template.height
        self.part = prim.Part()
        self.labels = []

        template = self.template
        self.inward = {"n": 1, "p": -1}
        self.outer = {
            "n": prim.row_edge(self.rules, template.track_y(template.n_contact_track), 1),
            "p": prim.row_edge(self.rules, template.track_y(template.p_contact_track), -1),
        }

    # rails, wells and implants
    def frame(self, bands):
        half = self.template.rail_width / 2
        self.part.add("Metal1", (0, -half, self.width, half), "VSS")
        self.part.add("Metal1", (0, self.height - half, self.width, self.height + half), "VDD")
        self.rails = self.part.shapes[-2:]
        self.labels.append(("VSS", self.width / 2, 0.0))
        self.labels.append(("VDD", self.width / 2, self.height))
        edges = {"NWell": ("nwell_bottom", "nwell_top"), "pSD": ("psd_bottom", "psd_top")}
        for layer in bands:
            bottom, top = (getattr(self.template, key) for key in edges[layer])
            self.part.add(layer, (0, bottom, self.width, top))

    def rail_strap(self, row, contacts, net):
        """Metal1 from a column's contacts to the centre line of its rail."""
        rail_y = 0.0 if row == "n" else self.height
        self.part.extend(prim.strap(self.rules, contacts, rail_y, net))

    def logic(self):
        rules, placement = self.rules, self.placement
        self.frame(BAND_LAYERS)
        columns = placement.get("columns") or []
        if len(columns) < 3 or len(columns) % 2 == 0:
            raise CellError(f"{self.name}: columns must run diffusion, gate, diffusion ...")
        for index, column in enumerate(columns):
            is_gate = "gate" in column
            if is_gate != (index % 2 == 1):
                raise CellError(f"{self.name}: column {index} breaks the diffusion, gate order")
        counts = placement.get("contacts", {"n": 1, "p": 1})

        x = placement["origin"]
        positions = [x]
        for index in range(1, len(columns)):
            gate = columns[index] if index % 2 else columns[index - 1]
            x = round(x + prim.column_pitch(rules, gate.get("length", rules.Gat_a)), 6)
            positions.append(x)

        self.diffusion = []
        self.gates = []
        for index in range(1, len(columns), 2):
            gate = columns[index]
            length = gate.get("length", rules.Gat_a)
            ends = []
            for row, kind in (("n", "nmos"), ("p", "pmos")):
                width = gate.get(f"{row}_width")
                if width is None:
                    continue
                nets = [columns[index - 1].get(row), gate["gate"], columns[index + 1].get(row)]
                if None in nets:
                    raise CellError(f"{self.name}: column {index} has a {row} device without both diffusions")
                device = prim.mos(rules, kind, width, length, positions[index - 1], self.outer[row],
                                  self.inward[row], contacts=counts[row], nets=nets)
                self.part.extend(device)
                for column in device.terminals["columns"]:
                    self.diffusion.append((row, column))
                ends.append(device.terminals["gates"][0]["ends"])
            if len(ends) == 2:
                x0, x1 = (round(positions[index] - length / 2, 6), round(positions[index] + length / 2, 6))
                self.part.add("GatPoly", prim.box(rules, x0, ends[0][1], x1, ends[1][0]), gate["gate"])
            self.gates.append({"x": positions[index], "net": gate["gate"], "length": length})

        seen = set()
        for row, column in self.diffusion:
            key = (row, column["x"])
            if key in seen:
                continue
            seen.add(key)
            if column["net"] == RAILS[row]:
                contacts = [cut for r, c in self.diffusion if (r, c["x"]) == key for cut in c["contacts"]]
                self.rail_strap(row, contacts, column["net"])

        for entry in placement.get("gate_contacts", []):
            self.gate_contact(entry["net"], entry["x"])
        for wire in placement.get("wires", []):
            if "vertical" in wire:
                self.vertical(wire["net"], wire["vertical"])
            elif "horizontal" in wire:
                self.horizontal(wire["net"], wire["horizontal"], wire.get("landings", []))
            else:
                raise CellError(f"{self.name}: a wire runs vertical or horizontal")

    def gate_contact(self, net, x):
        rules, template = self.rules, self.template
        y = template.track_y(template.gate_track)
        pad = self.part.extend(prim.contact(rules, x, y, "poly", endcap="x", net=net)).terminals["enclosure"]
        candidates = [gate for gate in self.gates if gate["net"] == net]
        if not candidates:
            raise CellError(f"{self.name}: gate contact for '{net}' has no gate of that net")
        target = min(candidates, key=lambda gate: abs(gate["x"] - x))
        low, high = sorted((x, target["x"]))
        for gate in self.gates:
            if gate is not target and low < gate["x"] < high:
                raise CellError(f"{self.name}: the poly from the '{net}' contact would cross the '{gate['net']}' gate")
        x0 = round(min(pad[0], target["x"] - target["length"] / 2), 6)
        x1 = round(max(pad[2], target["x"] + target["length"] / 2), 6)
        self.part.add("GatPoly", prim.box(rules, x0, pad[1], x1, pad[3]), net)

    def vertical(self, net, track):
        """A Metal1 bar centred on a Metal2 track over the net's diffusion columns."""
        rules = self.rules
        x = self.template.metal2_x(track)
        columns = [(row, column) for row, column in self.diffusion if column["net"] == net]
        if not columns:
            raise CellError(f"{self.name}: vertical wire '{net}' has no diffusion column")
        half = prim.landing_width(rules) / 2
        cuts = []
        for row, column in columns:
            # a column farther off than an end cap would widen the bar past its track
            if abs(column["x"] - x) > rules.M1_c1 + 1e-9:
                raise CellError(f"{self.name}: the '{net}' column at x = {column['x']} is off its bar at x = {x}")
            cuts.extend(column["contacts"])
        half = max([half] + [max(x - cut[0], cut[2] - x) for cut in cuts])
        bottom = min(cut[1] for cut in cuts)
        top = max(cut[3] for cut in cuts)
        self.part.add("Metal1", prim.box(rules, round(x - half, 6), bottom, round(x + half, 6), top), net)

        # The outermost contacts sit at corners of the bar, so they get pads with end caps along x.
        for row, column in columns:
            outer = min(column["contacts"], key=lambda cut: abs(cut[1] + cut[3] - 2 * self.outer[row]))
            pad = prim.contact_pad(rules, outer, "x")
            x0, x1 = round(min(pad[0], x - half), 6), round(max(pad[2], x + half), 6)
            self.part.add("Metal1", prim.box(rules, x0, pad[1], x1, pad[3]), net)
        self.labels.append((net, x, round((bottom + top) / 2, 3)))

    def horizontal(self, net, track, landings):
        """A Metal1 bar on a Metal1 track, long enough for a Via1 landing on each listed Metal2 track."""
        rules, template = self.rules, self.template
        y = template.track_y(track)
        half = prim.landing_width(rules) / 2
        spans = [(template.metal2_x(k) - prim.landing_length(rules) / 2,
                  template.metal2_x(k) + prim.landing_length(rules) / 2) for k in landings]
        for shape in self.part.shapes:
            if shape.layer == "Metal1" and shape.net == net and shape.box[1] <= y <= shape.box[3]:
                spans.append((shape.box[0], shape.box[2]))
        if not spans:
            raise CellError(f"{self.name}: horizontal wire '{net}' has nothing to reach")
        x0 = round(min(span[0] for span in spans), 6)
        x1 = round(max(span[1] for span in spans), 6)
        self.part.add("Metal1", prim.box(rules, x0, round(y - half, 6), x1, round(y + half, 6)), net)
        anchor = template.metal2_x(landings[0]) if landings else (x0 + x1) / 2
        self.labels.append((net, anchor, y))

    def tap(self):
        """Ties in the device bands. The pSD band runs through the cell with a hole around the ntap."""
        rules = self.rules
        self.frame(("NWell",))
        holes = []
        for tie in self.placement.get("ties", []):
            row = tie["row"]
            net = RAILS[row]
            part = prim.tap(rules, tie["kind"], round(self.width / 2, 6), tie["contacts"],
                            tie.get("implant_margin", 0.0), net=net)
            self.part.extend(part)
            self.rail_strap(row, part.terminals["contacts"], net)
            if "psd_hole" in part.terminals:
                holes.append(part.terminals["psd_hole"])
        bottom, top = self.template.psd_bottom, self.template.psd_top
        if len(holes) > 1:
            raise CellError(f"{self.name}: one ntap at most")
        if not holes:
            self.part.add("pSD", (0, bottom, self.width, top))
            return
        x0, y0, x1, y1 = holes[0]
        if y0 <= bottom or y1 >= top:
            raise CellError(f"{self.name}: the ntap's pSD hole must lie inside the pSD band")
        self.part.add("pSD", (0, bottom, x0, top))
        self.part.add("pSD", (x1, bottom, self.width, top))
        self.part.add("pSD", (x0, bottom, x1, y0))
        self.part.add("pSD", (x0, y1, x1, top))

    def check_sides(self):
        """Keep each layer far enough from the side edges that any two cells abut cleanly."""
        rules = self.rules
        margins = {"Activ": rules.Act_b / 2, "GatPoly": rules.Gat_b / 2, "Cont": rules.Cnt_b / 2,
                   "Metal1": rules.M1_b / 2, "Via1": rules.V1_b / 2, "Metal2": rules.M2_b / 2}
        for shape in self.part.shapes:
            margin = margins.get(shape.layer)
            if margin is None or any(shape is rail for rail in self.rails):
                continue
            x0, _, x1, _ = shape.box
            if x0 < margin - 1e-9 or x1 > self.width - margin + 1e-9:
                raise CellError(f"{self.name}: {shape.layer} at x = {x0} to {x1} is within {margin} um of a side")

    def check_wiring(self):
        covered = set()
        for shape in self.part.shapes:
            if shape.layer == "Metal1":
                covered.add(shape.net)
        for shape in self.part.shapes:
            if shape.layer == "Cont" and shape.net not in covered:
                raise CellError(f"{self.name}: net '{shape.net}' has contacts but no Metal1")

    def build(self):
        kind = self.placement["kind"]
        if kind == "logic":
            self.logic()
        elif kind == "tap":
            self.tap()
        else:
            self.frame(BAND_LAYERS)
        self.check_sides()
        self.check_wiring()
        labelled = {label[0] for label in self.labels}
        missing = [port for port in self.schematic.ports if port not in labelled]
        if missing:
            raise CellError(f"{self.name}: port(s) {', '.join(missing)} have no pin")
        return Drawn(self.name, self.width, self.height, self.part.shapes, self.labels, list(self.schematic.ports))


def build(name, context=None, folder=CELLS):
    context = context or Context.load()
    placement = read_placement(name, folder)
    schematic = netlist.read(Path(folder) / f"{name}.cdl")
    if schematic.name != name:
        raise CellError(f"{name}: the schematic describes '{schematic.name}'")
    return Builder(name, placement, context, schematic).build()


def to_gds(drawn, layers):
    """A gdstk library holding the drawn cell, merged per layer, with pins and labels on Metal1."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(drawn.name)
    by_layer = {}
    pins = []
    for shape in drawn.shapes:
        by_layer.setdefault(shape.layer, []).append(gdstk.rectangle(shape.box[:2], shape.box[2:]))
        if shape.layer == "Metal1" and shape.net in drawn.ports:
            pins.append(gdstk.rectangle(shape.box[:2], shape.box[2:]))
    for layer_name in sorted(by_layer):
        layer, datatype = layers(layer_name)
        for polygon in gdstk.boolean(by_layer[layer_name], [], "or", layer=layer, datatype=datatype):
            cell.add(polygon)
    layer, datatype = layers("Metal1", "pin")
    for polygon in gdstk.boolean(pins, [], "or", layer=layer, datatype=datatype):
        cell.add(polygon)
    layer, texttype = layers("Metal1", "text")
    for net, x, y in drawn.labels:
        cell.add(gdstk.Label(net, (x, y), layer=layer, texttype=texttype))
    layer, datatype = layers("prBoundary", "boundary")
    cell.add(gdstk.rectangle((0, 0), (drawn.width, drawn.height), layer=layer, datatype=datatype))
    return library


def write(name, out_folder, context=None, folder=CELLS):
    context = context or Context.load()
    drawn = build(name, context, folder)
    path = Path(out_folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    to_gds(drawn, context.layers).write_gds(str(path), timestamp=EPOCH)
    return path, drawn

