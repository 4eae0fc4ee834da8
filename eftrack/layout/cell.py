"""Cell assembly: a placement on the row template, drawn from primitives and written as GDS."""

import datetime
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import klayout.db as db
import yaml

from eftrack import ROOT
from eftrack import netlist
from eftrack import rules as kit_rules
from eftrack import template as row_template
from eftrack.layout import connectivity
from eftrack.layout import primitives as prim
from eftrack.layout import router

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


def is_number(value):
    # YAML reads yes and no as booleans, which Python would take as 1 and 0
    return isinstance(value, (int, float)) and not isinstance(value, bool)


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

    # logic cells
    @staticmethod
    def is_gate(entry):
        return any(key in entry for key in ("gate", "gate_n", "gate_p"))

    def gate_net(self, entry, row):
        return entry.get(f"gate_{row}", entry.get("gate"))

    def is_stepped(self, entries, index):
        """True where the diffusion at index lies between two devices of unequal width in either row."""
        if index < 1 or index > len(entries) - 2:
            return False
        for row in ("n", "p"):
            widths = {entries[index - 1].get(f"{row}_width"), entries[index + 1].get(f"{row}_width")}
            if None not in widths and len(widths) == 2:
                return True
        return False

    def place_columns(self, entries):
        """Column centres: contact to gate, bare diffusion to gate, or a break between two diffusions.
        A diffusion between devices of unequal width sits at least the stepped pitch from its gates."""
        rules = self.rules
        if len(entries) < 3 or self.is_gate(entries[0]) or self.is_gate(entries[-1]):
            raise CellError(f"{self.name}: columns must start and end with a diffusion")
        counts = self.placement.get("contacts", {"n": 1, "p": 1})
        self.contacts = []
        for index, entry in enumerate(entries):
            if not isinstance(entry, dict):
                raise CellError(f"{self.name}: column {index} is not a mapping")
            if self.is_gate(entry):
                if self.is_gate(entries[index - 1]) or self.is_gate(entries[index + 1]):
                    raise CellError(f"{self.name}: column {index} puts two gates side by side")
                self.contacts.append({})
                continue
            self.contacts.append({row: (entry.get(f"{row}_contacts", counts[row]) if entry.get(row) else 0)
                                  for row in ("n", "p")})

        positions = [self.placement["origin"]]
        for index in range(1, len(entries)):
            entry, before = entries[index], entries[index - 1]
            if self.is_gate(entry) or self.is_gate(before):
                gate, diffusion = (entry, index - 1) if self.is_gate(entry) else (before, index)
                length = gate.get("length", rules.Gat_a)
                contacted = any(self.contacts[diffusion].values())
                step = prim.column_pitch(rules, length) if contacted else prim.bare_pitch(rules, length)
                if self.is_stepped(entries, diffusion):
                    step = max(step, prim.stepped_pitch(rules, length))
            else:
                step = prim.break_pitch(rules)
            if "space" in entry:
                if not is_number(entry["space"]) or entry["space"] < 0:
                    raise CellError(f"{self.name}: column {index} has a space that is not a length of 0 or more")
                if "x" in entry:
                    raise CellError(f"{self.name}: column {index} gives both x and space")
                step = round(step + entry["space"], 6)
            x = round(positions[-1] + step, 6)
            if "x" in entry:
                if entry["x"] < x - 1e-9:
                    raise CellError(f"{self.name}: column {index} at x = {entry['x']} is closer than "
                                    f"{step} um to column {index - 1}")
                x = round(entry["x"], 6)
            positions.append(x)
        return positions

    def logic(self):
        rules = self.rules
        self.frame(BAND_LAYERS)
        entries = self.placement.get("columns") or []
        self.positions = positions = self.place_columns(entries)

        self.diffusion = []
        self.polys = []
        devices = {}
        for index, entry in enumerate(entries):
            if not self.is_gate(entry):
                continue
            length = entry.get("length", rules.Gat_a)
            left, right = entries[index - 1], entries[index + 1]
            ends = {}
            for row, kind in (("n", "nmos"), ("p", "pmos")):
                width = entry.get(f"{row}_width")
                if width is None:
                    continue
                nets = [left.get(row), self.gate_net(entry, row), right.get(row)]
                if None in nets:
                    raise CellError(f"{self.name}: column {index} has a {row} device without both diffusions "
                                    "or without a gate net")
                counts = [self.contacts[index - 1][row], self.contacts[index + 1][row]]
                device = prim.mos(rules, kind, width, length, positions[index - 1], self.outer[row],
                                  self.inward[row], contacts=counts, nets=nets,
                                  positions=positions[index - 1:index + 2])
                self.part.extend(device)
                devices[(index, row)] = device
                for column in device.terminals["columns"]:
                    if column["contacts"]:
                        self.diffusion.append((row, column))
                ends[row] = device.terminals["gates"][0]["ends"]
            if not ends:
                raise CellError(f"{self.name}: gate column {index} has no device")
            x0, x1 = round(positions[index] - length / 2, 6), round(positions[index] + length / 2, 6)
            shared = len(ends) == 2 and self.gate_net(entry, "n") == self.gate_net(entry, "p")
            if shared:
                net = self.gate_net(entry, "n")
                self.part.add("GatPoly", prim.box(rules, x0, ends["n"][1], x1, ends["p"][0]), net)
                self.polys.append({"column": index, "x": positions[index], "net": net, "x0": x0,
                                   "x1": x1, "y0": ends["n"][0], "y1": ends["p"][1], "rows": "np"})
            else:
                for row in ends:
                    self.polys.append({"column": index, "x": positions[index], "net": self.gate_net(entry, row),
                                       "x0": x0, "x1": x1, "y0": ends[row][0], "y1": ends[row][1], "rows": row})

        for index, entry in enumerate(entries):
            for row in ("n", "p"):
                if self.is_gate(entry) or not entry.get(row) or self.contacts[index][row]:
                    continue
                if (index - 1, row) not in devices or (index + 1, row) not in devices:
                    raise CellError(f"{self.name}: column {index} has no {row} contact, so it must lie between "
                                    f"two {row} devices")
        self.step_activ(devices, entries)

        # rails and contact pads; a vertical wire draws its own pads
        barred = {wire["net"] for wire in self.placement.get("wires", []) if "vertical" in wire}
        seen = set()
        for row, column in self.diffusion:
            key = (row, column["x"])
            if key in seen:
                continue
            seen.add(key)
            contacts = [cut for r, c in self.diffusion if (r, c["x"]) == key for cut in c["contacts"]]
            if column["net"] == RAILS[row]:
                self.rail_strap(row, contacts, column["net"])
            elif column["net"] not in barred:
                self.part.extend(prim.cover(rules, contacts, column["net"]))

        self.gate_pads = []
        bars = []
        for entry in self.placement.get("gate_contacts", []):
            bars += self.gate_contact(entry)
        self.check_poly(bars)

        for wire in self.placement.get("wires", []):
            if "vertical" not in wire:
                raise CellError(f"{self.name}: a wire names the Metal2 track of its vertical bar")
            self.vertical(wire["net"], wire["vertical"])

        if self.placement.get("route"):
            self.route(self.placement["route"])
        for net in self.placement.get("pins", []):
            self.grow_pin(net)

    def step_activ(self, devices, entries):
        """Where two devices of unequal width share a diffusion, start the wider one's Activ Gat.d past the
        narrower gate, because its end cap would otherwise face that Activ closer than Gat.d. The stepped
        pitch of place_columns leaves Act.c of that Activ past the wider gate."""
        rules = self.rules
        for index in range(2, len(entries) - 2):
            if self.is_gate(entries[index]):
                continue
            for row in ("n", "p"):
                left, right = devices.get((index - 1, row)), devices.get((index + 1, row))
                if left is None or right is None or left.terminals["width"] == right.terminals["width"]:
                    continue
                narrow, wide = sorted((left, right), key=lambda device: device.terminals["width"])
                poly = narrow.terminals["gates"][0]["poly"]
                activ = next(shape for shape in wide.shapes if shape.layer == "Activ")
                x0, y0, x1, y1 = activ.box
                if wide is right:
                    x0 = max(x0, round(poly[1] + rules.Gat_d, 6))
                else:
                    x1 = min(x1, round(poly[0] - rules.Gat_d, 6))
                activ.box = prim.box(rules, x0, y0, x1, y1)

    def gate_contact(self, entry):
        """A poly contact and the poly bars that join it to its gates; split gates grow to meet the bar."""
        rules, template = self.rules, self.template
        net = entry["net"]
        if "column" in entry:
            # a contact placed against a column: its x follows wherever the placement puts that column
            column = entry["column"]
            if "x" in entry or isinstance(column, bool) or not isinstance(column, int) or \
                    not 0 <= column < len(self.positions):
                raise CellError(f"{self.name}: gate contact '{net}' needs one column of the placement or an x")
            if not is_number(entry.get("dx", 0.0)):
                raise CellError(f"{self.name}: gate contact '{net}' has a dx that is not a length")
            x = round(self.positions[column] + entry.get("dx", 0.0), 6)
        elif "dx" in entry:
            raise CellError(f"{self.name}: gate contact '{net}' gives dx without a column")
        else:
            x = entry["x"]
        y = entry["y"] if "y" in entry else template.track_y(entry.get("track", template.gate_track))
        pad = self.part.extend(prim.contact(rules, x, y, "poly", endcap=entry.get("endcap", "x"), net=net))
        pad = pad.terminals["enclosure"]
        candidates = [poly for poly in self.polys if poly["net"] == net]
        if "gates" in entry:
            targets = [poly for poly in candidates if poly["column"] in entry["gates"]]
            if len(targets) < len(entry["gates"]):
                raise CellError(f"{self.name}: gate contact '{net}' names a column with no '{net}' gate")
        elif candidates:
            targets = [min(candidates, key=lambda poly: abs(poly["x"] - x))]
        else:
            targets = []
        if not targets:
            raise CellError(f"{self.name}: gate contact for '{net}' has no gate of that net")

        bars = []
        for poly in targets:
            x0, x1 = round(min(pad[0], poly["x0"]), 6), round(max(pad[2], poly["x1"]), 6)
            bar = prim.box(rules, x0, pad[1], x1, pad[3])
            self.part.add("GatPoly", bar, net)
            bars.append((net, bar, poly))
            if poly["y1"] < pad[1]:
                self.part.add("GatPoly", prim.box(rules, poly["x0"], poly["y1"], poly["x1"], pad[1]), net)
                poly["y1"] = pad[1]
            if poly["y0"] > pad[3]:
                self.part.add("GatPoly", prim.box(rules, poly["x0"], pad[3], poly["x1"], poly["y0"]), net)
                poly["y0"] = pad[3]
        self.gate_pads.append({"net": net, "x": x, "y": y})
        return bars

    def check_poly(self, bars):
        """No contact's poly crosses another net's gate, and merged poly keeps Gat.b."""
        region = db.Region()
        for shape in self.part.shapes:
            if shape.layer == "GatPoly":
                region.insert(db.Box(*(round(value * 1000) for value in shape.box)))
        for pair in region.merged().space_check(round(self.rules.Gat_b * 1000), False, db.Region.Euclidian).each():
            box = pair.bbox()
            raise CellError(f"{self.name}: poly closer than Gat.b ({self.rules.Gat_b} um) near "
                            f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f})")
        for net, bar, _ in bars:
            for poly in self.polys:
                if poly["net"] == net:
                    continue
                if bar[0] < poly["x1"] and poly["x0"] < bar[2] and bar[1] < poly["y1"] and poly["y0"] < bar[3]:
                    raise CellError(f"{self.name}: the poly from the '{net}' contact would cross the "
                                    f"'{poly['net']}' gate at x = {poly['x']}")

    def landing_clear(self, x, y):
        """A Via1 landing at (x, y) whose Metal2 pad, end caps along y, keeps M2.b from every Metal2 of the cell."""
        rules = self.rules
        half_x, half_y = rules.V1_a / 2 + rules.M2_c, rules.V1_a / 2 + rules.M2_c1
        pad = (x - half_x, y - half_y, x + half_x, y + half_y)
        return all(prim.distance(pad, shape.box) >= rules.M2_b - 1e-9
                   for shape in self.part.shapes if shape.layer == "Metal2")

    def metal1_clear(self, net, box):
        if box[0] < self.rules.M1_b / 2 - 1e-9 or box[2] > self.width - self.rules.M1_b / 2 + 1e-9:
            return False
        return all(prim.distance(box, shape.box) >= self.rules.M1_b - 1e-9
                   for shape in self.part.shapes if shape.layer == "Metal1" and shape.net != net)

    def notch_free(self, net, boxes):
        """The boxes leave no Metal1 notch or gap under M1.b in the net that it did not have before."""
        own = [shape.box for shape in self.part.shapes if shape.layer == "Metal1" and shape.net == net]

        def narrow(extra):
            region = db.Region()
            for box in own + extra:
                region.insert(db.Box(*(round(value * 1000) for value in box)))
            found = region.merged().space_check(round(self.rules.M1_b * 1000), False, db.Region.Euclidian)
            return {str(pair) for pair in found.each()}
        return not narrow(list(boxes)) - narrow([])

    def grow_pin(self, net, count=2):
        """Extend the net's Metal1 to the nearest on-grid landings that Metal2 leaves clear.

        From every track the net's Metal1 crosses, a bar along that track is tried, and a bar on a Metal2
        track across it and its neighbour. A bar that would leave a notch in the net's own Metal1 is not
        taken. The shortest clean bar is drawn; with none, the cell is refused.
        """
        rules, template = self.rules, self.template
        own_shapes = [shape.box for shape in self.part.shapes if shape.layer == "Metal1" and shape.net == net]
        if not own_shapes:
            raise CellError(f"{self.name}: pin '{net}' has no Metal1 to grow from")
        half_width = prim.landing_width(rules) / 2
        cap = prim.landing_length(rules) / 2
        columns = [template.metal2_x(k) for k in range(round(self.width / template.site_width))]
        options = []
        for track in range(template.n_contact_track, template.p_contact_track + 1):
            y = template.track_y(track)
            own = [box for box in own_shapes if box[1] <= y <= box[3]]
            if not own:
                continue
            reach = (min(box[0] for box in own), max(box[2] for box in own))
            for first in range(len(columns) - count + 1):
                chosen = columns[first:first + count]
                if not all(self.landing_clear(x, y) for x in chosen):
                    continue
                box = (round(min(reach[0], chosen[0] - cap), 6), round(y - half_width, 6),
                       round(max(reach[1], chosen[-1] + cap), 6), round(y + half_width, 6))
                if self.metal1_clear(net, box) and self.notch_free(net, [box]):
                    options.append((box[2] - box[0], [box], chosen[0], y))
            for x in columns:
                for other in (track - 1, track + 1):
                    if not template.n_contact_track <= other <= template.p_contact_track:
                        continue
                    ys = sorted((y, template.track_y(other)))
                    if not all(self.landing_clear(x, value) for value in ys):
                        continue
                    bar = (round(x - half_width, 6), round(ys[0] - cap, 6), round(x + half_width, 6),
                           round(ys[1] + cap, 6))
                    jog = (round(min(reach[0], x - half_width), 6), round(y - half_width, 6),
                           round(max(reach[1], x + half_width), 6), round(y + half_width, 6))
                    if self.metal1_clear(net, bar) and self.metal1_clear(net, jog) and \
                            self.notch_free(net, [jog, bar]):
                        length = (jog[2] - jog[0]) + (bar[3] - bar[1])
                        options.append((length, [jog, bar], x, y))
        if not options:
            raise CellError(f"{self.name}: pin '{net}' finds no {count} clear on-grid landings")
        length, boxes, x, y = min(options, key=lambda option: (option[0], option[2], option[3]))
        for box in boxes:
            self.part.add("Metal1", prim.box(rules, *box), net)
        self.labels.append((net, x, y))

    def route(self, nets):
        """Hand the listed nets to the channel router, with every Metal1 drawn so far as obstacles."""
        template = self.template
        points = []
        for row, column in self.diffusion:
            if column["net"] in nets:
                track = template.n_contact_track if row == "n" else template.p_contact_track
                points.append((column["net"], column["x"], track))
        for pad in self.gate_pads:
            if pad["net"] in nets:
                points.append((pad["net"], pad["x"], round(pad["y"] / template.metal1_pitch)))
        missing = [net for net in nets if not any(point[0] == net for point in points)]
        if missing:
            raise CellError(f"{self.name}: routed net(s) {', '.join(missing)} have no terminal")
        xs = sorted({round(point[1], 6) for point in points} | set(self.positions))
        terminals = sorted({router.Terminal(net, xs.index(round(x, 6)), track) for net, x, track in points},
                           key=lambda terminal: (terminal.net, terminal.column, terminal.track))
        tracks = self.placement.get("tracks",
                                    list(range(template.n_contact_track + 1, template.p_contact_track)))
        obstacles = [shape for shape in self.part.shapes if shape.layer == "Metal1"]
        channel = router.Channel(xs, terminals, tracks, template.metal1_pitch, (0.0, self.width), obstacles)
        # a placement may raise the router's count of dogleg choices
        counts = {}
        if "dogleg_tries" in self.placement:
            tries = self.placement["dogleg_tries"]
            if isinstance(tries, bool) or not isinstance(tries, int) or tries < 0:
                raise CellError(f"{self.name}: dogleg_tries must be a count of 0 or more, not {tries!r}")
            counts["max_dogleg_tries"] = tries
        try:
            routing = router.route(channel, self.rules, **counts)
        except (router.Unroutable, router.ChannelError) as error:
            raise CellError(f"{self.name}: {error}") from None
        self.part.shapes.extend(routing.shapes)
        self.routing = routing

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

    def check_connectivity(self):
        """Contacts, gates and labels of one net joined, and no two nets touching, by geometry alone."""
        terminals = []
        for shape in self.part.shapes:
            if shape.layer == "Cont" and shape.net:
                x0, y0, x1, y1 = shape.box
                terminals.append((shape.net, "Metal1", (round((x0 + x1) / 2, 6), round((y0 + y1) / 2, 6))))
        for poly in getattr(self, "polys", []):
            terminals.append((poly["net"], "GatPoly", (poly["x"], round((poly["y0"] + poly["y1"]) / 2, 6))))
        for net, x, y in self.labels:
            terminals.append((net, "Metal1", (x, y)))
        layers = ("Metal1", "Via1", "Metal2", "Cont", "GatPoly")
        found = connectivity.check([shape for shape in self.part.shapes if shape.layer in layers], terminals)
        if found:
            raise CellError(f"{self.name}: " + "; ".join(found))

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
        self.check_connectivity()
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

