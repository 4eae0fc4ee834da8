"""Small channels for the router tests, drawn like a cell's rows."""

import random

from eftrack.layout import connectivity
from eftrack.layout.primitives import Shape
from eftrack.layout.router import Channel, Terminal, Unroutable, route
from layout_check import area_check, spacing_check

SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Via1": 0.22}
WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Via1": 0.19}
AREA = {"Metal1": 0.09, "Metal2": 0.144}
PITCH = 0.42
COLUMN_PITCH = 0.255
ORIGIN = 0.4
TRACKS = [2, 3, 4, 5, 6]
N_TRACK, GATE_TRACK, P_TRACK = 1, 3, 7


def pad(net, x, track):
    """The Metal1 over a contact: along y on a diffusion row, along x on a gate contact."""
    y = track * PITCH
    if track in (N_TRACK, P_TRACK):
        return Shape("Metal1", (round(x - 0.08, 6), round(y - 0.13, 6), round(x + 0.08, 6), round(y + 0.13, 6)), net)
    return Shape("Metal1", (round(x - 0.13, 6), round(y - 0.08, 6), round(x + 0.13, 6), round(y + 0.08, 6)), net)


def columns(count, pitch=COLUMN_PITCH):
    return [round(ORIGIN + pitch * index, 3) for index in range(count)]


def width(count, pitch=COLUMN_PITCH):
    return round(2 * ORIGIN + pitch * (count - 1), 3)


def channel(terminals, count, tracks=TRACKS, blocks=(), pitch=COLUMN_PITCH):
    xs = columns(count, pitch)
    obstacles = [pad(terminal.net, xs[terminal.column], terminal.track) for terminal in terminals
                 if 0 <= terminal.column < count]
    obstacles += list(blocks)
    return Channel(xs, list(terminals), list(tracks), PITCH, (0.0, width(count, pitch)), obstacles)


def generated(seed, count=13, nets=4, blocked=False):
    """Nets of two or three terminals on the N row, the P row and the gate contacts of a row of gates."""
    draw = random.Random(seed)
    slots = []
    for column in range(count):
        if column % 2 == 0:
            slots += [(column, N_TRACK), (column, P_TRACK)]
        else:
            slots.append((column, GATE_TRACK))
    draw.shuffle(slots)
    terminals = []
    for index in range(nets):
        for _ in range(draw.choice((2, 2, 3))):
            if not slots:
                break
            column, track = slots.pop()
            terminals.append(Terminal(f"n{index}", column, track))
    counts = {}
    for terminal in terminals:
        counts[terminal.net] = counts.get(terminal.net, 0) + 1
    terminals = [terminal for terminal in terminals if counts[terminal.net] > 1]

    blocks = []
    if blocked:
        xs = columns(count)
        # off the gate contact track, so a block never crowds a terminal pad
        track = draw.choice([track for track in TRACKS if track != GATE_TRACK])
        start = draw.randrange(count - 3)
        y = track * PITCH
        blocks.append(Shape("Metal1", (round(xs[start] - 0.08, 6), round(y - 0.08, 6),
                                       round(xs[start + 2] + 0.08, 6), round(y + 0.08, 6)), None))
    return channel(terminals, count, blocks=blocks)


def density(channel):
    """Most nets whose terminal span covers one column."""
    spans = {}
    for terminal in channel.terminals:
        x = channel.columns[terminal.column]
        low, high = spans.get(terminal.net, (x, x))
        spans[terminal.net] = (min(low, x), max(high, x))
    return max(sum(1 for low, high in spans.values() if low < x < high or low == x or high == x)
               for x in channel.columns)


def problems(channel, routing):
    """What a finished routing breaks, found apart from the router: connectivity by geometry (networkx),
    spacing and width (KLayout), area, and shapes too near the channel's side."""
    shapes = channel.obstacles + routing.shapes
    terminals = [(terminal.net, "Metal1", (channel.columns[terminal.column], terminal.track * PITCH))
                 for terminal in channel.terminals]
    for index, block in enumerate(shape for shape in channel.obstacles if shape.net is None):
        terminals.append((f"block{index}", "Metal1", ((block.box[0] + block.box[2]) / 2,
                                                       (block.box[1] + block.box[3]) / 2)))
    found = connectivity.check(shapes, terminals)
    found += spacing_check(shapes, SPACE, WIDTH)
    found += area_check(shapes, AREA)
    low, high = channel.x_range
    found += [f"{shape.layer} at x = {shape.box[0]} to {shape.box[2]} leaves the channel"
              for shape in routing.shapes if shape.box[0] < low + 0.09 or shape.box[2] > high - 0.09]
    return found


_RULES = []


def outcome(job):
    """(seed, blocked) -> (seed, blocked, kind, text, doglegs): kind is 'routed', 'wrong' (a routing that
    problems() faults) or the Unroutable's reason."""
    seed, blocked = job
    if not _RULES:
        from eftrack import rules as kit_rules
        _RULES.append(kit_rules.load())
    channel = generated(seed, blocked=blocked)
    try:
        routing = route(channel, _RULES[0])
    except Unroutable as error:
        return seed, blocked, getattr(error, "why", "unroutable"), str(error), 0
    found = problems(channel, routing)
    return seed, blocked, "wrong" if found else "routed", "; ".join(found), routing.doglegs
