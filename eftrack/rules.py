"""The kit's rule values and layer numbers, read from the PDK at run time."""

import json
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

# Files inside each kit that we read. Only kits on this machine are listed.
KITS = {
    "ihp-sg13g2": {
        "rules": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
        "maximal": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc",
        "layers": "libs.tech/klayout/tech/sg13g2.lyp",
        "spiceinit": "libs.tech/ngspice/.spiceinit",
        "mos_models": "libs.tech/ngspice/models/cornerMOSlv.lib",
        "liberty_tt": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
        "liberty_ss": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
        "cell_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        "tech_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
        "cell_gds": "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    },
}


class RuleError(Exception):
    pass


def pdk_root(root=None):
    root = root if root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's rule table cannot be found")
    return Path(root)


def kit_file(kit, what, root=None):
    if kit not in KITS:
        raise RuleError(f"unknown kit '{kit}' (known: {', '.join(sorted(KITS))})")
    path = pdk_root(root) / kit / KITS[kit][what]
    if not path.is_file():
        raise RuleError(f"the {what} file of kit '{kit}' is missing: {path}")
    return path


class Rules:
    """Rule values in um by the kit's own names (Cnt_a, Gat_d, M1_b)."""

    def __init__(self, values, source, kit):
        self._values = dict(values)
        self.source = source
        self.kit = kit
        self.grid = self["grid"]

    def __getitem__(self, name):
        if name in self._values:
            return self._values[name]
        # the table names Metal2 to Metal5 rules once, as Mn
        metal = re.fullmatch(r"M[2-5]_(\w+)", name)
        if metal and f"Mn_{metal.group(1)}" in self._values:
            return self._values[f"Mn_{metal.group(1)}"]
        raise RuleError(f"rule '{name}' is not in {self.source}")

    def __getattr__(self, name):
        if name.startswith("_"):
            raise AttributeError(name)
        return self[name]

    def __contains__(self, name):
        try:
            self[name]
        except RuleError:
            return False
        return True

    def on_grid(self, value):
        steps = value / self.grid
        return abs(steps - round(steps)) < 1e-6


# a rule of the maximal deck: output("M2.c1", "Min. Metal2 endcap enclosure of Via1 (...) = 0.05")
MAXIMAL_RULE = re.compile(r'output\("([A-Za-z0-9.]+)",\s*"[^"]*=\s*([0-9.]+)"\)')


def load(kit="ihp-sg13g2", root=None):
    """The kit's rule table, with the values that only its maximal deck states (such as M2.c1) added."""
    path = kit_file(kit, "rules", root)
    try:
        table = json.loads(path.read_text())
        values = table["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise RuleError(f"cannot read the rule table {path}: {error}") from None
    if not isinstance(values, dict) or "grid" not in values:
        raise RuleError(f"the rule table {path} has no grid value")
    numbers = {}
    for name, value in values.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            numbers[name] = float(value)
    maximal = kit_file(kit, "maximal", root)
    found = MAXIMAL_RULE.findall(maximal.read_text(errors="replace"))
    if not found:
        raise RuleError(f"no rule values found in {maximal}")
    for name, value in found:
        numbers.setdefault(name.replace(".", "_"), float(value))
    return Rules(numbers, path, kit)


class Layers:
    """GDS layer and datatype by the kit's layer and purpose names (Activ, Metal1/pin)."""

    def __init__(self, table, source):
        self._table = dict(table)
        self.source = source

    def __call__(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        try:
            return self._table[key]
        except KeyError:
            raise RuleError(f"layer '{key}' is not in {self.source}") from None

    def names(self):
        return dict(self._table)


def load_layers(kit="ihp-sg13g2", root=None):
    path = kit_file(kit, "layers", root)
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RuleError(f"cannot read the layer table {path}: {error}") from None
    table = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].strip().split("/")
        try:
            table[name.strip()] = (int(layer), int(datatype))
        except ValueError:
            continue
    if "Activ.drawing" not in table:
        raise RuleError(f"the layer table {path} has no Activ.drawing layer")
    return Layers(table, path)
