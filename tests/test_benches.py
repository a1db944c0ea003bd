import re
import subprocess

import jinja2
import pytest

from bobfront import build
from bobfront.netlist import ROOT

CASES = ROOT / "tests/cases"
BENCHES = ["recharge", "clk_low"]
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
    assert {"recharge.spice", "clk_low.spice", "supply.spice"} <= set(decks)
    assert not any(name.startswith("edges") for name in decks)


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
    assert ".nodeset v(START)=0" in lines
    assert "Vdd VDD 0 {vdd}" in lines and "{vref}" in text
    assert "Vq VQ 0 1.08" in lines


FIGURES = {"recharge": ["wrong_starts", "release_mv"], "clk_low": ["wrong_starts"]}


@pytest.mark.parametrize("name", BENCHES)
def test_bench_prints_its_figures_on_one_thread(decks, name):
    control = control_lines(decks[f"{name}.spice"])
    assert control[0] == "set num_threads=1"
    assert [line.split()[1] for line in control if line.split()[0] == "print"] == FIGURES[name]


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
