import re

import pytest

from arete import devices, rules
from arete.geometry import grid

RULES = {key: value for key, value in vars(rules).items() if isinstance(value, rules.Rule)}
AREAS = {key: value for key, value in vars(rules).items() if isinstance(value, rules.AreaRule)}

RULE_ID = r"[a-z0-9]+(?:/[a-z0-9]+)?\.\d+[a-z]?"
RULE_NAME = re.compile(rf"^(?:\d+ )?{RULE_ID}(?: [+-] (?:\d+ )?{RULE_ID})*$")

def test_rules_are_found():
    assert {"GATE_LENGTH_MIN", "DIFF_TAP_SPACE", "POLY_TAP_SPACE"} <= set(RULES)


@pytest.mark.parametrize("key", sorted(RULES))
def test_value_is_a_positive_grid_integer(key):
    rule = RULES[key]
    assert type(rule.value) is int
    assert rule.value > 0
    assert grid(rule.um) == rule.value


@pytest.mark.parametrize("key", sorted(RULES))
def test_rule_has_a_name_and_meaning(key):
    rule = RULES[key]
    assert isinstance(rule.name, str) and rule.name.strip()
    assert isinstance(rule.text, str) and rule.text.strip()


@pytest.mark.parametrize("key", sorted(RULES))
def test_rule_name_is_a_skywater_rule(key):
    assert RULE_NAME.match(RULES[key].name), RULES[key].name


def test_device_limits():
    assert rules.GATE_LENGTH_MIN.um == 0.5
    assert devices.FINGER_WIDTH_MIN_UM == 0.42
    assert devices.INSTANCE_WIDTH_MAX_UM == 100


@pytest.mark.parametrize("key", sorted(AREAS))
def test_area_is_a_positive_number_of_grid_squares(key):
    rule = AREAS[key]
    assert type(rule.value) is int and rule.value > 0
    assert rule.value * rules.GRID_NM ** 2 == round(rule.um2 * 1e6)
    assert RULE_NAME.match(rule.name) and rule.text.strip()


def test_areas_of_the_kit():
    assert rules.LI_AREA.um2 == pytest.approx(0.0561)
    assert rules.M3_AREA.um2 == pytest.approx(0.24)


def test_the_thin_oxide_well_spacings_are_gone():
    # difftap.9 and difftap.11 are thin-oxide rules; the thick-oxide p tap to n-well rule is difftap.20
    assert not hasattr(rules, "NDIFF_NWELL_SPACE") and not hasattr(rules, "PTAP_NWELL_SPACE")
    assert (rules.NWELL_PTAP_SPACE_HV.um, rules.NWELL_PTAP_SPACE_HV.name) == (0.43, "difftap.20")


def test_table_lists_every_rule():
    table = rules.table()
    assert len(table) == len(RULES) + len(AREAS)
    assert {row[0] for row in table} == set(RULES) | set(AREAS)
    for key, value, name, text in table:
        rule = RULES.get(key) or AREAS[key]
        assert (value, name, text) == (rule.um if key in RULES else rule.um2, rule.name, rule.text)
