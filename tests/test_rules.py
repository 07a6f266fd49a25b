import re

import pytest

from arete import devices, rules
from arete.geometry import grid

RULES = {key: value for key, value in vars(rules).items() if isinstance(value, rules.Rule)}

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


def test_table_lists_every_rule():
    table = rules.table()
    assert len(table) == len(RULES)
    assert {row[0] for row in table} == set(RULES)
    for key, value_um, name, text in table:
        rule = RULES[key]
        assert (value_um, name, text) == (rule.um, rule.name, rule.text)
