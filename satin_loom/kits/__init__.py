"""Rule tables, layers, device names and grids of the two kits."""

from dataclasses import dataclass


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    value: float  # um, or um^2 for areas
    name: str  # the kit's own rule name


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    layers: dict  # name -> (layer, datatype)
    labels: dict  # metal name -> (layer, datatype) of its text
    rules: dict  # key -> Rule
    devices: dict  # (polarity, flavour) -> model name
    local_interconnect: bool  # sky130 li1 sits between contacts and met1
    vdd: float
    grid: float  # manufacturing grid

    def rule(self, key):
        return self.rules[key].value

    def device(self, polarity, flavour="standard"):
        try:
            return self.devices[(polarity, flavour)]
        except KeyError:
            allowed = sorted({f for p, f in self.devices if p == polarity})
            raise KitError(
                f"flavour {flavour!r} has no {polarity} device on {self.name}; allowed: {', '.join(allowed)}"
            ) from None

    def _table(self, name):
        import importlib

        return getattr(importlib.import_module(f".{self.name}", __package__), name, {})

    def mim_stack(self):
        """Layers and device of the kit's MIM capacitor, or {} on a kit without one."""
        return self._table("MIM_STACK")

    def capacitance(self):
        """Coefficients for capacitance estimates; see CAPACITANCE in the kit's module."""
        table = self._table("CAPACITANCE")
        if not table:
            raise KitError(f"{self.name}: no CAPACITANCE table")
        return table

    def min_length(self, model):
        return self._table("MIN_LENGTH").get(model, self.rule("gate_length"))

    def min_width(self, model):
        """Least drawn width with a model that the kit's rules allow outside standard cells."""
        return max(self._table("MIN_WIDTH").get(model, 0.0), self.rule("device_width"))

    def space(self, metal, width, run=float("inf")):
        """Least space on metal beside a line of this width over a parallel run of this length (um)."""
        least = self.rule(f"{metal}_space")
        for key, (layer, wider, longer) in self._table("WIDE_LINES").items():
            if layer == metal and width > wider + 1e-9 and run > longer + 1e-9:
                least = max(least, self.rule(key))
        return least

    def snap(self, value):
        steps = round(value / self.grid)
        return steps * self.grid

    def snap_up(self, value):
        import math

        return math.ceil(value / self.grid - 1e-6) * self.grid


KITS = ("sky130", "sg13g2")
ALIASES = {"ihp-sg13g2": "sg13g2", "sky130A": "sky130"}


def get_kit(name):
    key = ALIASES.get(name, name)
    if key == "sky130":
        from .sky130 import KIT
    elif key == "sg13g2":
        from .sg13g2 import KIT
    else:
        raise KitError(f"kit: unknown kit {name!r}; allowed: {', '.join(KITS)}")
    return KIT
