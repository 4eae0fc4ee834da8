"""Connectivity of drawn shapes, found from geometry alone."""

import networkx as nx

CONDUCTORS = ("Metal1", "Metal2", "GatPoly")
CUTS = {"Via1": ("Metal1", "Metal2"), "Cont": ("Metal1", "GatPoly")}

# Refuse conducting layers that are not modelled. Leaving them unjoined would
# turn every connection made through them into a false open.
UNMODELLED = (
    "Via2", "Via3", "Via4", "TopVia1", "TopVia2",
    "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2",
)


class ConnectivityError(Exception):
    pass


def _nanometres(values, count, what):
    # Compare in nanometres, the kit's database unit, so that float noise in
    # um cannot open or close a joint.
    try:
        result = tuple(round(float(value) * 1000) for value in values)
    except (TypeError, ValueError) as error:
        raise ConnectivityError(f"{what} has an unreadable coordinate {values!r}") from error
    if len(result) != count:
        raise ConnectivityError(f"{what} needs {count} coordinates, not {values!r}")
    return result


def _boxes(shapes):
    boxes = []
    for index, shape in enumerate(shapes):
        what = f"shape {index} on {shape.layer}"
        if shape.layer in UNMODELLED:
            raise ConnectivityError(f"{what}: layer {shape.layer} is not modelled")
        x0, y0, x1, y1 = _nanometres(shape.box, 4, what)
        if x1 <= x0 or y1 <= y0:
            raise ConnectivityError(f"{what} is empty: {shape.box!r}")
        boxes.append((x0, y0, x1, y1))
    return boxes


def _joined(layer_a, box_a, layer_b, box_b):
    dx = min(box_a[2], box_b[2]) - max(box_a[0], box_b[0])
    dy = min(box_a[3], box_b[3]) - max(box_a[1], box_b[1])

    # same layer, corners excluded
    if layer_a == layer_b:
        return layer_a in CONDUCTORS and dx >= 0 and dy >= 0 and (dx > 0 or dy > 0)

    # cut to conductor, area only
    if layer_b in CUTS:
        layer_a, layer_b = layer_b, layer_a
    return layer_b in CUTS.get(layer_a, ()) and dx > 0 and dy > 0


def _graph(shapes, boxes):
    graph = nx.Graph()
    graph.add_nodes_from(range(len(shapes)))

    # sweep on x0
    order = sorted(range(len(shapes)), key=lambda index: boxes[index][0])
    for position, first in enumerate(order):
        for second in order[position + 1:]:
            if boxes[second][0] > boxes[first][2]:
                break
            if _joined(shapes[first].layer, boxes[first], shapes[second].layer, boxes[second]):
                graph.add_edge(first, second)
    return graph


def graph(shapes):
    """Shape indices as nodes, an edge wherever two shapes conduct into each other."""
    return _graph(shapes, _boxes(shapes))


def components(shapes):
    return [set(piece) for piece in nx.connected_components(graph(shapes))]


def _terminal(terminal, index):
    try:
        net, layer, point = terminal
    except (TypeError, ValueError) as error:
        raise ConnectivityError(f"terminal {index} is not (net, layer, (x, y)): {terminal!r}") from error
    if not isinstance(net, str) or not net:
        raise ConnectivityError(f"terminal {index} has no net name: {terminal!r}")
    if layer not in CONDUCTORS:
        raise ConnectivityError(f"terminal {index} of net {net} is on {layer!r}, not on one of {CONDUCTORS}")
    return net, layer, point, _nanometres(point, 2, f"terminal {index} of net {net}")


def check(shapes, terminals):
    """Problems found tying the terminals' nets to the shapes; empty when they match exactly."""
    if not terminals:
        raise ConnectivityError("no terminals given, so there is nothing to compare the shapes with")
    boxes = _boxes(shapes)

    # piece number of each shape
    piece_of = {}
    for number, piece in enumerate(nx.connected_components(_graph(shapes, boxes))):
        for index in piece:
            piece_of[index] = number

    # pieces per net and nets per piece
    problems = []
    pieces_of_net = {}
    nets_in_piece = {}
    for position, terminal in enumerate(terminals):
        net, layer, point, (x, y) = _terminal(terminal, position)
        pieces = pieces_of_net.setdefault(net, set())
        hits = [
            index for index, shape in enumerate(shapes)
            if shape.layer == layer
            and boxes[index][0] <= x <= boxes[index][2]
            and boxes[index][1] <= y <= boxes[index][3]
        ]
        if not hits:
            problems.append(f"terminal of net {net} on {layer} at ({point[0]:g}, {point[1]:g}) um lies on no shape")
        for index in hits:
            pieces.add(piece_of[index])
            nets_in_piece.setdefault(piece_of[index], set()).add(net)

    # opens, then shorts
    for net in sorted(pieces_of_net):
        if len(pieces_of_net[net]) > 1:
            problems.append(f"net {net} is open: its terminals fall in {len(pieces_of_net[net])} separate pieces")
    shorts = sorted({tuple(sorted(nets)) for nets in nets_in_piece.values() if len(nets) > 1})
    for nets in shorts:
        problems.append(f"nets {', '.join(nets)} are shorted together in one piece")
    return problems
