import re
import subprocess

import jinja2
import pytest

from bobfront import ROOT, build

CASES = ROOT / "tests/cases"
BENCHES = ["supply", "trip", "trip_fine", "trip_dc", "hysteresis", "delay", "noise", "blanked", "recharge", "clk_low"]
DUT = "Xdut ANODE VQ VREF VBP BLANK CLK START VDD 0 spad_frontend"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    out = tmp_path_factory.mktemp("sky130")
    made = build.build("sky130", out, layout=False)
    return {path.name: path.read_text() for path in made if path.parent.name == "benches"}


def control_lines(text):
    lines = [line.strip() for line in text.splitlines()]
    begin, end = lines.index(".control"), lines.index(".endc")
    return [line for line in lines[begin + 1:end] if line and not line.startswith("*")]


def seconds(word):
    if word[-1] in SCALE:
        return float(word[:-1]) * SCALE[word[-1]]
    return float(word)


# bench form

def test_every_bench_is_rendered_and_the_macros_are_not(decks):
    assert {f"{name}.spice" for name in BENCHES} == set(decks)


@pytest.mark.parametrize("name", BENCHES)
def test_bench_form(decks, name):
    text = decks[f"{name}.spice"]
    lines = text.splitlines()
    assert lines[0].startswith(f"* {name}: ")
    directives = [line.split()[0].lower() for line in lines if line.startswith(".")]
    assert ".include" not in directives and ".lib" not in directives
    assert directives.count(".control") == 1 and directives[-1] == ".end"
    assert lines.count(DUT) == 1
    assert "Cstart START 0 10f" in lines
    assert any(line.startswith(".nodeset v(START)=0") for line in lines)
    assert "Vdd VDD 0 {vdd}" in lines and "{vref}" in text
    assert "Vq VQ 0 1.08" in lines


FIGURES = {
    "supply": ["active_ua"],
    "trip": ["trip_mv"],
    "trip_fine": ["trip_mv"],
    "trip_dc": ["trip_mv", "dc_mv", "ramp_minus_dc_mv"],
    "hysteresis": ["trip_up_mv", "release_mv", "hysteresis_mv"],
    "delay": ["detect_ps", "comparator_ps", "latch_ps", "gate_mv"],
    "noise": ["anode_mv", "gate_mv", "out_mv", "vn_in_mv", "vn_spectrum_mv", "vn_out_mv", "vn_spot_nv",
              "vn_spot_ratio"],
    "blanked": ["blanked_na"],
    "recharge": ["wrong_starts", "release_mv"],
    "clk_low": ["wrong_starts"],
}


@pytest.mark.parametrize("name", BENCHES)
def test_bench_prints_its_figures_on_one_thread(decks, name):
    control = control_lines(decks[f"{name}.spice"])
    assert control[0] == "set num_threads=1"
    printed = [word for line in control if line.split()[0] == "print" for word in line.split()[1:]]
    assert printed == FIGURES[name]


# stimuli of the bench table

def pwl(text, source):
    points = re.search(rf"^{source} \S+ \S+ PWL\(([^)]*)\)", text, re.M).group(1).split()
    return [(seconds(time), value) for time, value in zip(points[::2], points[1::2])]


@pytest.mark.parametrize("name, source, step", [("trip", "Vanode", "1n"), ("trip_dc", "Vramp", "1n"),
                                                 ("trip_fine", "Vanode", "0.1n")])
def test_trip_ramp(decks, name, source, step):
    text = decks[f"{name}.spice"]
    points = pwl(text, source)
    (fast_start, start), (slow_start, low), (stop, high) = [(t, float(v)) for t, v in points[1:]]
    assert (start, low, high) == (0, 0.08, 0.3)
    assert slow_start - fast_start == pytest.approx(10e-9)
    assert (high - low) / (stop - slow_start) == pytest.approx(0.1e-3 / 1e-9)
    assert f"tran 0.1n 2215n 0 {step}" in control_lines(text)
    assert (".options trtol=1" in text.splitlines()) == (step == "1n")
    clock = pwl(text, "Vclk")
    assert clock[1][0] < clock[3][0] < fast_start


def test_the_fine_trip_deck_differs_only_in_its_step(decks):
    def without_step(text):
        lines = text.splitlines()[1:]
        return [line for line in lines if line and not line.startswith(("tran ", ".options trtol", "* "))]

    assert without_step(decks["trip.spice"]) == without_step(decks["trip_fine.spice"])


def test_hysteresis_ramp_goes_up_and_back_down_slowly(decks):
    text = decks["hysteresis.spice"]
    (start, low), (top_time, top), (end, bottom) = [(t, float(v)) for t, v in pwl(text, "Vanode")[2:]]
    assert (low, top, bottom) == (0.08, 0.2, 0.05)
    assert (top - low) / (top_time - start) == pytest.approx(0.1e-3 / 1e-9)
    assert (top - bottom) / (end - top_time) == pytest.approx(0.1e-3 / 1e-9)
    assert "tran 1n 2715n 0 1n" in control_lines(text)


def test_delay_step(decks):
    text = decks["delay.spice"]
    points = pwl(text, "Vanode")
    assert points[-1][1] == "{vstep}"
    assert points[-1][0] - points[-2][0] == pytest.approx(20e-12)
    assert pwl(text, "Vclk")[3][0] < points[-2][0]


def test_noise_sweep(decks):
    control = control_lines(decks["noise.spice"])
    assert "noise v(xdut.out) Vanode dec 20 1k 1g" in control
    assert not any(line.startswith("set sqrnoise") for line in control)


def test_noise_steps_miss_every_pwl_corner(decks):
    text = decks["recharge.spice"]
    step, delay = (seconds(word) for word in re.search(r"trrandom\(2 (\S+) (\S+) ", text).groups())
    corners = []
    for points in re.findall(r"PWL\(([^)]*)\)", text):
        corners += [seconds(word) for word in points.split()[::2]]
    assert len(corners) > 10
    for corner in corners:
        phase = (corner - delay) / step % 1
        assert 0.05 < phase < 0.95, f"PWL corner at {corner:g} s is on a noise step"


# edge counter

def count(tmp_path, wave, node="SIG", supply="VDD", start="10n", tstop="100n"):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader([str(CASES), str(ROOT / "benches")]),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    deck = tmp_path / "edge_count.spice"
    deck.write_text(env.get_template("edge_count.spice.j2").render(
        wave=wave, node=node, supply=supply, start=start, tstop=tstop))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    figures = [float(value) for value in re.findall(r"^edges = (\S+)$", run.stdout, re.M)]
    return run.returncode, figures, run.stdout + run.stderr


@pytest.mark.parametrize("wave, edges", [
    ("0 0 100n 0", 0),
    ("0 0 20n 0 20.05n 1.8 40n 1.8 40.05n 0", 1),
    ("0 0 20n 0 20.05n 1.8 40n 1.8 40.05n 0 60n 0 60.05n 1.8 70n 1.8 70.05n 0", 2),
    ("0 0 20n 0 20.05n 0.185 25n 0.185 25.05n 0", 1),
    ("0 0 20n 0 20.05n 0.175 25n 0.175 25.05n 0", 0),
    ("0 0 9.9n 0 9.95n 1.8 30n 1.8 30.05n 0", 0),
    ("0 0 10.1n 0 10.15n 1.8 30n 1.8 30.05n 0", 1),
    ("0 0 89.9n 0 89.95n 1.8 95n 1.8 95.05n 0", 1),
    ("0 0 90.1n 0 90.15n 1.8 95n 1.8 95.05n 0", 0),
], ids=["none", "one", "two", "runt_above", "runt_below",
        "before_start", "after_start", "before_stop", "after_stop"])
def test_edge_count(tmp_path, wave, edges):
    status, figures, log = count(tmp_path, wave)
    assert status == 0, log
    assert figures == [edges], log


@pytest.mark.parametrize("change", [
    {"node": "NOPE"},
    {"supply": "NOPE"},
    {"tstop": "80n"},
    {"start": "90n"},
], ids=["missing_node", "missing_supply", "short_record", "empty_window"])
def test_edge_count_without_a_record_fails(tmp_path, change):
    status, figures, log = count(tmp_path, "0 0 20n 0 20.05n 1.8 40n 1.8 40.05n 0", **change)
    assert status != 0, log
    assert figures == [], log
    assert "error: no record" in log
