from decimal import Decimal

import pytest

from bobfront import ROOT
from bobfront.checks import wiring
from bobfront.checks.wiring import Row, WiringError
from bobfront.kits import KitError
from bobfront.sizing import wiring_budget

CASES = ROOT / "tests" / "cases"
BUDGET = {"OUT": 4.0, "N1": 4.0, "TAIL": 8.0, "OUT_B": 3.0, "SET_B": 3.0}
HEADER = ".subckt spad_frontend ANODE VQ VREF VBP BLANK CLK START VDD VSS\n"


def netlist(folder, body, header=HEADER, ends=".ends spad_frontend\n"):
    path = folder / "spad_frontend.spice"
    path.write_text(header + body + ends)
    return path


def run(monkeypatch, tmp_path, path, kit="sky130"):
    monkeypatch.setitem(wiring_budget.BUDGETS, "sky130", BUDGET)
    report = tmp_path / "wiring.md"
    code = wiring.main(["--kit", kit, "--netlist", str(path), "--report", str(report)])
    return code, report


# sums

def test_clean_netlist_sums_as_a_hand_sum():
    assert wiring.parse(CASES / "wiring_clean.spice") == {
        "n1": 1.0 + 0.5,
        "out": 0.5 + 1.5 + 0.25 + 0.125,
        "out_b": 0.25 + 1.0,
        "tail": 3.0 + 2.0,
        "tailt": 4.0,
        "set_b": 1.25 + 0.5 + 0.125,
        "edge": 0.5,
        "anode": 2.0,
        "vdd": 3.0 + 1.25,
        "vss": 1.0 + 1.5 + 1.0 + 4.0,
    }


def test_continuation_lines_and_suffixes_parse():
    assert wiring.parse(CASES / "wiring_continued.spice") == {
        "out": 1.0 + 2.5,
        "n1": 2.0 + 3.0,
        "tail": 4.0 + 5.0,
        "out_b": 1.5,
        "set_b": 0.5 + 0.2,
        "vss": 1.0 + 2.5 + 2.0 + 4.0 + 1.5 + 0.5,
        "vdd": 3.0 + 5.0 + 0.2,
    }


@pytest.mark.parametrize("text, femtofarads", [
    ("1f", "1"), ("2.5fF", "2.5"), ("3F", "3"), (".5f", "0.5"), ("0.002p", "2"), ("1.5pF", "1500"),
    ("3e-6n", "3"), ("4e-9u", "4"), ("5e-12m", "5"), ("1e-15", "1"), ("1.5E-14", "15"), ("2e-3p", "2"),
    ("0", "0"),
])
def test_suffixes_and_exponents(text, femtofarads):
    assert wiring.femtofarads(text) == Decimal(femtofarads)


def test_net_names_merge_whatever_their_case(tmp_path):
    path = netlist(tmp_path, "Cw0 OUT__label1xn0 VSS 1e-15\nCw1 out__label1xt3 vss 2e-15\nCw2 Out n1 4e-15\n")
    assert wiring.parse(path) == {"out": 7.0, "vss": 3.0, "n1": 4.0}


def test_capacitor_within_one_net_counts_once(tmp_path):
    path = netlist(tmp_path, "Cw0 out__label1xn0 OUT__label1xt2 1e-15\nCw1 out VSS 2e-15\n")
    assert wiring.parse(path) == {"out": 3.0, "vss": 2.0}


# refused netlists

@pytest.mark.parametrize("line, message", [
    ("Cw0 out VSS", "not a capacitor of the form"),
    ("Cw0 out VSS 1f m=2", "not a capacitor of the form"),
    ("Cw0 out VSS abc", "'abc' is not a capacitance"),
    ("Cw0 out VSS 1meg", "'1meg' is not a capacitance"),
    ("Cw0 out VSS 1k", "'1k' is not a capacitance"),
    ("Cw0 out VSS 1e", "'1e' is not a capacitance"),
    ("Cw0 out VSS nan", "'nan' is not a capacitance"),
    ("Cw0 out VSS 1fff", "'1fff' is not a capacitance"),
    ("Cw0 out VSS -1f", "negative capacitance"),
    ("Cw0 __label1xn0 VSS 1f", "a net without a name"),
], ids=["no_value", "extra_word", "word", "mega", "kilo", "bare_exponent", "nan", "three_f", "negative",
        "no_net"])
def test_garbled_capacitor_fails_naming_the_line(tmp_path, line, message):
    path = netlist(tmp_path, f"Cw9 n1 VSS 1e-15\n{line}\n")
    with pytest.raises(WiringError, match=message) as error:
        wiring.parse(path)
    assert "line 3" in str(error.value)
    assert line in str(error.value)


def test_garbled_case_fails_naming_the_line():
    with pytest.raises(WiringError, match="line 4: not a capacitor of the form C NET NET VALUE: "
                                          "Cw1 out__label1xn1 VSS"):
        wiring.parse(CASES / "wiring_garbled.spice")


@pytest.mark.parametrize("text, message", [
    ("", "has no .subckt spad_frontend"),
    ("* nothing but a comment\n", "has no .subckt spad_frontend"),
    (".subckt other A B\nCw0 A B 1f\n.ends other\n", "capacitor outside .subckt spad_frontend"),
    (".subckt other A B\n.ends other\n", "has no .subckt spad_frontend"),
    (HEADER + "Rw0 out out__label1xt0 88.2\n.ends spad_frontend\n", "has no capacitor"),
    ("Cw0 out VSS 1f\n" + HEADER + "Cw1 out VSS 1f\n.ends spad_frontend\n", "capacitor outside"),
    (HEADER + "Cw0 out VSS 1f\n", "ends inside .subckt spad_frontend"),
    (HEADER + "Cw0 out VSS 1f\n.ends\n" + HEADER + ".ends\n", "a second .subckt spad_frontend"),
    (HEADER + ".subckt inner A\n.ends\n.ends\n", ".subckt inside .subckt spad_frontend"),
    (".ends spad_frontend\n", ".ends outside a subcircuit"),
    ("+ VDD VSS\n" + HEADER + "Cw0 out VSS 1f\n.ends\n", "line 1 continues no card"),
], ids=["empty", "comment_only", "other_cell", "other_cell_without_c", "no_capacitor", "outside",
        "truncated", "twice", "nested", "stray_ends", "stray_continuation"])
def test_netlist_without_a_sound_cell_fails(tmp_path, text, message):
    path = tmp_path / "spad_frontend.spice"
    path.write_text(text)
    with pytest.raises(WiringError, match=message):
        wiring.parse(path)


def test_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(WiringError, match="cannot read"):
        wiring.parse(tmp_path / "nothing.spice")
    with pytest.raises(WiringError, match="cannot read"):
        wiring.parse(tmp_path)
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00C")
    with pytest.raises(WiringError, match="cannot read"):
        wiring.parse(binary)


# budgets

@pytest.mark.parametrize("value, status", [(4.001, "over"), (4.0, "pass"), (3.999, "pass")])
def test_node_at_the_edge_of_its_budget(value, status):
    [row] = wiring.compare({"out": value}, {"OUT": 4.0})
    assert row.status == status
    assert row.margin_ff == pytest.approx(4.0 - value)


@pytest.mark.parametrize("value, code", [("4.001f", 1), ("4f", 0), ("3.999f", 0)])
def test_netlist_at_the_edge_of_a_budget(monkeypatch, tmp_path, value, code):
    body = f"Cw0 out__label1xn0 VSS {value}\nCw1 n1 VSS 1f\nCw2 tail VSS 1f\nCw3 out_b VSS 1f\nCw4 set_b VSS 1f\n"
    assert run(monkeypatch, tmp_path, netlist(tmp_path, body))[0] == code


def test_node_missing_from_the_netlist_fails(monkeypatch, tmp_path):
    assert wiring.parse(CASES / "wiring_missing.spice").get("set_b") is None
    code, report = run(monkeypatch, tmp_path, CASES / "wiring_missing.spice")
    assert code == 1
    text = report.read_text()
    assert "| SET_B | - | 3.000 | - | missing |" in text
    assert "FAIL: SET_B missing" in text


@pytest.mark.parametrize("totals", [
    {"out": 5.0, "n1": 7.0},
    {"n1": 7.0, "out": 5.0},
])
@pytest.mark.parametrize("budgets", [
    {"OUT": 4.0, "N1": 4.0},
    {"N1": 4.0, "OUT": 4.0},
])
def test_least_margin_in_both_orders(totals, budgets):
    rows = wiring.compare(totals, budgets)
    assert wiring.least_margin(rows).node == "N1"
    assert "Least margin: N1, -3.000 fF." in wiring.verdict(rows)


def test_least_margin_skips_missing_nodes():
    rows = [Row("OUT", None, 4.0), Row("N1", 1.0, 4.0), Row("TAIL", 2.0, 4.0)]
    assert wiring.least_margin(rows).node == "TAIL"
    assert wiring.least_margin([Row("OUT", None, 4.0)]) is None


def test_budget_of_an_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        wiring_budget.budget("nokit")
    with pytest.raises(KitError, match="no wiring budget for kit 'sg13g2'"):
        wiring_budget.budget("sg13g2")


def test_sky130_budget_names_the_fast_nodes():
    budgets = wiring_budget.budget("sky130")
    assert set(budgets) == {"OUT", "N1", "TAIL", "OUT_B", "SET_B"}
    assert all(value > 0 for value in budgets.values())


# command line

def test_clean_netlist_passes_and_reports(monkeypatch, tmp_path, capsys):
    code, report = run(monkeypatch, tmp_path, CASES / "wiring_clean.spice")
    assert code == 0
    text = report.read_text()
    assert "`tests/cases/wiring_clean.spice`" in text
    assert "`python -m bobfront.checks.wiring --kit sky130 --netlist " in text
    assert "| OUT | 2.375 | 4.000 | +1.625 | pass |" in text
    assert "| TAIL | 5.000 | 8.000 | +3.000 | pass |" in text
    assert "PASS: all 5 nodes within budget" in text
    assert "| SET_B | 1.875 | 3.000 | +1.125 | pass |" in capsys.readouterr().out


@pytest.mark.parametrize("path", [CASES / "wiring_garbled.spice", CASES / "nothing.spice"],
                         ids=["garbled", "missing"])
def test_netlist_that_cannot_be_read_exits_2_and_leaves_no_report(monkeypatch, tmp_path, capsys, path):
    (tmp_path / "wiring.md").write_text("PASS: stale\n")
    code, report = run(monkeypatch, tmp_path, path)
    assert code == 2
    assert not report.exists()
    assert "wiring failed" in capsys.readouterr().err


def test_unknown_kit_exits_2(monkeypatch, tmp_path, capsys):
    code, report = run(monkeypatch, tmp_path, CASES / "wiring_clean.spice", kit="nokit")
    assert code == 2
    assert not report.exists()
    assert "unknown kit 'nokit'" in capsys.readouterr().err
