"""Width and space of drawn shapes, measured by KLayout itself."""

import klayout.db as db

DBU = 0.001


def _units(value, what):
    try:
        return round(float(value) / DBU)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what} is unreadable: {value!r}") from error


def _regions(shapes, layers):
    regions = {layer: db.Region() for layer in layers}
    for index, shape in enumerate(shapes):
        if shape.layer not in regions:
            continue
        try:
            x0, y0, x1, y1 = (round(float(value) / DBU) for value in shape.box)
        except (TypeError, ValueError) as error:
            raise ValueError(f"shape {index} on {shape.layer} has a bad box {shape.box!r}") from error
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"shape {index} on {shape.layer} is empty: {shape.box!r}")
        regions[shape.layer].insert(db.Box(x0, y0, x1, y1))
    for region in regions.values():
        region.merge()
    return regions


def _limits(rules, kind):
    limits = {}
    for layer, value in (rules or {}).items():
        limits[layer] = _units(value, f"{kind} rule for {layer}")
        if limits[layer] <= 0:
            raise ValueError(f"{kind} rule for {layer} must be positive, not {value!r}")
    return limits


def _describe(layer, rule, limit, pair):
    box = pair.bbox()
    return (
        f"{layer} {rule} {pair.distance() * DBU:g} um under {limit * DBU:g} um"
        f" at ({box.left * DBU:g}, {box.bottom * DBU:g}) to ({box.right * DBU:g}, {box.top * DBU:g})"
    )


def spacing_check(shapes, space, width):
    """Space and width violations per layer; nets play no part."""
    if not shapes:
        raise ValueError("no shapes given")
    if not space and not width:
        raise ValueError("no space or width rule given")

    # rules in database units
    space_limits = _limits(space, "space")
    width_limits = _limits(width, "width")

    # one merged region per layer
    regions = _regions(shapes, set(space_limits) | set(width_limits))
    metrics = db.Metrics.Euclidian

    # Run space_check on the merged region and no separate notch_check. On
    # merged input it already reports notches, and both would list each twice.
    problems = []
    for layer, limit in sorted(space_limits.items()):
        for pair in regions[layer].space_check(limit, False, metrics).each():
            problems.append(_describe(layer, "space", limit, pair))

    # width per layer
    for layer, limit in sorted(width_limits.items()):
        for pair in regions[layer].width_check(limit, False, metrics).each():
            problems.append(_describe(layer, "width", limit, pair))
    return problems


def area_check(shapes, area):
    """Merged polygons under the least area of their layer, in um2."""
    limits = {layer: float(value) for layer, value in area.items()}
    regions = _regions(shapes, set(limits))
    problems = []
    for layer, least in sorted(limits.items()):
        for polygon in regions[layer].each():
            measured = polygon.area() * DBU * DBU
            if measured < least - 1e-9:
                box = polygon.bbox()
                problems.append(f"{layer} area {measured:.4f} um2 under {least} um2 at "
                                f"({box.left * DBU:g}, {box.bottom * DBU:g})")
    return problems
