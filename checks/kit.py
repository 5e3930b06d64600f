"""The kit's layer numbers and rule values, looked up by name in the kit's own files.

Shared by the own checks so that no layer number or rule value is ever typed into one of them.
"""
import json
import os
import xml.etree.ElementTree as ET
from fractions import Fraction

KIT = "ihp-sg13g2"
LYP = "libs.tech/klayout/tech/sg13g2.lyp"
RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class KitError(Exception):
    pass


def root():
    """$PDK_ROOT/ihp-sg13g2, or a KitError saying which half is missing."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise KitError("PDK_ROOT is not set")
    kit = os.path.join(pdk, KIT)
    if not os.path.isdir(kit):
        raise KitError(f"$PDK_ROOT/{KIT} is missing (PDK_ROOT={pdk})")
    return kit


def _file(rel):
    path = os.path.join(root(), rel)
    if not os.path.isfile(path):
        raise KitError(f"$PDK_ROOT/{KIT}/{rel} is missing")
    return path


class Layers:
    """Layer name (e.g. Metal1.pin) to (layer, datatype), from the kit's layer properties."""

    def __init__(self):
        path = _file(LYP)
        self.where = f"$PDK_ROOT/{KIT}/{LYP}"
        try:
            tree = ET.parse(path)
        except ET.ParseError as err:
            raise KitError(f"{self.where} is not readable: {err}") from err
        self.table = {}
        for prop in tree.getroot().iter("properties"):
            name, source = prop.findtext("name"), prop.findtext("source")
            if not name or not source:
                continue
            # a source may carry a layout index ("8/0@1"); only layer/datatype matter here
            ld = source.split("@")[0].strip()
            try:
                layer, dtype = (int(v) for v in ld.split("/"))
            except ValueError:
                continue
            self.table.setdefault(name.strip(), (layer, dtype))

    def resolve(self, names):
        """All names at once, so that one run names every missing layer."""
        missing = [n for n in names if n not in self.table]
        if missing:
            raise KitError(f"layer {', '.join(missing)} missing from {self.where}")
        return {n: self.table[n] for n in names}


class Rules:
    """The DRC deck's rule-value table, values as exact fractions of a micron."""

    def __init__(self):
        path = _file(RULES)
        self.where = f"$PDK_ROOT/{KIT}/{RULES}"
        try:
            with open(path) as fh:
                self.table = json.load(fh)["drc_rules"]
        except (ValueError, KeyError, TypeError) as err:
            raise KitError(f"{self.where} has no readable drc_rules table: {err}") from err

    def resolve(self, keys):
        missing = [k for k in keys if k not in self.table]
        if missing:
            raise KitError(f"rule {', '.join(missing)} missing from {self.where}")
        out = {}
        for k in keys:
            value = self.table[k]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise KitError(f"rule {k} in {self.where} is not a number: {value!r}")
            # via str so that 0.19 stays 19/100, not its binary neighbour
            out[k] = Fraction(str(value))
        return out
