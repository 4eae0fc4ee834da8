"""Row template reader, strict about its keys."""

import argparse
import re
import sys
from pathlib import Path

import yaml

from eftrack import ROOT, replace_file

KEYS_FILE = ROOT / "template" / "keys.yaml"
DEFAULT = ROOT / "template" / "eftrack.yaml"
PER_CELL = "per_cell"


class TemplateError(Exception):
    pass


class _UniqueKeyLoader(yaml.SafeLoader):
    pass


def _mapping_without_repeats(loader, node):
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node)
        if key in seen:
            raise TemplateError(f"key '{key}' appears twice (line {key_node.start_mark.line + 1})")
        seen.add(key)
    return loader.construct_mapping(node)


_UniqueKeyLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping_without_repeats)


def _read_mapping(path):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"template file is missing: {path}")
    try:
        data = yaml.load(path.read_text(), Loader=_UniqueKeyLoader)
    except yaml.YAMLError as error:
        raise TemplateError(f"cannot parse {path}: {error}") from None
    if not isinstance(data, dict):
        raise TemplateError(f"{path} is not a mapping of keys to values")
    return data


KINDS = ("name", "length", "track", "shapes")
INNER_SHAPE = re.compile(r"(NWell|pSD) (hole|island) around (ntap|ptap)")


def keys(path=KEYS_FILE):
    """Each key with its kind and whether it may be per_cell."""
    entries = _read_mapping(path)
    kinds = {}
    for key, text in entries.items():
        words = text.split() if isinstance(text, str) else []
        if len(words) == 1 and words[0] in KINDS:
            kinds[key] = (words[0], False)
        elif len(words) == 3 and words[0] in KINDS and words[1:] == ["or", PER_CELL]:
            kinds[key] = (words[0], True)
        else:
            raise TemplateError(f"{path}: key '{key}' has unknown kind {text!r}")
    return kinds


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _check(key, kind, value, path):
    kind, per_cell = kind
    if per_cell and value == PER_CELL:
        return
    if kind == "name":
        ok = isinstance(value, str) and value not in ("", PER_CELL)
    elif kind == "length":
        ok = _number(value) and value >= 0
    elif kind == "shapes":
        ok = isinstance(value, list) and all(isinstance(entry, str) and INNER_SHAPE.fullmatch(entry)
                                             for entry in value)
    else:
        ok = isinstance(value, int) and not isinstance(value, bool) and value >= 0
    if not ok:
        allowed = f"{kind} or {PER_CELL}" if per_cell else kind
        raise TemplateError(f"{path}: '{key}' must be a {allowed}, not {value!r}")


class Template:
    def __init__(self, values, path):
        self.values = values
        self.path = Path(path)
        for key, value in values.items():
            setattr(self, key, value)

    def track_y(self, track):
        return round(track * self.metal1_pitch, 6)

    def metal2_x(self, track):
        return round(self.metal2_offset + track * self.metal2_pitch, 6)

    @property
    def tracks(self):
        """Metal1 tracks from rail to rail, both rails included."""
        return round(self.height / self.metal1_pitch)

    def rail_edges(self):
        """Inner edges of the VSS and VDD rails."""
        half = self.rail_width / 2
        return round(half, 6), round(self.height - half, 6)


def load(path=DEFAULT, keys_path=KEYS_FILE):
    kinds = keys(keys_path)
    values = _read_mapping(path)
    missing = [key for key in kinds if key not in values]
    unknown = [key for key in values if key not in kinds]
    if missing or unknown:
        found = []
        if missing:
            found.append(f"missing key(s) {', '.join(missing)}")
        if unknown:
            found.append(f"unknown key(s) {', '.join(unknown)}")
        raise TemplateError(f"{path}: " + "; ".join(found))
    for key, kind in kinds.items():
        _check(key, kind, values[key], path)
    if (values.get("tap_cell") == PER_CELL) != (values.get("tap_inner_shapes") == PER_CELL):
        raise TemplateError(f"{path}: tap_cell and tap_inner_shapes must both be values or both be {PER_CELL}")
    return Template(values, path)


def problems(template, rules, tap_width):
    """Where a template disagrees with the kit's rules; an empty list when it holds."""
    found = []
    left = [key for key, value in template.values.items() if value == PER_CELL]
    if left:
        return [f"the cell generator needs one value for {', '.join(left)}, not {PER_CELL}"]
    if abs(template.tracks * template.metal1_pitch - template.height) > 1e-9:
        found.append(f"height {template.height} um is not a whole number of {template.metal1_pitch} um tracks")
    if abs(template.metal2_pitch - template.site_width) > 1e-9 or \
            abs(2 * template.metal2_offset - template.site_width) > 1e-9:
        found.append("Metal2 tracks must sit at site centres, so mirrored cells keep the grid")

    # a Via1 landing on the first and last inner track must clear the rails
    low_rail, high_rail = template.rail_edges()
    landing = (rules.V1_a + 2 * rules.V1_c) / 2
    clearance = min(template.track_y(1) - landing - low_rail,
                    high_rail - template.track_y(template.tracks - 1) - landing)
    if clearance < rules.M1_b - 1e-9:
        found.append(f"a landing on track 1 is {clearance:.3f} um from a rail, under M1.b ({rules.M1_b} um)")

    if abs(template.pin_width - 2 * landing) > 1e-9:
        found.append(f"pin_width {template.pin_width} um is not a Via1 landing across "
                     f"(V1.a + 2 x V1.c = {2 * landing:.2f} um)")

    limit = 2 * min(rules.LU_a, rules.LU_b) - tap_width
    if template.tap_spacing_max > limit + 1e-9:
        found.append(f"tap spacing {template.tap_spacing_max} um is over 2 x LU.a less the tap width ({limit:.2f} um)")
    for key in ("nwell_bottom", "nwell_top", "psd_bottom", "psd_top", "pin_width"):
        value = getattr(template, key)
        if not rules.on_grid(value):
            found.append(f"{key} = {value} um is off the {rules.grid} um grid")
    return found


def tcl(template):
    """The template as the Tcl dict 'template', for the block's platform scripts."""
    lines = [f"# Generated by python -m eftrack.template from {template.path.name}; do not edit.",
             "set template [dict create \\"]
    for key, value in template.values.items():
        if isinstance(value, list):
            value = " ".join(f"{{{entry}}}" for entry in value)
        lines.append(f"  {key} {{{value}}} \\")
    lines.append("]")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eftrack.template")
    parser.add_argument("--template", default=str(DEFAULT))
    parser.add_argument("--tcl", required=True, help="Tcl file to write")
    options = parser.parse_args(argv)
    try:
        text = tcl(load(options.template))
    except TemplateError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    replace_file(options.tcl, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
