import json
import math
import re

import numpy as np
import pytest

from bobfront import ROOT, kits
from bobfront.sizing import characterise
from bobfront.sizing import kitdata
from bobfront.sizing.characterise import Bench, CharacteriseError

CASES = ROOT / "tests/cases"
PDK = characterise.pdk_root()
THERMAL = characterise.thermal_voltage(27.0)


def bench(kit_name, kind):
    return Bench(kits.load(kit_name), kind)


def operating_point(test_bench, folder, body, probes, extra=()):
    """Values of the devices at their operating point, each printed under a short name."""
    control = ["op", *(f"let {name} = {probe}" for name, probe in probes.items()), f"print {' '.join(probes)}", *extra]
    log = characterise.simulate(test_bench.kit.name, folder, *characterise.TYPICAL, [test_bench.rail(), *body], control)
    return log, characterise.read_values(log, list(probes))


def shown(log, name):
    """A model parameter as showmod prints it."""
    found = re.findall(rf"^\s*{name}\s+(\S+)\s*$", log, re.M)
    assert len(found) == 1, f"showmod printed {name} {len(found)} times"
    return float(found[0])


# loader

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_the_committed_figures_load(kit_name):
    data = kitdata.load(kit_name)
    assert data["generated_by"] == f"python -m bobfront.sizing.characterise --kit {kit_name}"
    assert data["corner"]["vdd_v"] == kits.load(kit_name).vdd
    assert {"nmos", "pmos"} <= set(data["devices"])


def test_an_unknown_kit_is_refused():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kitdata.load("nokit")


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(kits.KitError, match="missing"):
        kitdata.load("sky130", tmp_path)


def test_a_garbled_file_is_refused(tmp_path):
    (tmp_path / "sky130.json").write_text('{"kit": "sky130", "devices": {"nmos": ')
    with pytest.raises(kits.KitError, match="not readable JSON"):
        kitdata.load("sky130", tmp_path)


def change(data, kind, keys, value):
    table = data["devices"][kind]
    for key in keys[:-1]:
        table = table[key]
    if value is None:
        del table[keys[-1]]
    else:
        table[keys[-1]] = value


@pytest.mark.parametrize("kind, keys, value, message", [
    ("nmos", ("cox_f_per_m2",), None, "no cox_f_per_m2"),
    ("pmos", ("junction", "area_f_per_m2"), "1e-3", "not a positive number"),
    ("pmos", ("mismatch", "a_vt_mv_um"), True, "not a positive number"),
    ("nmos", ("inversion", "n"), -1.4, "not a positive number"),
    ("nmos", ("flicker", "kf_v2_m2"), float("nan"), "not a positive number"),
    ("pmos", ("vth",), [], "no threshold voltages"),
    ("nmos", ("inversion", "table"), [[1e-9, 0.01, 25.0]], "not four numbers"),
    ("nmos", ("off", 0, "i_off_a_per_um"), None, "no i_off_a_per_um"),
    ("pmos", ("off", 3, "i_off_a_per_um"), "4e-11", "not a positive number"),
    ("nmos", ("off", 1, "i_off_a_per_um"), -1.3e-13, "not a positive number"),
    ("pmos", ("off", 2, "i_off_a_per_um"), 0.0, "not a positive number"),
    ("nmos", ("off", 2, "i_off_a_per_um"), float("nan"), "not a positive number"),
    ("pmos", ("off", 1, "l_um"), None, "no l_um"),
    ("nmos", ("off", 3, "vds_v"), -1.98, "not a positive number"),
    ("pmos", ("off", 2, "temp_c"), "85", "not a number"),
    ("nmos", ("off", 0, "process"), 1, "not a name"),
    ("pmos", ("off",), [], "no off currents"),
    ("nmos", ("off",), None, "no off currents"),
], ids=["missing", "string", "bool", "negative", "nan", "no_vth", "short_row", "off_missing", "off_string",
        "off_negative", "off_zero", "off_nan", "off_no_length", "off_negative_vds", "off_garbled_temperature",
        "off_no_process", "off_empty", "no_off"])
def test_a_bad_figure_is_refused(tmp_path, kind, keys, value, message):
    data = kitdata.load("sky130")
    change(data, kind, keys, value)
    (tmp_path / "sky130.json").write_text(json.dumps(data))
    with pytest.raises(kits.KitError, match=message):
        kitdata.load("sky130", tmp_path)


def test_a_cold_corner_and_a_tiny_off_current_load(tmp_path):
    data = kitdata.load("sky130")
    change(data, "nmos", ("off", 0, "temp_c"), -40.0)
    change(data, "pmos", ("off", 1, "i_off_a_per_um"), 1e-30)
    (tmp_path / "sky130.json").write_text(json.dumps(data))
    loaded = kitdata.load("sky130", tmp_path)
    assert loaded["devices"]["nmos"]["off"][0]["temp_c"] == -40.0
    assert loaded["devices"]["pmos"]["off"][1]["i_off_a_per_um"] == 1e-30


@pytest.mark.parametrize("field, value, message", [
    ("kit", "sg13g2", "not 'sky130'"),
    ("generated_by", "by hand", "does not say"),
])
def test_a_file_of_another_origin_is_refused(tmp_path, field, value, message):
    data = kitdata.load("sky130")
    data[field] = value
    (tmp_path / "sky130.json").write_text(json.dumps(data))
    with pytest.raises(kits.KitError, match=message):
        kitdata.load("sky130", tmp_path)


def test_no_characterisation_for_an_unknown_kit():
    with pytest.raises(kits.KitError, match="nokit"):
        characterise.setup_of("nokit")


# parsing

def test_values_are_read_from_a_log():
    values = characterise.read_values((CASES / "characterise_values.out").read_text(), ["ig1", "ig2"])
    assert values["ig1"] == pytest.approx(-2.485069443e-07, rel=1e-9, abs=0)
    assert values["ig2"] == pytest.approx(-4.949191583e-07, rel=1e-9, abs=0)
    assert characterise.read_values("op1.cj = 2.5e-15\n", ["cj"]) == {"cj": 2.5e-15}


@pytest.mark.parametrize("log, message", [
    ("ig1 = 1e-7\n", "prints ig2 0 times"),
    ("ig1 = 1e-7\nig2 = 2e-7\nig2 = 2e-7\n", "prints ig2 2 times"),
    ("ig1 = 1e-7\nig2 = 2.1e-7e\n", "not a number"),
    ("ig1 = 1e-7\nig2 = nan\n", "not finite"),
], ids=["missing", "twice", "garbled", "nan"])
def test_a_bad_value_is_refused(log, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_values(log, ["ig1", "ig2"])


def test_a_table_is_read_by_column():
    table = characterise.read_table(CASES / "characterise_sweep.dat", ["i(vd2)", "i(Vd1)"])
    assert table["scale"][[0, -1]] == pytest.approx([-0.3, -0.28])
    assert table["i(Vd1)"][2] == pytest.approx(-1.0949574580e-14, rel=1e-9, abs=0)
    assert table["i(vd2)"][2] == pytest.approx(-1.0954778751e-14, rel=1e-9, abs=0)


@pytest.mark.parametrize("text, names, message", [
    (None, ["i(vd1)"], "missing"),
    ((CASES / "characterise_garbled.dat").read_text(), ["i(vd1)"], "line 4: '-1.09495Note:74580e-14' is not a number"),
    ((CASES / "characterise_sweep.dat").read_text(), ["i(vd3)"], "no column i\\(vd3\\)"),
    (" v-sweep i(vd1)\n0 1e-12\n0.005\n", ["i(vd1)"], "line 3 has 1 values for 2 columns"),
    (" v-sweep i(vd1)\n0 1e-12\n", ["i(vd1)"], "1 rows, too few"),
], ids=["missing", "garbled", "no_column", "short_row", "one_row"])
def test_a_bad_table_is_refused(tmp_path, text, names, message):
    path = tmp_path / "sweep.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_table(path, names)


def test_an_error_in_the_log_is_found():
    found = characterise.errors((CASES / "characterise_error.out").read_text())
    assert found and found[0].startswith("Error: unknown subckt")
    assert characterise.errors((CASES / "characterise_values.out").read_text()) == []


def test_a_failed_run_raises(tmp_path):
    nmos = bench("sky130", "nmos")
    body = [nmos.rail(), "X1 s s s s sky130_fd_pr__nfet_01v9 w=1 l=0.15"]
    with pytest.raises(CharacteriseError, match="unknown subckt"):
        characterise.simulate("sky130", tmp_path, *characterise.TYPICAL, body, ["op"])


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacteriseError, match="not on the PATH"):
        characterise.simulate("sky130", tmp_path / "run", *characterise.TYPICAL, ["Vrail s 0 0"], ["op"])


def test_a_missing_model_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for kit_name in ("sky130", "sg13g2"):
        with pytest.raises(CharacteriseError, match="is missing"):
            characterise.model_lines(kit_name, "tt")
    with pytest.raises(CharacteriseError, match="psp103.osdi is missing"):
        characterise.init_lines("sg13g2")


def test_the_model_sections():
    mismatch = characterise.model_lines("sky130", "mismatch")
    assert ".param MC_MM_SWITCH=1" in mismatch
    assert mismatch[-1] == f".include {PDK}/sky130A/libs.tech/combined/continuous/models_fet.spice"
    assert not any("models_bjt" in line or "corners/" in line for line in mismatch)
    assert any(line.endswith("continuous/parameters_fet_ss.spice") for line in characterise.model_lines("sky130", "ss"))
    assert any(line.endswith("continuous/parameters_fet_ff.spice") for line in characterise.model_lines("sky130", "ff"))
    assert characterise.model_lines("sg13g2", "ff")[0].endswith("cornerMOSlv.lib mos_ff")
    assert characterise.model_lines("sg13g2", "mismatch") == \
        [f".lib {PDK}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch"]


def test_a_run_folder_in_the_repository_is_refused():
    with pytest.raises(CharacteriseError, match="inside the repository"):
        characterise.characterise("sky130", ROOT / "build/charz")


# cards

def test_pmos_cards_hang_from_the_supply():
    pmos, nmos = bench("sky130", "pmos"), bench("sg13g2", "nmos")
    assert pmos.rail() == "Vrail s 0 dc 1.8"
    assert pmos.source("Vgs", "g", 0.5, ac=True) == "Vgs s g dc 0.5 ac 1"
    assert nmos.source("Vgs", "g", 0.5) == "Vgs g s dc 0.5"
    assert nmos.device("1", "d", "g", 2, 0.5, 1, 5) == \
        "X1 d g s s sg13_lv_nmos w=2u l=0.5u ad=1p as=1p pd=5u ps=5u"
    assert pmos.device("1", "d", "g", 2, 0.5, 1, 5) == \
        "X1 d g s s sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=1 as=1 pd=5 ps=5"


# figures on curves we know

def test_a_crossing_is_interpolated():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    assert characterise.rising_crossing(x, np.array([0.0, 1.0, 3.0, 4.0]), 2.0) == pytest.approx(1.5)
    assert characterise.rising_crossing(x, np.array([0.0, 1.0, 3.0, 4.0]), 4.0) == pytest.approx(3.0)


@pytest.mark.parametrize("target, message", [(4.001, "stays below"), (-0.001, "already at or above")],
                         ids=["above_the_top", "below_the_start"])
def test_a_crossing_off_the_curve_fails(target, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.rising_crossing(np.arange(4.0), np.array([0.0, 1.0, 3.0, 4.0]), target)


def exponential(vgs, threshold, width, length, n=1.4):
    return characterise.VTH_CURRENT * width / length * np.exp((vgs - threshold) / (n * THERMAL))


def test_the_constant_current_threshold():
    vgs = np.arange(0, 1.0, 0.005)
    assert characterise.constant_current_threshold(vgs, exponential(vgs, 0.4321, 1.0, 0.15), 1.0, 0.15) == \
        pytest.approx(0.4321, abs=1e-6)


def test_a_backward_current_fails():
    vgs = np.arange(0, 1.0, 0.005)
    with pytest.raises(CharacteriseError, match="flows backwards"):
        characterise.constant_current_threshold(vgs, -exponential(vgs, 0.4, 1.0, 0.15), 1.0, 0.15)


def ekv(vgs, n, specific, width, length, leakage=1e-15):
    """The EKV charge model in saturation: IC = q² + q, with Vgs - VT0 = n·UT·(2q + ln q)."""
    charge = np.logspace(-7, 1.5, 4000)
    drive = n * THERMAL * (2 * charge + np.log(charge))
    current = specific * width / length * (charge ** 2 + charge)
    return np.exp(np.interp(vgs - 0.4, drive, np.log(current))) + leakage


def test_gm_over_id_follows_the_ekv_model():
    vgs = np.arange(-0.3, 1.2, 0.005)
    curve = characterise.inversion(vgs, ekv(vgs, 1.35, 4e-7, 2.0, 0.5), 2.0, 0.5, 27.0)
    assert curve["gm_id_weak_per_v"] == pytest.approx(1 / (1.35 * THERMAL), rel=0.01)
    assert curve["n"] == pytest.approx(1.35, rel=0.01)
    assert curve["i_spec_a"] == pytest.approx(4e-7, rel=0.02, abs=0)
    for density, coefficient, gm_id, _ in curve["table"]:
        charge = (math.sqrt(1 + 4 * coefficient) - 1) / 2
        if density > 1e-12:
            assert gm_id == pytest.approx(1 / (1.35 * THERMAL * (1 + charge)), rel=0.02)


def profile(vgs, bumps):
    """gm/Id of 1 /V with the given Gaussian bumps (centre, height, width), and its current."""
    gm_id = 1 + sum(height * np.exp(-((vgs - centre) / width) ** 2) for centre, height, width in bumps)
    return gm_id, 1e-14 * np.exp(np.cumsum(gm_id) * (vgs[1] - vgs[0]))


@pytest.mark.parametrize("bumps", [
    [(0.4, 30.0, 0.3), (0.9, 20.0, 0.3)],
    [(0.4, 20.0, 0.3), (0.9, 30.0, 0.3)],
], ids=["first", "second"])
def test_the_weak_inversion_value_is_the_greatest(bumps):
    vgs = np.arange(-0.3, 1.8, 0.002)
    gm_id, current = profile(vgs, bumps)
    curve = characterise.inversion(vgs, current + 1e-20, 2.0, 0.5, 27.0)
    assert curve["gm_id_weak_per_v"] == pytest.approx(gm_id.max(), rel=0.002)


@pytest.mark.parametrize("n, message", [(0.99, "above the thermal limit"), (1.01, None)],
                         ids=["just_below_one", "just_above_one"])
def test_gm_over_id_above_the_thermal_limit_fails(n, message):
    vgs = np.arange(-0.3, 1.2, 0.005)
    current = ekv(vgs, n, 4e-7, 2.0, 0.5)
    if message is None:
        assert characterise.inversion(vgs, current, 2.0, 0.5, 27.0)["n"] == pytest.approx(n, rel=0.01)
    else:
        with pytest.raises(CharacteriseError, match=message):
            characterise.inversion(vgs, current, 2.0, 0.5, 27.0)


def test_a_sweep_that_hardly_rises_above_its_leakage_fails():
    vgs = np.arange(0, 1.0, 0.005)
    with pytest.raises(CharacteriseError, match="does not rise 100 times"):
        characterise.inversion(vgs, 1e-12 * np.linspace(1, 99, len(vgs)), 2.0, 0.5, 27.0)


def test_a_curve_that_stays_in_weak_inversion_fails():
    vgs = np.arange(-0.3, 0.2, 0.005)
    with pytest.raises(CharacteriseError, match="stays below"):
        characterise.inversion(vgs, ekv(vgs, 1.35, 4e-7, 2.0, 0.5), 2.0, 0.5, 27.0)


def test_a_curve_still_rising_at_its_floor_fails():
    vgs = np.arange(-0.3, 1.2, 0.005)
    with pytest.raises(CharacteriseError, match="still rises"):
        characterise.inversion(vgs, ekv(vgs, 1.35, 4e-7, 2.0, 0.5, leakage=0), 2.0, 0.5, 27.0)


def linear_region(vgs, threshold, beta, vds=0.05, theta=0.8, edge=0.01):
    """A linear-region current with a smooth turn-on and mobility degradation."""
    drive = edge * np.log1p(np.exp((vgs - threshold - vds / 2) / edge))
    return beta * vds * drive / (1 + theta * drive)


@pytest.mark.parametrize("threshold", [0.35, 0.62])
def test_the_peak_gm_threshold_follows_a_shift(threshold):
    vgs = np.arange(0, 1.8, 0.005)
    base, _ = characterise.max_gm_threshold(vgs, linear_region(vgs, 0.45, 1e-3), 0.05)
    shifted, gm = characterise.max_gm_threshold(vgs, linear_region(vgs, threshold, 1e-3), 0.05)
    assert base == pytest.approx(0.45, abs=0.015)
    assert shifted - base == pytest.approx(threshold - 0.45, abs=2e-4)
    scaled, scaled_gm = characterise.max_gm_threshold(vgs, 1.01 * linear_region(vgs, threshold, 1e-3), 0.05)
    assert scaled == pytest.approx(shifted, abs=1e-6)
    assert scaled_gm / gm == pytest.approx(1.01, rel=1e-6)


@pytest.mark.parametrize("vgs, message", [
    (np.arange(0, 0.44, 0.005), "still rises at the end"),
    (np.arange(0.6, 1.8, 0.005), "peaks at the start"),
], ids=["rising", "falling"])
def test_a_gm_peak_off_the_sweep_fails(vgs, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.max_gm_threshold(vgs, linear_region(vgs, 0.45, 1e-3), 0.05)


def test_pelgrom_coefficients_of_known_pairs():
    offsets = np.array([1, -1, 2, -2, 0.5, -0.5]) * 1e-3
    vth = [value for offset in offsets for value in (0.5 + offset / 2, 0.5 - offset / 2)]
    beta = [value for offset in offsets for value in (1 + offset, 1 - offset)]
    result = characterise.pelgrom(vth, beta, 2.0, 0.5)
    sigma = np.std(offsets, ddof=1)
    assert result["sigma_dvth_mv"] == pytest.approx(sigma * 1e3)
    assert result["a_vt_mv_um"] == pytest.approx(sigma * 1e3)
    assert result["sigma_dbeta_pct"] == pytest.approx(2 * sigma * 100)
    order = [k ^ 1 for k in range(len(vth))]
    swapped = characterise.pelgrom([vth[k] for k in order], [beta[k] for k in order], 2.0, 0.5)
    assert swapped["a_vt_mv_um"] == pytest.approx(result["a_vt_mv_um"])
    assert swapped["a_beta_pct_um"] == pytest.approx(result["a_beta_pct_um"])


@pytest.mark.parametrize("count, message", [(2, "too few"), (5, "whole pairs"), (4, None)],
                         ids=["one_pair", "odd", "two_pairs"])
def test_pelgrom_needs_whole_pairs(count, message):
    values = [0.5 + 0.001 * k for k in range(count)]
    if message is None:
        assert characterise.pelgrom(values, values, 1.0, 1.0)["pairs"] == 2
    else:
        with pytest.raises(CharacteriseError, match=message):
            characterise.pelgrom(values, values, 1.0, 1.0)


def test_off_current_per_width():
    assert characterise.off_current(3e-13, 1.5, "off") == pytest.approx(2e-13, rel=1e-12, abs=0)
    assert characterise.off_current(1e-30, 1.0, "off") == 1e-30
    for current in (0.0, -1e-30):
        with pytest.raises(CharacteriseError, match="zero or flowing backwards"):
            characterise.off_current(current, 1.0, "off")


def test_capacitance_from_the_ac_current():
    assert characterise.capacitance(-2 * math.pi * 1e6 * 1e-15, 1e6, "drain") == pytest.approx(1e-15, rel=1e-9, abs=0)
    with pytest.raises(CharacteriseError, match="not a capacitance"):
        characterise.capacitance(2 * math.pi * 1e6 * 1e-15, 1e6, "drain")


def test_junction_from_three_diffusions():
    (area, perimeter), (wider, _), (_, longer) = characterise.JUNCTION_DIFFUSIONS
    base = 1e-15 + 1e-3 * area * 1e-12 + 5e-11 * perimeter * 1e-6
    result = characterise.junction(base, base + 1e-3 * (wider - area) * 1e-12,
                                   base + 5e-11 * (longer - perimeter) * 1e-6)
    assert result["area_f_per_m2"] == pytest.approx(1e-3, rel=1e-9, abs=0)
    assert result["perimeter_f_per_m"] == pytest.approx(5e-11, rel=1e-9, abs=0)
    with pytest.raises(CharacteriseError, match="does not grow"):
        characterise.junction(base, base - 1e-16, base + 1e-16)


def test_flicker_from_a_known_spectrum():
    frequency = 10.0 ** np.arange(3, 9)
    density = np.sqrt(1e-9 / frequency + 1e-16)
    result = characterise.flicker(frequency, density, 2.0, 0.5)
    assert result["svg_v2_per_hz"] == pytest.approx(1e-12, rel=1e-4, abs=0)
    assert result["slope"] == pytest.approx(1.0, rel=1e-4)
    assert result["kf_v2_m2"] == pytest.approx(1e-12 * 1e-12 * 1e3, rel=1e-4, abs=0)


@pytest.mark.parametrize("frequency, density, message", [
    (10.0 ** np.arange(3, 9), np.full(6, 1e-8), "does not fall"),
    (10.0 ** np.arange(4, 9), np.sqrt(1e-9 / 10.0 ** np.arange(4, 9) + 1e-16), "no point at 1000 Hz"),
], ids=["white", "no_point"])
def test_a_flicker_spectrum_without_flicker_fails(frequency, density, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.flicker(frequency, density, 2.0, 0.5)


# figures against a hand calculation or a second simulation

def test_threshold_and_gm_over_id_of_the_sky130_pfet(tmp_path):
    pmos = bench("sky130", "pmos")
    sweep = characterise.sweep_run(pmos, tmp_path / "sweep", characterise.TYPICAL)
    (width, length), current = sweep["sizes"][0], sweep["currents"][0]
    vth = characterise.constant_current_threshold(sweep["vgs"], current, width, length)
    curve = characterise.inversion(sweep["vgs"], sweep["currents"][-1], *characterise.INVERSION_SIZE, 27.0)
    assert 0.5 < curve["gm_id_weak_per_v"] * THERMAL < 1

    # the inversion device at 1 uA per square, from its gm/Id table
    width_over_length = characterise.INVERSION_SIZE[0] / characterise.INVERSION_SIZE[1]
    density, _, gm_id, vgs = curve["table"][[round(row[0], 12) for row in curve["table"]].index(1e-6)]
    body = [pmos.source("Vg1", "g1", vth), pmos.source("Vd1", "d1", pmos.vdd / 2),
            pmos.device("1", "d1", "g1", width, length),
            pmos.source("Vg2", "g2", vgs), pmos.source("Vd2", "d2", pmos.vdd / 2),
            pmos.device("2", "d2", "g2", *characterise.INVERSION_SIZE)]
    _, values = operating_point(pmos, tmp_path / "op", body, {
        "id1": "abs(i(vd1))", "id2": "abs(i(vd2))", "gm2": pmos.probe("2", "gm")})
    assert values["id1"] == pytest.approx(characterise.VTH_CURRENT * width / length, rel=0.01, abs=0)
    assert values["id2"] == pytest.approx(density * width_over_length, rel=0.01, abs=0)
    assert gm_id == pytest.approx(values["gm2"] / values["id2"], rel=0.01)


@pytest.mark.parametrize("kit_name, kind", [("sky130", "nmos"), ("sg13g2", "pmos")])
def test_off_current_against_two_devices(tmp_path, kit_name, kind):
    test_bench = bench(kit_name, kind)
    vds = characterise.FAST_SUPPLY * test_bench.vdd
    typical = characterise.off_run(test_bench, tmp_path / "tt", characterise.TYPICAL, test_bench.vdd)
    fast = characterise.off_run(test_bench, tmp_path / "ff", characterise.FAST_HOT, vds)
    assert [record["l_um"] for record in fast] == list(characterise.SETUPS[kit_name].lengths)
    for cool, hot in zip(typical, fast):
        assert hot["i_off_a_per_um"] > cool["i_off_a_per_um"]

    # The models' leakage per um changes with W, so W = 2 um is two 1 um devices on one meter.
    width, length = fast[0]["w_um"], fast[0]["l_um"]
    body = [test_bench.rail(), test_bench.source("Vgs", "g", 0), test_bench.source("Vds", "dd", vds),
            "Vmeter dd d dc 0", test_bench.device("1", "d", "g", width, length),
            test_bench.device("2", "d", "g", width, length)]
    log = characterise.simulate(kit_name, tmp_path / "op", *characterise.FAST_HOT, body,
                                ["op", "let id = i(vmeter)", "print id"], characterise.OFF_OPTIONS)
    current = characterise.read_values(log, ["id"])["id"] * (1 if kind == "nmos" else -1)
    assert current == pytest.approx(2 * width * fast[0]["i_off_a_per_um"], rel=0.02, abs=0)


def test_cox_of_the_sky130_nfet(tmp_path):
    nmos = bench("sky130", "nmos")
    cox = characterise.cox_run(nmos, tmp_path / "cox")
    body = [item for k, length in enumerate(characterise.COX_LENGTHS, start=1)
            for item in (nmos.source(f"Vg{k}", f"g{k}", nmos.vdd),
                         nmos.device(f"{k}", "s", f"g{k}", characterise.COX_WIDTH, length))]
    log, values = operating_point(nmos, tmp_path / "op", body, {
        "cgg1": nmos.probe("1", "cgg"), "cgg2": nmos.probe("2", "cgg")}, [f"showmod m.x1.m{nmos.model} : toxe"])
    area = characterise.COX_WIDTH * (characterise.COX_LENGTHS[1] - characterise.COX_LENGTHS[0]) * 1e-12
    assert cox == pytest.approx((values["cgg2"] - values["cgg1"]) / area, rel=0.02, abs=0)

    # the inversion charge sits below the interface, so Cox is a little under eps/toxe
    assert 0.85 < cox / (characterise.EPSILON_OX / shown(log, "toxe")) < 1.0


def test_junction_of_the_sky130_pfet(tmp_path):
    pmos = bench("sky130", "pmos")
    result = characterise.junction_run(pmos, tmp_path / "junction")
    body = [pmos.source("Vd1", "d1", 0), pmos.device("1", "d1", "s", *characterise.JUNCTION_SIZE, 1, 5)]
    log, _ = operating_point(pmos, tmp_path / "op", body, {"cdd": pmos.probe("1", "cdd")},
                             [f"showmod m.x1.m{pmos.model} : cjd cjswd"])
    assert result["area_f_per_m2"] == pytest.approx(shown(log, "cjd"), rel=0.02, abs=0)
    assert result["perimeter_f_per_m"] == pytest.approx(shown(log, "cjswd"), rel=0.02, abs=0)


def test_junction_of_the_sg13g2_nfet(tmp_path):
    nmos = bench("sg13g2", "nmos")
    result = characterise.junction_run(nmos, tmp_path / "junction")
    (area, perimeter), width = characterise.JUNCTION_DIFFUSIONS[0], characterise.JUNCTION_SIZE[0]
    body = [nmos.source("Vd1", "d1", 0), nmos.device("1", "d1", "s", *characterise.JUNCTION_SIZE, area, perimeter)]
    _, values = operating_point(nmos, tmp_path / "op", body, {
        "bottom": nmos.probe("1", "cjdbot"), "edge": nmos.probe("1", "cjdsti")})

    # PSP counts the STI edge as pd less the gate edge
    assert result["area_f_per_m2"] == pytest.approx(values["bottom"] / (area * 1e-12), rel=0.02, abs=0)
    assert result["perimeter_f_per_m"] == pytest.approx(values["edge"] / ((perimeter - width) * 1e-6), rel=0.02, abs=0)


def test_flicker_of_the_sg13g2_nfet(tmp_path):
    nmos = bench("sg13g2", "nmos")
    result = characterise.noise_run(nmos, tmp_path / "noise", 0.35)
    width, length = characterise.FLICKER_SIZE
    body = [nmos.source("Vgs", "g", 0.35), nmos.source("Vds", "d", nmos.vdd / 2),
            nmos.device("1", "d", "g", width, length)]
    _, values = operating_point(nmos, tmp_path / "op", body, {"flicker": nmos.probe("1", "sqrtsff")})
    assert result["svg_v2_per_hz"] == pytest.approx(values["flicker"] ** 2, rel=0.03, abs=0)
    assert result["kf_v2_m2"] == pytest.approx(result["svg_v2_per_hz"] * width * length * 1e-12 * 1e3, rel=1e-9, abs=0)


def test_mismatch_of_the_sky130_nfet(tmp_path):
    text = (PDK / "sky130A/libs.tech/combined/continuous/models_global.spice").read_text()
    single = float(re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*(\S+)", text)[1])
    result = characterise.mismatch_run(bench("sky130", "nmos"), tmp_path / "mismatch")
    for size in result["sizes"]:
        width, length = size["w_um"], size["l_um"]
        # the card scales its threshold draw with size
        scale = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
        assert size["a_vt_mv_um"] == pytest.approx(math.sqrt(2) * single * scale * 1e3, rel=0.2)
        assert size["a_beta_pct_um"] < 0.3


def test_mismatch_of_the_sg13g2_pfet(tmp_path):
    text = (PDK / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib").read_text()
    card = {name: float(value) for name, value in re.findall(r"sg13g2_lv_pmos_(\w+)_mm\s*=\s*(\S+)", text)}
    result = characterise.mismatch_run(bench("sg13g2", "pmos"), tmp_path / "mismatch")
    for size in result["sizes"]:
        area = size["w_um"] * size["l_um"]
        assert size["a_vt_mv_um"] == pytest.approx(math.sqrt(2) * card["delvto"] * 1e3, rel=0.2)

        # the mobility draw goes with area, the width and length draws are absolute
        single = math.sqrt(card["factuo"] ** 2 / area + (card["dw"] * 1e6 / size["w_um"]) ** 2
                           + (card["dl"] * 1e6 / size["l_um"]) ** 2)
        assert size["a_beta_pct_um"] == pytest.approx(math.sqrt(2) * single * 100 * math.sqrt(area), rel=0.25)
