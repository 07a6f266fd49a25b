"""Device records and parameter checks."""

from dataclasses import dataclass

from . import rules
from .geometry import grid, um

# limits of the kit's model bins, not of the layout rules
FINGER_WIDTH_MIN_UM = 0.42
INSTANCE_WIDTH_MAX_UM = 100

MODELS = {
    "n": "sky130_fd_pr__nfet_g5v0d10v5",
    "p": "sky130_fd_pr__pfet_g5v0d10v5",
}


class ParameterError(ValueError):
    """A primitive was asked for something that cannot be drawn."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str

    def __post_init__(self):
        if self.kind not in MODELS:
            raise ParameterError(f"device {self.name}: unknown device kind {self.kind!r} (n or p)")

    @property
    def model(self):
        return MODELS[self.kind]


def kind_of_model(model):
    for kind, name in MODELS.items():
        if model.lower() == name:
            return kind
    raise ParameterError(f"unknown device {model!r}: only {', '.join(MODELS.values())}")


def _on_grid(what, value_um):
    try:
        return grid(value_um)
    except ValueError:
        raise ParameterError(f"{what} = {value_um} um is off the {rules.GRID_NM} nm grid") from None


def check_length(length_um):
    if length_um < rules.GATE_LENGTH_MIN.um - 1e-9:
        raise ParameterError(f"L = {length_um} um is under the {rules.GATE_LENGTH_MIN.um} um minimum ({rules.GATE_LENGTH_MIN.name})")
    return _on_grid("L", length_um)


def check_finger_width(width_um):
    if width_um < FINGER_WIDTH_MIN_UM - 1e-9:
        raise ParameterError(f"finger width = {width_um} um is under the {FINGER_WIDTH_MIN_UM} um minimum of the model bins")
    return _on_grid("finger width", width_um)


def check_fingers(name, fingers):
    if not isinstance(fingers, int) or fingers < 1:
        raise ParameterError(f"device {name}: fingers = {fingers!r}, at least one is needed")
    return fingers


def check_instance_width(name, total_units):
    if um(total_units) > INSTANCE_WIDTH_MAX_UM + 1e-9:
        raise ParameterError(
            f"device {name}: W = {um(total_units):g} um is over the {INSTANCE_WIDTH_MAX_UM:g} um "
            "that the kit's model bins cover; split it into instances")
    return total_units
