import pytest

from bobfront import kits
from bobfront.kits import KitError


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kits.load("nokit")


def test_missing_kit_data_fails_clearly(monkeypatch):
    monkeypatch.setitem(kits.KNOWN, "nokit", "nokit")
    with pytest.raises(KitError, match="data of kit 'nokit' is missing"):
        kits.load("nokit")


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_both_kits_carry_the_same_keys(name):
    reference = kits.load("sky130")
    kit = kits.load(name)
    assert set(kit.rules) == set(reference.rules)
    assert set(kit.layers) == set(reference.layers)
    assert all(isinstance(value, int) for value in kit.rules.values())


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_minimum_size_is_the_edge(kind):
    kit = kits.load("sky130")
    wmin, lmin = kit.rules[f"{kind}_w_min"], kit.rules[f"{kind}_l_min"]
    kit.check_size(kind, wmin, lmin)
    with pytest.raises(KitError, match="width"):
        kit.check_size(kind, wmin - 5, lmin)
    with pytest.raises(KitError, match="length"):
        kit.check_size(kind, wmin, lmin - 5)


def test_off_grid_size_is_refused():
    kit = kits.load("sky130")
    with pytest.raises(KitError, match="grid"):
        kit.check_size("nmos", 423, 150)
    with pytest.raises(KitError, match="multiple"):
        kit.check_size("nmos", 420, 155)
    kit.check_size("nmos", 425, 160)


def test_unknown_rule_and_layer_fail_clearly():
    kit = kits.load("sky130")
    with pytest.raises(KitError, match="no rule"):
        kit.rule("metal9_width")
    with pytest.raises(KitError, match="no layer"):
        kit.layer("metal9")
