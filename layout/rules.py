"""Rule table of the SG13G2 kit, as the layout scripts read it."""

import math
import tomllib
from pathlib import Path

TABLE = Path(__file__).with_name("sg13g2_rules.toml")


class RuleError(Exception):
    pass


class Rules:
    def __init__(self, path=TABLE):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise RuleError(f"rule table {path} can't be read: {error.strerror}") from None
        try:
            data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise RuleError(f"rule table {path} is not TOML: {error}") from None

        self.path = path
        self.values = {}
        self.sections = {}
        self.template = {}
        self.layers = {}
        for entry in data.get("rule", []):
            name = self._name(entry, "rule")
            for key in ("section", "about"):
                if not isinstance(entry.get(key), str):
                    raise RuleError(f"rule {name} in {path} has no {key}")
            self.values[name] = self._number(entry, name)
            self.sections[name] = entry["section"]
        for entry in data.get("template", []):
            name = self._name(entry, "template")
            if not isinstance(entry.get("source"), str):
                raise RuleError(f"template value {name} in {path} has no source")
            self.template[name] = entry["text"] if "text" in entry else self._number(entry, name)
        for entry in data.get("layer", []):
            name = self._name(entry, "layer")
            gds = entry.get("gds")
            if (not isinstance(gds, list) or len(gds) != 2
                    or not all(isinstance(n, int) and not isinstance(n, bool) and n >= 0 for n in gds)):
                raise RuleError(f"layer {name} in {path} has no GDS layer and datatype pair")
            self.layers[name] = tuple(gds)

    def _name(self, entry, kind):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise RuleError(f"a {kind} entry in {self.path} has no name")
        table = {"rule": self.values, "template": self.template, "layer": self.layers}[kind]
        if name in table:
            raise RuleError(f"{kind} {name} is given twice in {self.path}")
        return name

    def _number(self, entry, name):
        value = entry.get("value")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise RuleError(f"{name} in {self.path} has no valid value: {value!r}")
        return float(value)

    def __getitem__(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise RuleError(f"rule {name} is not in the rule table {self.path}") from None

    def row(self, name):
        try:
            return self.template[name]
        except KeyError:
            raise RuleError(f"row template value {name} is not in the rule table {self.path}") from None

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise RuleError(f"layer {name} is not in the rule table {self.path}") from None

    def dbu(self, value):
        """Microns to database units of 1 nm, refusing values off the drawing grid."""
        grid = round(self["grid"] * 1000)
        nm = round(value * 1000)
        if abs(nm - value * 1000) > 1e-6 or nm % grid:
            raise RuleError(f"{value} um is off the {self['grid']} um drawing grid")
        return nm
