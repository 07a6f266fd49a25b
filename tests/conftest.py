import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

# import the working tree, not an installed copy of the package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from arete import primitives  # noqa: E402
from arete.devices import Device  # noqa: E402


@dataclass
class Build:
    primitive: object
    kind: str
    body: str
    length: float
    finger_width: float
    fingers: dict
    strips: int


def conveyor_devices():
    return {
        "M1": Device("M1", "p", d="A", g="PGATE", s="VDD", b="VDD"),
        "M2": Device("M2", "p", d="B", g="PCASC", s="A", b="VDD"),
        "M4": Device("M4", "p", d="X", g="PGATE", s="VDD", b="VDD"),
        "M5": Device("M5", "p", d="C", g="PCASC", s="X", b="VDD"),
        "M3": Device("M3", "n", d="B", g="C", s="MTJ", b="VSS"),
        "M6": Device("M6", "n", d="C", g="C", s="VBIAS", b="VSS"),
        "M9": Device("M9", "n", d="P", g="NB", s="VSS", b="VSS"),
        "M10": Device("M10", "n", d="NB", g="NB", s="VSS", b="VSS"),
        "M17": Device("M17", "n", d="OUT", g="NC", s="P", b="VSS"),
        "M18": Device("M18", "n", d="OUT", g="NC", s="NB", b="VSS"),
    }


def build_all(devices):
    m = devices
    return {
        "finger_row_n": Build(
            primitives.finger_row("row_m3", m["M3"], 2, 1.0, 1.0),
            "n", "VSS", 1.0, 1.0, {"M3": 2}, 1),
        "finger_row_p": Build(
            primitives.finger_row("row_m1", m["M1"], 4, 0.5, 2.0),
            "p", "VDD", 0.5, 2.0, {"M1": 4}, 1),
        "interdigitated_array": Build(
            primitives.interdigitated_array(
                "array_m1_m4", "p", {"A": m["M1"], "B": m["M4"]}, {"A": 2, "B": 4}, 0.5, 1.0, "VDD"),
            "p", "VDD", 0.5, 1.0, {"M1": 2, "M4": 4}, 1),
        "interdigitated_array_two_rows": Build(
            primitives.interdigitated_array(
                "array_m9_m10", "n", {"A": m["M9"], "B": m["M10"]}, {"A": 4, "B": 4}, 0.5, 0.84, "VSS",
                rows=2),
            "n", "VSS", 0.5, 0.84, {"M9": 4, "M10": 4}, 2),
        "matched_mirror": Build(
            primitives.matched_mirror(
                "mirror_m1_m4", "p", m["M1"], [m["M4"]], {"M1": 2, "M4": 2}, 0.5, 1.0, "VDD"),
            "p", "VDD", 0.5, 1.0, {"M1": 2, "M4": 2}, 1),
        "matched_mirror_cascode": Build(
            primitives.matched_mirror(
                "mirror_m1_m5", "p", m["M1"], [m["M4"]], {"M1": 2, "M4": 2, "M2": 4, "M5": 4},
                0.5, 1.0, "VDD", cascode=[m["M2"], m["M5"]]),
            "p", "VDD", 0.5, 1.0, {"M1": 2, "M4": 2, "M2": 4, "M5": 4}, 5),
        "matched_mirror_cascode_shared_drain": Build(
            primitives.matched_mirror(
                "mirror_m10_m18", "n", m["M10"], [m["M9"]], {"M10": 2, "M9": 2, "M17": 2, "M18": 2},
                0.5, 1.0, "VSS", cascode=[m["M17"], m["M18"]]),
            "n", "VSS", 0.5, 1.0, {"M10": 2, "M9": 2, "M17": 2, "M18": 2}, 2),
        "cascode_stack": Build(
            primitives.cascode_stack("stack_m1_m2", m["M1"], m["M2"], 2, 0.5, 1.0),
            "p", "VDD", 0.5, 1.0, {"M1": 2, "M2": 2}, 1),
        "common_centroid_pair": Build(
            primitives.common_centroid_pair("pair_m3_m6", "n", m["M3"], m["M6"], 4, 1.0, 1.0, "VSS"),
            "n", "VSS", 1.0, 1.0, {"M3": 4, "M6": 4}, 4),
    }


BUILD_NAMES = [
    "finger_row_n",
    "finger_row_p",
    "interdigitated_array",
    "interdigitated_array_two_rows",
    "matched_mirror",
    "matched_mirror_cascode",
    "matched_mirror_cascode_shared_drain",
    "cascode_stack",
    "common_centroid_pair",
]


@pytest.fixture(scope="session")
def devices():
    return conveyor_devices()


@pytest.fixture(scope="session")
def builds(devices):
    return build_all(devices)


@pytest.fixture(params=BUILD_NAMES)
def build(request, builds):
    return builds[request.param]
