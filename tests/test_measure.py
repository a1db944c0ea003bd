import math
import os
import re
import subprocess

import jinja2
import numpy as np
import pytest

from bobfront import ROOT

CASES = ROOT / "tests/cases"
BOLTZMANN = 1.380649e-23


def run(tmp_path, template, **values):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader([str(CASES), str(ROOT / "benches")]),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    deck = tmp_path / template.replace(".j2", "")
    deck.write_text(env.get_template(template).render(**values))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result.returncode, figures, result.stdout + result.stderr


# crossings and delays

RAMP_UP = "0 0 10n 0 20n 1.8"
RAMP_DOWN = "0 1.8 10n 1.8 20n 0"
SLOPE = "0 0 30n 0.3"


def edges(tmp_path, a, b, value=None, delay=None):
    return run(tmp_path, "measure_edges.spice.j2", a=a, b=b, tstop="40n", value=value, delay=delay)


@pytest.mark.parametrize("a, sense", [(RAMP_UP, "rise"), (RAMP_DOWN, "fall")])
def test_value_at_the_crossing(tmp_path, a, sense):
    status, figures, log = edges(tmp_path, a, SLOPE,
                                 value={"level": "0.9", "sense": sense, "start": "1n"})
    assert status == 0, log
    assert figures["level"] == pytest.approx(0.15, abs=1e-4)


def test_value_at_takes_the_first_crossing_after_start(tmp_path):
    twice = "0 0 5n 1.8 10n 0 20n 0 25n 1.8"
    status, figures, log = edges(tmp_path, twice, SLOPE,
                                 value={"level": "0.9", "sense": "rise", "start": "12n"})
    assert status == 0, log
    assert figures["level"] == pytest.approx(0.225, abs=1e-4)


@pytest.mark.parametrize("a, sense, start", [
    (RAMP_UP, "fall", "1n"),
    (RAMP_UP, "rise", "16n"),
    ("0 0 40n 0.8", "rise", "1n"),
], ids=["wrong_sense", "after_the_crossing", "never_reaches"])
def test_value_at_without_a_crossing_fails(tmp_path, a, sense, start):
    status, figures, log = edges(tmp_path, a, SLOPE,
                                 value={"level": "0.9", "sense": sense, "start": start})
    assert status != 0, log
    assert "level" not in figures
    assert "error: v(A) never crosses" in log


@pytest.mark.parametrize("b, sense, gap", [
    ("0 0 20n 0 30n 1.8", "rise", 10e-9),
    ("0 1.8 24n 1.8 26n 0", "fall", 10e-9),
    ("0 0 16n 0 16.2n 1.8", "rise", 1.1e-9),
], ids=["rise_rise", "rise_fall", "short"])
def test_delay_between_known_edges(tmp_path, b, sense, gap):
    delay = {"trigger_level": "0.9", "trigger_sense": "rise", "target_level": "0.9",
             "target_sense": sense, "start": "1n"}
    status, figures, log = edges(tmp_path, RAMP_UP, b, delay=delay)
    assert status == 0, log
    assert figures["gap"] == pytest.approx(gap, abs=1e-12)


@pytest.mark.parametrize("b, sense, message", [
    ("0 0 40n 0.5", "rise", "error: no rise of v(A)"),
    ("0 0 20n 0 30n 1.8", "fall", "error: no rise of v(A)"),
    ("0 0 5n 0 6n 1.8", "rise", "error: v(B) crosses 0.9 before v(A)"),
], ids=["target_never_crosses", "target_wrong_sense", "target_first"])
def test_delay_without_a_target_edge_fails(tmp_path, b, sense, message):
    delay = {"trigger_level": "0.9", "trigger_sense": "rise", "target_level": "0.9",
             "target_sense": sense, "start": "1n"}
    status, figures, log = edges(tmp_path, RAMP_UP, b, delay=delay)
    assert status != 0, log
    assert "gap" not in figures
    assert message in log


def crossing(time, wave, level, rising, after):
    above = wave > level
    for index in range(1, len(time)):
        if time[index] <= after or above[index] == above[index - 1] or above[index] != rising:
            continue
        share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
        return time[index - 1] + share * (time[index] - time[index - 1])
    raise AssertionError(f"no crossing of {level} after {after}")


def chain(tmp_path, target):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return run(tmp_path, "inverter_chain.spice.j2", pdk_root=pdk_root, record="chain.txt",
               target=target)


def test_delay_of_an_inverter_chain_against_the_record(tmp_path):
    status, figures, log = chain(tmp_path, "N3")
    assert status == 0, log
    record = np.loadtxt(tmp_path / "chain.txt")
    time, clock, out = record[:, 0], record[:, 1], record[:, 3]
    fall = crossing(time, out, 0.9, False, 0.5e-9) - crossing(time, clock, 0.9, True, 0.5e-9)
    rise = crossing(time, out, 0.9, True, 3e-9) - crossing(time, clock, 0.9, False, 3e-9)
    assert 5e-12 < fall < 500e-12 and 5e-12 < rise < 500e-12
    assert figures["fall_delay"] == pytest.approx(fall, abs=0.5e-12)
    assert figures["rise_delay"] == pytest.approx(rise, abs=0.5e-12)


def test_delay_of_an_inverter_chain_to_a_node_that_never_switches_fails(tmp_path):
    status, figures, log = chain(tmp_path, "VDD")
    assert status != 0, log
    assert "fall_delay" not in figures and "rise_delay" not in figures
    assert "error: no rise of v(IN)" in log


# level search and the hold check

def search(tmp_path, function, level="0.5"):
    return run(tmp_path, "level_search.spice.j2", function=function, level=level)


@pytest.mark.parametrize("function, level, found", [
    ("2 * v(IN)", "0.5", 0.25),
    ("1.8 - 2 * v(IN)", "v(SUPPLY) / 2", 0.45),
], ids=["rising", "falling"])
def test_search_finds_the_level(tmp_path, function, level, found):
    status, figures, log = search(tmp_path, function, level)
    assert status == 0, log
    assert figures["found"] == pytest.approx(found, rel=5e-6)
    assert figures["held"] == pytest.approx(0.9 if "SUPPLY" in level else 0.5, abs=1e-5)


@pytest.mark.parametrize("function", ["0.1", "0.6 + 0 * v(IN)"], ids=["below", "above"])
def test_search_without_a_crossing_fails(tmp_path, function):
    status, figures, log = search(tmp_path, function)
    assert status != 0, log
    assert "found" not in figures
    assert "does not cross" in log


@pytest.mark.parametrize("step, held", [(0.018, True), (0.022, False)], ids=["9mV", "11mV"])
def test_hold_near_limit(tmp_path, step, held):
    half = step / 2
    function = f"v(IN) + 0.05 + (v(IN) > 0.45 ? {half} : -{half})"
    status, figures, log = search(tmp_path, function)
    if held:
        assert status == 0, log
        assert abs(figures["held"] - 0.5) == pytest.approx(half, abs=1e-4)
    else:
        assert status != 0, log
        assert "held" not in figures
        assert "more than 0.01 V from 0.5 V" in log


def test_operating_point_on_the_far_side_of_a_jump_fails(tmp_path):
    # OUT jumps by 40 mV across the level, so the search ends 20 mV from it
    status, figures, log = search(tmp_path, "v(IN) + (v(IN) > 0.48 ? 0.04 : 0)")
    assert status != 0, log
    assert "held" not in figures
    assert "more than 0.01 V from 0.5 V" in log


# noise

def thermal(resistance, low, high):
    return math.sqrt(4 * BOLTZMANN * (27 + 273.15) * resistance * (high - low))


@pytest.mark.parametrize("resistance", [1e3, 4e3])
def test_noise_of_a_resistor(tmp_path, resistance):
    status, figures, log = run(tmp_path, "noise_resistor.spice.j2", resistance=f"{resistance:g}",
                               fstart="1", fstop="1meg", fspot="1k", sqrnoise=False)
    assert status == 0, log
    assert figures["vn"] == pytest.approx(thermal(resistance, 1, 1e6), rel=0.01)
    if resistance == 1e3:
        assert figures["vn"] == pytest.approx(4.07e-6, rel=0.01)
    assert figures["vn_spot_ratio"] == pytest.approx(1, rel=0.01)


def test_noise_with_sqrnoise_fails(tmp_path):
    status, figures, log = run(tmp_path, "noise_resistor.spice.j2", resistance="1k",
                               fstart="1", fstop="1meg", fspot="1k", sqrnoise=True)
    assert status != 0, log
    assert "vn" not in figures
    assert "error: sqrnoise is set" in log


def synthetic(density, slope):
    frequency = 10 ** (np.arange(121) / 20)
    spectrum = density * frequency ** slope
    return frequency, math.sqrt(np.trapezoid(spectrum ** 2, frequency))


def checks(tmp_path, density, slope, total, fspot):
    return run(tmp_path, "noise_spectrum.spice.j2", density=f"{density:.12g}", slope=slope,
               total=f"{total:.12g}", fspot=f"{fspot:.12g}")


def outcome(status, log, passes, message):
    if passes:
        assert status == 0, log
    else:
        assert status != 0, log
        assert message in log


@pytest.mark.parametrize("scale, passes", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_noise_total_against_its_spectrum(tmp_path, scale, passes):
    _, integral = synthetic(4e-9, 0)
    status, figures, log = checks(tmp_path, 4e-9, 0, scale * integral, 1e3)
    outcome(status, log, passes, "more than 30% from the integrated spectrum")
    if passes:
        assert figures["vn_integral"] == pytest.approx(integral, rel=1e-6)


@pytest.mark.parametrize("ratio, passes", [(1.95, True), (2.05, False), (0.52, True), (0.48, False)])
def test_noise_total_against_the_spot_density(tmp_path, ratio, passes):
    _, integral = synthetic(4e-9, -1)
    fspot = ratio * 4e-9 * math.sqrt(1e6) / integral
    status, figures, log = checks(tmp_path, 4e-9, -1, integral, fspot)
    outcome(status, log, passes, "times the density at")
    if passes:
        assert figures["vn_spot_ratio"] == pytest.approx(ratio, rel=1e-3)


@pytest.mark.parametrize("fspot", [0.5, 2e6], ids=["below", "above"])
def test_noise_spot_outside_the_sweep_fails(tmp_path, fspot):
    _, integral = synthetic(4e-9, 0)
    status, figures, log = checks(tmp_path, 4e-9, 0, integral, fspot)
    assert status != 0, log
    assert "lies outside the noise sweep" in log
