"""Device primitives drawn from the kit's rule values. Every shape of a cell comes from here."""

import math
from dataclasses import dataclass, field

DEVICE_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


class PrimitiveError(Exception):
    pass


@dataclass
class Shape:
    layer: str
    box: tuple
    net: str | None = None


@dataclass
class Part:
    shapes: list = field(default_factory=list)
    terminals: dict = field(default_factory=dict)

    def add(self, layer, box, net=None):
        self.shapes.append(Shape(layer, tuple(round(value, 6) for value in box), net))

    def extend(self, other):
        self.shapes.extend(other.shapes)
        return other


def _check_grid(rules, **values):
    for name, value in values.items():
        if not rules.on_grid(value):
            raise PrimitiveError(f"{name} = {value} um is off the {rules.grid} um grid")


def box(rules, x0, y0, x1, y1):
    """A rectangle with every edge on the grid."""
    _check_grid(rules, x0=x0, y0=y0, x1=x1, y1=y1)
    if x1 <= x0 or y1 <= y0:
        raise PrimitiveError(f"empty rectangle ({x0}, {y0}) to ({x1}, {y1})")
    return (x0, y0, x1, y1)


def distance(first, second):
    """Euclidean distance between two boxes, 0 where they touch or overlap."""
    dx = max(0.0, second[0] - first[2], first[0] - second[2])
    dy = max(0.0, second[1] - first[3], first[1] - second[3])
    return (dx * dx + dy * dy) ** 0.5


def square(rules, x, y, half):
    return box(rules, round(x - half, 6), round(y - half, 6), round(x + half, 6), round(y + half, 6))


def column_pitch(rules, length):
    """Centre of a source or drain contact to the centre of the next gate."""
    return round(rules.Cnt_a / 2 + rules.Cnt_f + length / 2, 6)


def bare_pitch(rules, length):
    """Centre of an uncontacted diffusion between two gates to the centre of either gate."""
    return round(rules.Gat_b / 2 + length / 2, 6)


def stepped_pitch(rules, length):
    """Centre of a diffusion shared by two devices of unequal width to the centre of either gate.

    The wider device's Activ steps down between the two gates, and that step must stay Act.c past the wider
    gate and Gat.d before the narrower one.
    """
    steps = math.ceil(round(max(rules.Gat_b, rules.Act_c + rules.Gat_d) / 2 / rules.grid, 6))
    return round(steps * rules.grid + length / 2, 6)


def break_pitch(rules):
    """Centre to centre of two contacts on diffusions of different nets, side by side."""
    return round(rules.Cnt_a + 2 * rules.Cnt_c + rules.Act_b, 6)


def min_contacted_width(rules):
    return max(rules.Act_a, round(rules.Cnt_a + 2 * rules.Cnt_c, 6))


def contact_stack(rules, outer, inward, count):
    """Centres of `count` contacts stacked inward (+1 up, -1 down) from the diffusion edge at `outer`."""
    first = outer + inward * (rules.Cnt_c + rules.Cnt_a / 2)
    step = rules.Cnt_a + rules.Cnt_b
    return [round(first + inward * index * step, 6) for index in range(count)]


def row_edge(rules, contact_y, inward):
    """The outer Activ edge of a row whose first contact is centred at contact_y."""
    return round(contact_y - inward * (rules.Cnt_c + rules.Cnt_a / 2), 6)


def max_contacts(rules, width):
    room = width - 2 * rules.Cnt_c
    if room < rules.Cnt_a - 1e-9:
        return 0
    return int((room - rules.Cnt_a) / (rules.Cnt_a + rules.Cnt_b) + 1e-6) + 1


def mos(rules, kind, width, length, x, outer_y, inward, fingers=1, contacts=1, nets=None, positions=None):
    """A MOS row segment: Activ, gate fingers with end caps, and contacts stacked from the row's outer edge.

    x is the centre of the first source or drain column, outer_y the Activ edge on the rail side and
    inward (+1 or -1) the direction from that edge into the diffusion. contacts is a count for every
    source and drain column, or a list with one count per column. A column with no contacts must be
    shared with the neighbouring device, and it then sits Gat.b from its gates. positions, where given,
    are the column centres, each at least the least pitch from the one before.
    """
    if kind not in DEVICE_MODELS:
        raise PrimitiveError(f"unknown device kind '{kind}'")
    if inward not in (1, -1):
        raise PrimitiveError("inward must be +1 or -1")
    _check_grid(rules, width=width, length=length, x=x, outer_y=outer_y)
    if fingers < 1:
        raise PrimitiveError("a device needs at least one finger")
    if length < rules.Gat_a - 1e-9:
        raise PrimitiveError(f"gate length {length} um is under Gat.a ({rules.Gat_a} um)")
    least = min_contacted_width(rules)
    if width < least - 1e-9:
        raise PrimitiveError(f"width {width} um is under {least} um (Act.a, and Cnt.a with Cnt.c on both sides)")
    counts = list(contacts) if isinstance(contacts, (list, tuple)) else [contacts] * (fingers + 1)
    if len(counts) != fingers + 1:
        raise PrimitiveError(f"{fingers} finger(s) need {fingers + 1} contact counts")
    most = max_contacts(rules, width)
    for count in counts:
        if count > most or count < 0:
            raise PrimitiveError(f"{count} contacts do not fit a {width} um wide diffusion")
    columns = 2 * fingers + 1
    nets = list(nets) if nets is not None else [None] * columns
    if len(nets) != columns:
        raise PrimitiveError(f"{fingers} finger(s) need {columns} nets (source, gate, drain ...)")

    centres = [x]
    for index in range(1, columns):
        diffusion = counts[index // 2] if index % 2 == 0 else counts[(index - 1) // 2]
        step = column_pitch(rules, length) if diffusion else bare_pitch(rules, length)
        centres.append(round(centres[-1] + step, 6))
    if positions is not None:
        positions = [round(value, 6) for value in positions]
        if len(positions) != columns or positions[0] != round(x, 6):
            raise PrimitiveError(f"positions must give all {columns} column centres, starting at x")
        for index in range(1, columns):
            least = centres[index] - centres[index - 1]
            if positions[index] - positions[index - 1] < least - 1e-9:
                raise PrimitiveError(f"column {index} at x = {positions[index]} is closer than {least} um "
                                     "to the one before")
        _check_grid(rules, **{f"x{index}": value for index, value in enumerate(positions)})
        centres = positions
    low, high = sorted((outer_y, round(outer_y + inward * width, 6)))
    reach = rules.Cnt_a / 2 + rules.Cnt_c
    part = Part()
    part.add("Activ", box(rules, round(centres[0] - reach, 6), low, round(centres[-1] + reach, 6), high))

    half = rules.Cnt_a / 2
    part.terminals = {"columns": [], "gates": [], "activ": (low, high), "kind": kind,
                      "model": DEVICE_MODELS[kind], "width": width, "length": length}
    for index, centre in enumerate(centres):
        if index % 2 == 0:
            boxes = []
            for y in contact_stack(rules, outer_y, inward, counts[index // 2]):
                contact = square(rules, centre, y, half)
                part.add("Cont", contact, nets[index])
                boxes.append(contact)
            part.terminals["columns"].append({"x": centre, "net": nets[index], "contacts": boxes})
        else:
            x0 = round(centre - length / 2, 6)
            x1 = round(centre + length / 2, 6)
            y0 = round(low - rules.Gat_c, 6)
            y1 = round(high + rules.Gat_c, 6)
            part.add("GatPoly", box(rules, x0, y0, x1, y1), nets[index])
            part.terminals["gates"].append({"x": centre, "net": nets[index], "poly": (x0, x1),
                                            "ends": (y0, y1)})
    return part


def contact(rules, x, y, on, endcap="x", net=None):
    """A contact with its Activ or GatPoly enclosure and a Metal1 pad with end caps along `endcap`."""
    if on not in ("activ", "poly"):
        raise PrimitiveError(f"a contact sits on activ or poly, not '{on}'")
    _check_grid(rules, x=x, y=y)
    half = rules.Cnt_a / 2
    part = Part()
    part.add("Cont", square(rules, x, y, half), net)
    enclosure = rules.Cnt_c if on == "activ" else rules.Cnt_d
    under = "Activ" if on == "activ" else "GatPoly"
    below = square(rules, x, y, round(half + enclosure, 6))
    part.add(under, below, net)
    part.add("Metal1", metal_pad(rules, x, y, half, rules.M1_c, rules.M1_c1, endcap), net)
    part.terminals = {"x": x, "y": y, "net": net, "enclosure": below}
    return part


def metal_pad(rules, x, y, half, side, cap, endcap):
    along = round(half + cap, 6)
    across = round(half + side, 6)
    if endcap == "x":
        return box(rules, round(x - along, 6), round(y - across, 6), round(x + along, 6), round(y + across, 6))
    if endcap == "y":
        return box(rules, round(x - across, 6), round(y - along, 6), round(x + across, 6), round(y + along, 6))
    raise PrimitiveError(f"endcap runs along x or y, not '{endcap}'")


def via1(rules, x, y, metal1_endcap="x", metal2_endcap="y", net=None):
    """Via1 with its Metal1 and Metal2 enclosures."""
    _check_grid(rules, x=x, y=y)
    half = rules.V1_a / 2
    part = Part()
    part.add("Via1", square(rules, x, y, half), net)
    part.add("Metal1", metal_pad(rules, x, y, half, rules.V1_c, rules.V1_c1, metal1_endcap), net)
    part.add("Metal2", metal_pad(rules, x, y, half, rules.M2_c, rules.M2_c1, metal2_endcap), net)
    part.terminals = {"x": x, "y": y, "net": net}
    return part


def contact_pad(rules, cut, endcap):
    """Metal1 over one contact, with end caps along `endcap`."""
    x, y = (cut[0] + cut[2]) / 2, (cut[1] + cut[3]) / 2
    return metal_pad(rules, round(x, 6), round(y, 6), rules.Cnt_a / 2, rules.M1_c, rules.M1_c1, endcap)


def strap(rules, cuts, to_y, net=None):
    """Metal1 over a column of contacts, run on to to_y, with an end cap beyond the contact farthest from it."""
    part = Part()
    x0, x1 = min(cut[0] for cut in cuts), max(cut[2] for cut in cuts)
    low, high = min(cut[1] for cut in cuts), max(cut[3] for cut in cuts)
    if to_y <= low:
        y0, y1 = to_y, round(high + rules.M1_c1, 6)
    elif to_y >= high:
        y0, y1 = round(low - rules.M1_c1, 6), to_y
    else:
        raise PrimitiveError(f"a strap runs past its contacts, not to y = {to_y} between them")
    part.add("Metal1", box(rules, round(x0 - rules.M1_c, 6), y0, round(x1 + rules.M1_c, 6), y1), net)
    return part


def cover(rules, cuts, net=None):
    """Metal1 over a column of contacts. The first and last contact get end caps along x, because an end
    cap along y would bring the pad within M1.b of the rail."""
    cuts = sorted(cuts, key=lambda cut: cut[1])
    x0, x1 = min(cut[0] for cut in cuts), max(cut[2] for cut in cuts)
    part = Part()
    part.add("Metal1", box(rules, round(x0 - rules.M1_c, 6), cuts[0][1], round(x1 + rules.M1_c, 6), cuts[-1][3]),
             net)
    for cut in (cuts[0], cuts[-1]):
        part.add("Metal1", contact_pad(rules, cut, "x"), net)
    return part


def landing_width(rules):
    """Metal1 width that a Via1 landing needs across a wire."""
    return round(rules.V1_a + 2 * rules.V1_c, 6)


def landing_length(rules):
    """Metal1 length that a Via1 landing needs along a wire, with both end caps."""
    return round(rules.V1_a + 2 * rules.V1_c1, 6)


def tap(rules, kind, x, ys, implant_margin=0.0, net=None):
    """A well or substrate tie: contacts centred at x and at each of ys, on one Activ strip.

    A ptap gets pSD over its Activ, grown by implant_margin and never less than Cnt.g2 over each contact.
    An ntap gets none and must lie in NWell. Its terminal psd_hole is the box that pSD must leave open.
    """
    if kind not in ("ntap", "ptap"):
        raise PrimitiveError(f"unknown tie kind '{kind}'")
    if not ys:
        raise PrimitiveError("a tie needs at least one contact")
    ys = sorted(ys)
    _check_grid(rules, x=x, **{f"y{index}": y for index, y in enumerate(ys)})
    for low, high in zip(ys, ys[1:]):
        if high - low < rules.Cnt_a + rules.Cnt_b - 1e-9:
            raise PrimitiveError(f"tie contacts at y = {low} and {high} are closer than Cnt.b")
    half = rules.Cnt_a / 2
    reach = round(half + rules.Cnt_c, 6)
    low, high = round(ys[0] - reach, 6), round(ys[-1] + reach, 6)
    part = Part()
    part.add("Activ", box(rules, round(x - reach, 6), low, round(x + reach, 6), high), net)
    boxes = []
    for y in ys:
        cut = square(rules, x, y, half)
        part.add("Cont", cut, net)
        boxes.append(cut)
    if kind == "ptap":
        _check_grid(rules, implant_margin=implant_margin)
        grow = max(implant_margin, round(rules.Cnt_g2 - rules.Cnt_c, 6))
        x0, y0 = round(x - reach - grow, 6), round(low - grow, 6)
        x1, y1 = round(x + reach + grow, 6), round(high + grow, 6)
        if x1 - x0 < rules.pSD_a - 1e-9 or (x1 - x0) * (y1 - y0) < rules.pSD_k - 1e-9:
            raise PrimitiveError(f"the ptap's pSD ({x1 - x0:.3f} x {y1 - y0:.3f} um) is under pSD.a or pSD.k")
        part.add("pSD", box(rules, x0, y0, x1, y1), net)
    activ = (round(x - reach, 6), low, round(x + reach, 6), high)
    part.terminals = {"x": x, "contacts": boxes, "activ": activ, "kind": kind}
    if kind == "ntap":
        clear = max(rules.pSD_d1, round(rules.Cnt_g1 - rules.Cnt_c, 6))
        part.terminals["psd_hole"] = box(rules, round(activ[0] - clear, 6), round(activ[1] - clear, 6),
                                         round(activ[2] + clear, 6), round(activ[3] + clear, 6))
    return part
