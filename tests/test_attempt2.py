import json
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from bobfront import ROOT, kits
from bobfront.kits import KitError
from bobfront.sizing import attempt2, corners
from bobfront.sizing.characterise import CharacteriseError
from bobfront.studies import attempt2 as study
from bobfront.studies.comparator import Run, StudyError, corner

CASES = ROOT / "tests/cases"


@pytest.fixture(scope="module")
def design():
    return attempt2.size("sky130")


@pytest.fixture(scope="module")
def tables():
    return attempt2.load_corners("sky130")


def within(measured: float, predicted: float, factor: float) -> bool:
    return predicted / factor <= measured <= predicted * factor


# corner tables

def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        attempt2.size("nokit")
    with pytest.raises(KitError, match="nokit"):
        attempt2.load_corners("nokit")


def test_missing_corner_tables_fail(tmp_path):
    with pytest.raises(KitError, match="missing"):
        attempt2.load_corners("sky130", tmp_path)


def test_garbled_corner_tables_fail(tmp_path):
    (tmp_path / "sky130_corners.json").write_text("{ not json")
    with pytest.raises(KitError, match="not readable JSON"):
        attempt2.load_corners("sky130", tmp_path)


def test_corner_tables_of_another_kit_or_maker_fail(tmp_path):
    data = json.loads((attempt2.DATA / "sky130_corners.json").read_text())
    (tmp_path / "sky130_corners.json").write_text(json.dumps({**data, "kit": "sg13g2"}))
    with pytest.raises(KitError, match="no corner tables of kit"):
        attempt2.load_corners("sky130", tmp_path)
    (tmp_path / "sky130_corners.json").write_text(json.dumps({**data, "generated_by": "by hand"}))
    with pytest.raises(KitError, match="does not say"):
        attempt2.load_corners("sky130", tmp_path)


def test_every_locked_corner_has_tables(tables):
    assert set(tables.data) == {entry["name"] for entry in corners.locked_corners("sky130")}


def test_density_inverts_vgs(tables):
    for kind, length in (("nmos", 300), ("pmos", 400), ("nmos", 2000)):
        vgs = tables.vgs("tt", kind, length, 1e-7)
        assert math.isclose(tables.density("tt", kind, length, vgs), 1e-7, rel_tol=1e-3)


def test_a_density_off_the_table_fails(tables):
    low, high = tables.span("tt", "nmos", 300)
    with pytest.raises(KitError, match="outside a corner table"):
        tables.vgs("tt", "nmos", 300, high * 1.01)
    with pytest.raises(KitError, match="outside a corner table"):
        tables.vgs("tt", "nmos", 300, low / 1.01)


def test_vgs_rises_with_density_and_body_bias(tables):
    assert tables.vgs("tt", "nmos", 600, 1e-6) > tables.vgs("tt", "nmos", 600, 1e-7)
    assert tables.vgs("tt", "nmos", 600, 1e-7, 0.3) > tables.vgs("tt", "nmos", 600, 1e-7)


def test_off_current_takes_the_nearest_length_either_way(tables):
    # 0.15 and 0.18 um leak a hundred times apart at ff_hot, so a wrong pick shows
    short, long = tables.off("ff_hot", "pmos", 150), tables.off("ff_hot", "pmos", 180)
    assert short > 20 * long
    assert tables.off("ff_hot", "pmos", 160) == short
    assert tables.off("ff_hot", "pmos", 170) == long


def test_corner_table_needs_a_rising_current():
    vgs = np.linspace(0, 1.8, 100)
    current = 1e-12 * np.exp(vgs / 0.04)
    points = corners.table(vgs, current, 0.5)
    assert points and all(a[1] < b[1] for a, b in zip(points, points[1:]))
    current[60] = current[59]
    with pytest.raises(CharacteriseError, match="does not rise"):
        corners.table(vgs, current, 0.5)
    with pytest.raises(CharacteriseError, match="does not rise"):
        corners.table(vgs, np.full(100, 1e-9), 0.5)


# sizing rules

def test_mirror_keeps_the_headroom_and_the_mismatch_floor(design, tables):
    point = {name: attempt2.operating_points(tables, name, design.table, 0.13, "VDD") for name in tables.data}
    worst = min(value["tail_less_n1_rest_mv"] for value in point.values())
    assert worst >= attempt2.HEADROOM["sky130"] * 1e3
    kind, width, length, fingers = design.table["MN1"]
    assert fingers == attempt2.MIRROR_FINGERS
    assert width * fingers / length >= attempt2.MIRROR_ASPECT_MIN
    # on SKY130 the floor sets the width, each finger at most one grid step over half of it
    grid = attempt2.FLOORPLANS["sky130"].grid
    assert attempt2.MIRROR_WIDTH_MIN <= width * fingers < attempt2.MIRROR_WIDTH_MIN + fingers * grid


def test_mirror_is_the_narrowest_that_keeps_the_headroom_on_sg13g2():
    design, tables = attempt2.size("sg13g2"), attempt2.load_corners("sg13g2")
    headroom = attempt2.HEADROOM["sg13g2"] * 1e3
    kind, width, length, fingers = design.table["MN1"]
    assert width * fingers > attempt2.MIRROR_WIDTH_MIN
    worst = min(attempt2.operating_points(tables, name, design.table, 0.13, "VDD")["tail_less_n1_rest_mv"]
                for name in tables.data)
    assert worst >= headroom
    narrower = dict(design.table, MN1=(kind, width - 20, length, fingers))
    worst = min(attempt2.operating_points(tables, name, narrower, 0.13, "VDD")["tail_less_n1_rest_mv"]
                for name in tables.data)
    assert worst < headroom


def test_pfets_off_while_blanked_are_long(design):
    for name in [*attempt2.BLANKED_OFF, *attempt2.LATCH_OFF["start_low"], *attempt2.LATCH_OFF["start_high"]]:
        kind, _, length, _ = design.table[name]
        if kind == "pmos":
            assert length >= attempt2.L_OFF_PFET, name


def test_replica_and_gate_share_their_units(design):
    assert design.table["MKR"][:3] == design.table["MKN"][:3]
    assert design.table["MRT"][:3] == design.table["MKP"][:3] == design.table["MFL"][:3]
    assert design.table["MCR"][2] == design.table["MCL"][2]


def test_gap_and_shift_have_their_sense(design):
    for name, point in design.corners.items():
        assert point["gap_mv"] > 0, name
        assert point["shift_mv"] < 0, name
        assert point["tail_less_n1_trip_mv"] > point["tail_less_n1_rest_mv"], name


def test_leakage_lists_both_latch_states(design):
    low, high = design.leakage["start_low"], design.leakage["start_high"]
    assert "MLAP" in low and "MLAP" not in high
    assert "MLBP" in high and "MLBP" not in low
    assert math.isclose(low["total"], sum(value for name, value in low.items() if name != "total"))


def test_the_pair_well_is_on_vdd_on_both_kits():
    assert attempt2.size("sky130").notes["pair_well"] == "VDD"
    assert attempt2.size("sg13g2").notes["pair_well"] == "VDD"


def test_wide_devices_come_in_fingers_no_taller_than_the_rows(design):
    for name, total in (("MT", None), ("MCR", attempt2.REPLICA_CLAMP_WIDTH), ("MEP", attempt2.EDGE_PULLUP),
                        ("MSN", attempt2.PULSER_PULLDOWN), ("MLAP", attempt2.LATCH_PULLUP)):
        kind, width, _, fingers = design.table[name]
        assert width <= attempt2.FINGER_HEIGHT[kind], name
        if total is not None:
            assert total <= width * fingers < total + fingers * attempt2.FLOORPLANS["sky130"].grid, name


def test_fingered_takes_the_fewest_fingers():
    assert attempt2._fingered("pmos", 4800, 180, 10) == ("pmos", 2400, 180, 2)
    assert attempt2._fingered("pmos", 4810, 180, 10) == ("pmos", 1610, 180, 3)
    assert attempt2._fingered("nmos", 2400, 150, 10) == ("nmos", 2400, 150, 1)


# predictions against simulation, SKY130 schematic with 4 fF on each fast node

POINTS = [("tt", "levels"), ("tt", "gap"), ("tt", "delay"), ("tt", "noise"), ("tt", "hysteresis"),
          ("ff_hot", "blanked_low"), ("ff_hot", "blanked_high")]


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    # the tests run before the build, so every other net carries the study's 1 fF for nets
    # without an extracted sum
    folder = tmp_path_factory.mktemp("attempt2")
    cell = study.candidate(attempt2.size("sky130"), {})

    def one(item):
        name, kind = item
        run = Run("sky130", "D", name, kind, None, folder / name / kind)
        return item, study.measure(run, cell, corner("sky130", name))

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, POINTS))


def test_rest_gap_matches(design, simulated):
    assert within(simulated["tt", "gap"]["gap_mv"], design.corners["tt"]["gap_mv"], 1.5)


def test_trip_shift_matches_in_sense_and_size(design, simulated):
    shift = simulated["tt", "levels"]["trip_dc_mv"] - 130
    assert shift < 0
    assert within(-shift, -design.corners["tt"]["shift_mv"], 2)


def test_headroom_at_rest_and_trip_matches(design, simulated):
    levels = simulated["tt", "levels"]
    rest = (levels["tail_rest_v"] - levels["n1_rest_v"]) * 1e3
    trip = (levels["tail_trip_v"] - levels["n1_trip_v"]) * 1e3
    assert within(rest, design.corners["tt"]["tail_less_n1_rest_mv"], 1.3)
    assert within(trip, design.corners["tt"]["tail_less_n1_trip_mv"], 1.3)
    assert trip > rest


def test_delay_terms_match(design, simulated):
    delay, predicted = simulated["tt", "delay"], design.corners["tt"]
    for term in ("t_tail_ps", "t_out_ps", "t_gate_ps", "t_logic_ps"):
        assert within(delay[term], predicted[term], 2), term


def test_noise_by_device_matches(design, simulated):
    noise = simulated["tt", "noise"]
    devices = noise["devices"]
    assert within(noise["vn_in_mv"], design.noise["total"], 1.5)
    for group in (("MP1", "MP2"), ("MN1", "MN2"), ("MCL",)):
        measured = math.sqrt(sum(devices[name] ** 2 for name in group))
        predicted = math.sqrt(sum(design.noise[name] ** 2 for name in group))
        assert within(measured, predicted, 2), group


def test_hysteresis_and_current_match(design, simulated):
    assert within(simulated["tt", "hysteresis"]["hysteresis_mv"], design.corners["tt"]["hysteresis_mv"], 2)
    assert within(simulated["tt", "levels"]["active_ua"], design.corners["tt"]["active_ua"], 1.2)


def test_leakage_matches_in_both_latch_states(design, simulated):
    for state in ("start_low", "start_high"):
        run = simulated["ff_hot", f"blanked_{state.split('_')[1]}"]
        assert within(run["blanked_na"], design.leakage[state]["total"], 2), state
    assert simulated["ff_hot", "blanked_high"]["start_v"] > 1.5
    assert simulated["ff_hot", "blanked_low"]["start_v"] < 0.3


# the study's own parts

def test_wiring_puts_the_budget_on_fast_nodes_and_the_tile_elsewhere():
    text = study.render(kits.load("sky130"), attempt2.size("sky130").table, "TAIL")
    wired = study.add_wiring(text, {"vq": 3.3, "out": 99.0})
    assert "CWIRE_OUT OUT VSS 4f" in wired
    assert "CWIRE_VQ VQ VSS 3.3f" in wired
    assert "CWIRE_VCL VCL VSS 1f" in wired
    assert "CWIRE_VSS" not in wired


def test_wiring_needs_every_fast_node():
    text = study.render(kits.load("sky130"), attempt2.size("sky130").table, "TAIL").replace("EDGE", "EDGX")
    with pytest.raises(StudyError, match="EDGE"):
        study.add_wiring(text, {})


def test_worst_corners_pick_either_order():
    points = {("k", "a"): {"trip": {"trip_mv": 95.0}, "gap": {"gap_mv": 60.0}},
              ("k", "b"): {"trip": {"trip_mv": 170.0}, "gap": {"gap_mv": 40.0}}}
    assert study.worst_corners(points, "k", ["a", "b"]) == {"trip": "b", "gap": "b"}
    assert study.worst_corners(points, "k", ["b", "a"]) == {"trip": "b", "gap": "b"}
    points["k", "a"]["trip"]["trip_mv"] = 89.0
    points["k", "a"]["gap"]["gap_mv"] = 39.0
    assert study.worst_corners(points, "k", ["a", "b"]) == {"trip": "a", "gap": "a"}
    assert study.worst_corners(points, "k", ["b", "a"]) == {"trip": "a", "gap": "a"}


def test_a_corner_without_start_is_the_worst_trip():
    points = {("k", "a"): {"trip": {"trip_mv": None}, "gap": {"gap_mv": 60.0}},
              ("k", "b"): {"trip": {"trip_mv": 130.0}, "gap": {"gap_mv": 50.0}}}
    assert study.worst_corners(points, "k", ["b", "a"])["trip"] == "a"


def test_spread_counts_missing_samples_and_needs_two():
    mean, sigma, missing = study.spread([1.0, 3.0, None])
    assert (mean, missing) == (2.0, 1) and math.isclose(sigma, math.sqrt(2))
    with pytest.raises(StudyError, match="too few"):
        study.spread([1.0, None])


def test_device_noise_reads_both_namings_and_takes_the_total(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text("inoise_total = 1.0e-03\n"
                    "inoise_total.m.xdut.xmn2.msky130_fd_pr__nfet_01v8.id = 4.0e-04\n"
                    "inoise_total.m.xdut.xmn2.msky130_fd_pr__nfet_01v8 = 5.0e-04\n"
                    "inoise_total_n.xdut.xmp1.nsg13_lv_pmos = 3.0e-04\n"
                    "inoise_total_n.xdut.xmp1.nsg13_lv_pmos_flicker = 2.0e-04\n")
    assert study.device_noise(path) == {"MN2": pytest.approx(0.5), "MP1": pytest.approx(0.3)}


@pytest.mark.parametrize("text", ["inoise_total = 1e-3\n",
                                  "inoise_total.m.xdut.xmn2.msky130_fd_pr__nfet_01v8 = 5.0e-0x4\n"])
def test_device_noise_refuses_an_empty_or_garbled_summary(tmp_path, text):
    path = tmp_path / "devices.txt"
    path.write_text(text)
    with pytest.raises(StudyError):
        study.device_noise(path)


def test_device_noise_refuses_a_missing_summary(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        study.device_noise(tmp_path / "devices.txt")


def test_noise_bench_without_its_noise_line_fails():
    with pytest.raises(StudyError, match="noise line"):
        study.with_device_noise("* no noise here\n")


def test_run_folder_inside_the_repository_is_refused():
    with pytest.raises(StudyError, match="inside the repository"):
        study.study(["sky130"], 2, 1, ROOT / "build" / "attempt2")
