import re

import pytest

from bobfront import ROOT, kits
from bobfront.netlist import render
from bobfront.sizing.frontend import size
from bobfront.studies import comparator as study
from bobfront.studies.comparator import StudyError

CASES = ROOT / "tests/cases"
KITS = ["sky130", "sg13g2"]


def card(text, name):
    """Terminals, model and sizes in nm of the one device card called name."""
    found = [line.split() for line in text.split("\n") if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    words = found[0]
    values = dict(word.split("=") for word in words[6:])
    nanometres = {key: round(float(values[key].rstrip("u")) * 1000) for key in ("w", "l")}
    return words[1:5], words[5], nanometres["w"], nanometres["l"], int(values.get("m", 1))


def sums_for(text):
    """A wiring sum for every net of a netlist, each value different."""
    return {net: 0.5 + k for k, net in enumerate(sorted(study.nets(text)))}


# candidates

@pytest.mark.parametrize("kit_name", KITS)
def test_a_is_the_rendered_template(kit_name):
    kit = kits.load(kit_name)
    expected = render(study.TEMPLATE, kit, sizes=size(kit_name).table)
    assert study.candidate("A", kit_name).text == expected


@pytest.mark.parametrize("kit_name", KITS)
def test_b_drops_mh_and_adds_the_limited_pull_up(kit_name):
    kit = kits.load(kit_name)
    table = size(kit_name).table
    _, tail_width, tail_length, tail_fingers = table["MT"]
    _, gate_width, gate_length, _ = table["MKP"]
    text = study.candidate("B", kit_name).text
    assert not [line for line in text.split("\n") if line.split()[:1] == ["XMH"]]
    assert card(text, "XMFL") == (["FB", "VBP", "VDD", "VDD"], kit.device("pmos"),
                                  tail_width * tail_fingers // 4, tail_length, 1)
    assert card(text, "XMFS") == (["OUT", "OUT_B", "FB", "VDD"], kit.device("pmos"), gate_width, gate_length, 1)
    assert study.candidate("B", kit_name).new_nets == ("FB",)


@pytest.mark.parametrize("kit_name", KITS)
def test_c_adds_the_tail_boost(kit_name):
    kit = kits.load(kit_name)
    table = size(kit_name).table
    _, tail_width, tail_length, tail_fingers = table["MT"]
    _, gate_width, gate_length, _ = table["MKP"]
    text = study.candidate("C", kit_name).text
    terminals, model, width, length, fingers = card(text, "XMAL")
    assert (terminals, model, length) == (["AT", "VBP", "VDD", "VDD"], kit.device("pmos"), tail_length)
    assert width * fingers == tail_width * tail_fingers // 2
    assert width <= tail_width
    assert card(text, "XMAS") == (["TAIL", "OUT_B", "AT", "VDD"], kit.device("pmos"), gate_width, gate_length, 1)
    assert card(text, "XMH")[0] == ["N1", "N1", "D1", "VSS"]


def test_an_unknown_candidate_fails():
    with pytest.raises(StudyError, match="unknown candidate 'D'"):
        study.candidate("D", "sky130")


def test_an_unknown_kit_fails():
    with pytest.raises(kits.KitError, match="nokit"):
        study.candidate("A", "nokit")
    with pytest.raises(kits.KitError, match="nokit"):
        study.header("nokit", study.corner("sky130", "tt"), None)


def test_removing_a_device_that_is_not_there_fails():
    text = study.candidate("B", "sky130").text
    with pytest.raises(StudyError, match="XMH 0 times"):
        study.remove_device(text, kits.load("sky130"), "MH")


# wiring

def test_every_net_gets_its_wiring_and_new_nets_one_femtofarad():
    cell = study.candidate("B", "sky130")
    sums = sums_for(study.candidate("A", "sky130").text)
    text = study.add_wiring(cell.text, sums, cell.new_nets)
    capacitors = {words[1]: words for words in map(str.split, text.split("\n")) if words[:1]
                  and words[0].startswith("CWIRE_")}
    for net, value in sums.items():
        if net == "vss":
            continue
        spelling = study.nets(cell.text)[net]
        assert capacitors[spelling][2:] == ["VSS", f"{value:.4g}f"]
    assert capacitors["FB"][2:] == ["VSS", "1f"]
    assert "VSS" not in capacitors
    assert len(capacitors) == len(study.nets(cell.text)) - 1
    assert text.index("CWIRE_") < text.index(".ends")


@pytest.mark.parametrize("node", study.FAST_NODES)
def test_a_missing_fast_node_fails(node):
    cell = study.candidate("A", "sky130")
    sums = sums_for(cell.text)
    del sums[node.lower()]
    with pytest.raises(StudyError, match=f"fast nodes {node}$"):
        study.add_wiring(cell.text, sums)


def test_a_net_missing_either_way_fails():
    cell = study.candidate("A", "sky130")
    sums = sums_for(cell.text)
    with pytest.raises(StudyError, match="candidate lacks: fb"):
        study.add_wiring(cell.text, {**sums, "fb": 1.0})
    del sums["d2x"]
    with pytest.raises(StudyError, match="no wiring on the nets d2x"):
        study.add_wiring(cell.text, sums)


# corners and decks

def test_corners_come_from_the_locked_limits():
    point = study.corner("sky130", "ss_cold")
    assert (point.process, point.vdd, point.temp, point.res) == ("ss", 1.62, -40.0, "high")
    assert study.corner("sg13g2", "ss_cold").vdd == 1.08
    with pytest.raises(StudyError, match="corner nocorner 0 times"):
        study.corner("sky130", "nocorner")


def test_mismatch_headers():
    lines = study.header("sky130", study.corner("sky130", "ss_cold"), 7)
    assert ".param MC_MM_SWITCH=1" in lines and ".option seed=7" in lines and ".temp -40" in lines
    assert any(line.endswith("rescap/res_high__cap_high.spice") for line in lines)
    assert ".param MC_MM_SWITCH=0" in study.header("sky130", study.corner("sky130", "tt"), None)
    lines = study.header("sg13g2", study.corner("sg13g2", "ss_cold"), 3)
    assert [line for line in lines if line.startswith(".lib")][0].endswith("cornerMOSlv.lib mos_ss_mismatch")


def test_the_margin_deck_raises_vref():
    cell = study.candidate("A", "sky130")
    run = study.Run("sky130", "A", "tt", "margin", None, ROOT)
    text = study.deck(run, cell, study.corner("sky130", "tt"))
    assert ".param vref=0.165" in text
    assert re.search(r"^Vanode ANODE 0 PWL\(0 0 10n 0 10\.05n 0\.19 15\.8076n 0\)$", text, re.M)


@pytest.mark.parametrize("kind", ["delay", "supply", "trip", "spread", "noise"])
def test_every_deck_renders(kind):
    cell = study.candidate("C", "sg13g2")
    run = study.Run("sg13g2", "C", "ss_cold", kind, 2 if kind == "spread" else None, ROOT)
    text = study.deck(run, cell, study.corner("sg13g2", "ss_cold"))
    assert text.count(".control") == 1 and text.rstrip().endswith(".end")
    assert "Xdut ANODE VQ VREF VBP BLANK CLK START VDD 0 spad_frontend" in text


# parsing

def test_values_are_read_once_each():
    log = (CASES / "study_values.out").read_text()
    values = study.read_values(log, ["detect_ps", "latch_ps"], "here")
    assert values == {"detect_ps": 2584.845, "latch_ps": 690.733}


@pytest.mark.parametrize("change, message", [
    (("latch_ps = 6.9073300000e+02\n", ""), "latch_ps 0 times"),
    (("latch_ps = 6.9073300000e+02\n", "latch_ps = 6.9073300000e+02\nlatch_ps = 7e+02\n"), "latch_ps 2 times"),
    (("latch_ps = 6.9073300000e+02", "latch_ps = 6.90733.00e+02"), "is not a number"),
    (("latch_ps = 6.9073300000e+02", "latch_ps = nan"), "is not a number"),
    (("latch_ps = 6.9073300000e+02", "latch_ps = "), "is not a number"),
])
def test_a_missing_repeated_or_garbled_value_fails(change, message):
    log = (CASES / "study_values.out").read_text()
    assert change[0] in log
    with pytest.raises(StudyError, match=message):
        study.read_values(log.replace(*change), ["latch_ps"], "here")


def test_a_meas_line_is_not_a_printed_value():
    log = (CASES / "study_values.out").read_text()
    with pytest.raises(StudyError, match="is not a number"):
        study.read_values(log, ["detect_time"], "here")


def test_the_signoff_summary():
    output = (CASES / "study_signoff.out").read_text()
    assert study.signoff_detect(output) == 3073.5
    with pytest.raises(StudyError, match="0 summary lines"):
        study.signoff_detect(output.replace("delay tt:", "delay ss_cold:"))
    with pytest.raises(StudyError, match="no single detect_ps"):
        study.signoff_detect(output.replace("detect_ps=3073.5", "detect_ps=none"))
    with pytest.raises(StudyError, match="2 summary lines"):
        study.signoff_detect(output + output)


# START edges

@pytest.mark.parametrize("case, edges", [("none", 0), ("one", 1), ("two", 2)])
def test_start_edges(case, edges):
    record = study.read_record(CASES / f"study_edges_{case}.dat", ["v(start)", "v(vdd)"])
    assert study.count_edges(record, "v(start)", "v(vdd)", study.EDGES_FROM, study.MARGIN_STOP) == edges


def test_a_record_that_ends_before_its_window_fails():
    record = study.read_record(CASES / "study_edges_short.dat", ["v(start)", "v(vdd)"])
    with pytest.raises(StudyError, match="short of the window"):
        study.count_edges(record, "v(start)", "v(vdd)", study.EDGES_FROM, study.MARGIN_STOP)


def test_an_unreadable_record_fails(tmp_path):
    with pytest.raises(StudyError, match="is not a number"):
        study.read_record(CASES / "study_edges_garbled.dat", ["v(start)", "v(vdd)"])
    with pytest.raises(StudyError, match="cannot read"):
        study.read_record(tmp_path / "margin.dat", ["v(start)", "v(vdd)"])
    with pytest.raises(StudyError, match="no column v\\(out\\)"):
        study.read_record(CASES / "study_edges_one.dat", ["v(out)"])


def test_margin_words():
    assert [study.margin_text(edges) for edges in (0, 1, 2)] == ["no START", "fires", "2 edges"]


# statistics and limits

def test_spread_in_either_order():
    assert study.spread([120.0, 140.0]) == study.spread([140.0, 120.0])
    mean, sigma = study.spread([140.0, 120.0, 130.0])
    assert mean == pytest.approx(130.0) and sigma == pytest.approx(10.0)
    with pytest.raises(StudyError, match="too few"):
        study.spread([130.0])


@pytest.mark.parametrize("out_mv, holds", [(802.0, True), (782.0, True), (802.1, False), (781.9, False)])
def test_the_noise_point_holds_within_ten_millivolts(out_mv, holds):
    noise = {"out_mv": out_mv, "gate_mv": 792.0, "noise_mv": 1.25}
    assert study.noise_holds(noise) is holds
    assert study.noise_text(noise) == ("1.25" if holds else f"fails: OUT {out_mv - 792:+.0f} mV from threshold")


def test_only_the_benches_own_stop_is_allowed_in_both_orders():
    stop = "error: v(START) never crosses 0.54 (rise) after 5n"
    miss = "Error: measure  trip_v  find(AT) : out of interval"
    assert study.only_allowed([miss, stop], study.NO_START)
    assert study.only_allowed([stop, miss], study.NO_START)
    assert not study.only_allowed([miss], study.NO_START)
    assert not study.only_allowed([stop, "error: singular matrix"], study.NO_START)
    assert not study.only_allowed([], study.NO_START)


def test_spread_leaves_out_samples_without_start_in_both_orders():
    assert study.spread([120.0, None, 140.0]) == study.spread([None, 140.0, 120.0]) == (130.0, pytest.approx(14.142, abs=1e-3))
    assert study.spread_text(130.0, 14.142, 0) == "14.1 (mean 130.0)"
    assert study.spread_text(130.0, 14.142, 1) == "14.1 (mean 130.0), 1 without START"
    with pytest.raises(StudyError, match="1 trip points are too few"):
        study.spread([120.0, None])


def test_noise_bench_figures_or_the_level_it_refused():
    log = "gate_mv = 7.93e+02\nout_mv = 7.9264e+02\nvn_in_mv = 1.4334e+00\n"
    assert study.noise_values(log, "here") == {"out_mv": 792.64, "gate_mv": 793.0, "noise_mv": 1.4334}
    refused = "error: v(xdut.out) sits at 0.614202 V more than 0.01 V from 0.826693 V\n"
    values = study.noise_values(refused, "here")
    assert values["out_mv"] == pytest.approx(614.202) and values["gate_mv"] == pytest.approx(826.693)
    assert values["noise_mv"] is None and not study.noise_holds(values)
    with pytest.raises(StudyError, match="unreadable levels"):
        study.noise_values(refused.replace("0.614202", "0.61.4"), "here")
    with pytest.raises(StudyError, match="vn_in_mv 0 times"):
        study.noise_values("gate_mv = 793\nout_mv = 792\n", "here")


# report

def point(detect_ps=2500.0, out_mv=792.9):
    return {"delay": {"detect_ps": detect_ps, "comparator_ps": 1900.0, "latch_ps": detect_ps - 1900.0},
            "margin": {"edges": 1}, "trip": {"trip_mv": 130.0, "hysteresis_mv": 24.0},
            "noise": {"out_mv": out_mv, "gate_mv": 792.9, "noise_mv": 1.25}, "supply": {"active_ua": 12.6},
            "spread": {3: 120.0, 2: 140.0}}


def test_the_report_has_every_row():
    points = {("sky130", name, corner_name): point(2000.0 + k)
              for k, (name, corner_name) in enumerate((name, corner_name) for name in study.CANDIDATES
                                                      for corner_name in study.CORNERS)}
    points["sky130", "B", "ss_cold"] = point(2003.0, out_mv=139.7)
    result = study.Study(["sky130"], 2, points, {("sky130", "tt"): study.corner("sky130", "tt")},
                         {"sky130": study.added_sizes(size("sky130").table, kits.load("sky130"))}, (2000.0, 3073.5))
    text = study.report(result, "python -m bobfront.studies.comparator --kits sky130", "abc1234")
    rows = [line for line in text.split("\n") if line.startswith("| ") and not line.startswith("| candidate")]
    assert [row.split(" | ")[:3] for row in rows] == [
        ["| A, chosen", "tt", "2000"], ["| A, chosen", "ss_cold", "2001"],
        ["| B, regenerative output", "tt", "2002"], ["| B, regenerative output", "ss_cold", "2003"],
        ["| C, adaptive tail", "tt", "2004"], ["| C, adaptive tail", "ss_cold", "2005"]]
    assert all("| fires |" in row and "| 14.1 (mean 130.0) |" in row for row in rows)
    assert rows[3].endswith("| fails: OUT -653 mV from threshold |")
    assert "commit abc1234" in text and "detect_ps 2000 here against 3074" in text
    del points["sky130", "C", "tt"]["trip"]
    with pytest.raises(StudyError, match="no figure 'trip' for sky130 C tt"):
        study.report(result, "python -m bobfront.studies.comparator", "abc1234")


def test_the_run_folder_must_lie_outside_the_repository():
    with pytest.raises(StudyError, match="inside the repository"):
        study.study(["sky130"], 2, 1, ROOT / "build" / "study")
