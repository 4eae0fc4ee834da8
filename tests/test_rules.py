import pytest

from eftrack import rules as kit_rules
from eftrack.rules import RuleError


def test_reads_kit_rules_by_name(rules):
    assert rules.grid == 0.005
    assert rules.Cnt_a > 0 and rules.Gat_a > 0 and rules.M1_b > 0
    assert rules["LU_a"] == rules.LU_a


def test_maximal_deck_supplies_rules_missing_from_the_table(rules):
    # the JSON table has no Metal2 end cap; the maximal deck states it
    assert rules.M2_c1 == pytest.approx(0.05)
    assert rules.M2_b == rules.Mn_b


def test_made_up_kit_fails_clearly():
    with pytest.raises(RuleError, match="unknown kit 'nokit'"):
        kit_rules.load("nokit")
    with pytest.raises(RuleError, match="unknown kit 'nokit'"):
        kit_rules.load_layers("nokit")


def test_missing_rule_file_fails(tmp_path):
    with pytest.raises(RuleError, match="missing"):
        kit_rules.load(root=tmp_path)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuleError, match="PDK_ROOT"):
        kit_rules.load()


def _fake_kit(tmp_path, table, maximal='output("M2.c1", "Min. end cap = 0.05")\n'):
    base = tmp_path / "ihp-sg13g2" / "libs.tech/klayout/tech/drc/rule_decks"
    base.mkdir(parents=True)
    (base / "sg13g2_tech_default.json").write_text(table)
    (base / "sg13g2_maximal.drc").write_text(maximal)
    return tmp_path


def test_garbled_rule_file_fails(tmp_path):
    root = _fake_kit(tmp_path, '{"drc_rules": {"grid": 0.005, ')
    with pytest.raises(RuleError, match="cannot read"):
        kit_rules.load(root=root)


def test_rule_table_without_grid_fails(tmp_path):
    root = _fake_kit(tmp_path, '{"drc_rules": {"Cnt_a": 0.16}}')
    with pytest.raises(RuleError, match="grid"):
        kit_rules.load(root=root)


def test_maximal_deck_without_values_fails(tmp_path):
    root = _fake_kit(tmp_path, '{"drc_rules": {"grid": 0.005}}', maximal="# nothing here\n")
    with pytest.raises(RuleError, match="no rule values"):
        kit_rules.load(root=root)


def test_unknown_rule_fails(rules):
    with pytest.raises(RuleError, match="Cnt_zz"):
        rules.Cnt_zz


def test_grid_check(rules):
    assert rules.on_grid(0.265)
    assert not rules.on_grid(0.266)


def test_layers_from_the_kit_layer_table():
    layers = kit_rules.load_layers()
    assert layers("Activ") == (1, 0)
    assert layers("Metal1", "pin") == (8, 2)
    with pytest.raises(RuleError, match="Nolayer"):
        layers("Nolayer")


def test_garbled_layer_table_fails(tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech/klayout/tech"
    folder.mkdir(parents=True)
    (folder / "sg13g2.lyp").write_text("<layer-properties><properties><name>Activ")
    with pytest.raises(RuleError, match="cannot read"):
        kit_rules.load_layers(root=tmp_path)
