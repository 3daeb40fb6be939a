"""Rule table tests."""

import re
import tomllib
from pathlib import Path

import pytest

from oxflo.rules import DEFAULT_PATH, REQUIRED, RuleError, load_rules

# Case tables are edits of the real table, written into the tree and rewritten on every run.
CASES = Path(__file__).resolve().parent / "cases" / "rules"


def _blocks(text):
    """Split the table into its header and one text block per [rules."name"] table."""
    parts = re.split(r'(?m)^(?=\[rules\.")', text)
    head, blocks = parts[0], {}
    for part in parts[1:]:
        name = re.match(r'\[rules\."([^"]+)"\]', part).group(1)
        blocks[name] = part
    return head, blocks


def _case(name, text):
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / f"{name}.toml"
    path.write_text(text)
    return path


def _edit(case, rule, old, new):
    """Write a copy of the real table with one line of one rule changed."""
    head, blocks = _blocks(DEFAULT_PATH.read_text())
    assert old in blocks[rule]
    blocks[rule] = blocks[rule].replace(old, new)
    return _case(case, head + "".join(blocks.values()))


def test_real_table_has_every_required_rule():
    rules = load_rules()
    assert set(REQUIRED) <= set(rules)
    assert rules["poly.2"] == rules.um("poly.2") == 0.21
    assert rules.um2("li.6") == 0.0561
    assert rules.unit("m1.6") == "um2"


def test_real_table_magic_values_match():
    """Each rule's value, in nm or nm^2, appears in the Magic line it quotes."""
    table = tomllib.loads(DEFAULT_PATH.read_text())["rules"]
    for name, rule in table.items():
        if not re.match(r"(width|spacing|surround|overhang|edge4way|area) ", rule["magic"]):
            continue
        scale = 1000 if rule["unit"] == "um" else 1_000_000
        assert f" {round(rule['value'] * scale)} " in rule["magic"], name


def test_missing_rule_fails_naming_it():
    head, blocks = _blocks(DEFAULT_PATH.read_text())
    del blocks["licon.8a"]
    path = _case("missing_licon8a", head + "".join(blocks.values()))
    with pytest.raises(RuleError, match=r"missing_licon8a\.toml.*'licon\.8a'"):
        load_rules(path)


def test_off_grid_value_fails_naming_rule():
    path = _edit("offgrid_poly2", "poly.2", "value = 0.21\n", "value = 0.212\n")
    with pytest.raises(RuleError, match=r"offgrid_poly2\.toml: rule 'poly\.2'.*grid"):
        load_rules(path)


def test_on_grid_value_passes():
    path = _edit("ongrid_poly2", "poly.2", "value = 0.21\n", "value = 0.215\n")
    assert load_rules(path)["poly.2"] == 0.215


def test_wrong_unit_fails():
    path = _edit("unit_nm_poly2", "poly.2", 'unit = "um"\n', 'unit = "nm"\n')
    with pytest.raises(RuleError, match=r"unit_nm_poly2\.toml: rule 'poly\.2'.*unit 'nm'"):
        load_rules(path)


@pytest.mark.parametrize("case, text, message", [
    ("garbled_syntax", '[rules."poly.2"\nvalue = 0.21\n', "not valid TOML"),
    ("garbled_not_table", '[rules]\n"poly.2" = 0.21\n', "rule 'poly.2': not a table"),
    ("garbled_value", '[rules."poly.2"]\nvalue = "0.21"\nunit = "um"\n', "rule 'poly.2': value '0.21' is not a number"),
])
def test_garbled_file_fails(case, text, message):
    path = _case(case, text)
    with pytest.raises(RuleError, match=re.escape(f"{case}.toml") + ".*" + re.escape(message)):
        load_rules(path)


def test_unknown_lookup_fails():
    rules = load_rules()
    with pytest.raises(RuleError, match=r"'nokit\.1'"):
        rules["nokit.1"]
    with pytest.raises(RuleError, match=r"'nokit\.1'"):
        rules.um("nokit.1")
    with pytest.raises(RuleError, match=r"'li\.6' is an area"):
        rules.um("li.6")
