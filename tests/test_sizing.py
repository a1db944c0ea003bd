import math
import re
import statistics
import subprocess

import pytest

from bobfront import ROOT, kits, netlist
from bobfront.kits import KitError
from bobfront.sizing import frontend
from bobfront.sizing.wiring_budget import BUDGETS
from bobfront.studies import comparator as study



@pytest.fixture(scope="module")
def sky130():
    return kits.load("sky130")


@pytest.fixture(scope="module")
def sized():
    return frontend.size("sky130")


def header(mismatch: int = 0, seed: int = 1) -> str:
    return "\n".join(study.header("sky130", study.corner("sky130", "tt"), seed if mismatch else None)) + "\n"


def cell(sky130, extra: str = "") -> str:
    """The schematic with the floorplan's wiring budget on its fast nodes."""
    text = netlist.render(ROOT / "netlists" / "spad_frontend.spice.j2", sky130)
    wiring = "\n".join(f"Cwire_{node} {node} VSS {value}f" for node, value in BUDGETS["sky130"].items())
    return text.replace(".ends", f"{wiring}\n{extra}\n.ends")


def bench(sky130, name: str) -> str:
    return netlist.render(ROOT / "benches" / f"{name}.spice.j2", sky130)


def simulate(folder, deck: str, names: list[str]) -> dict:
    path = folder / "run.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*([-+\d.eE]+)", done.stdout, re.M)
        assert len(found) == 1, f"{name} printed {len(found)} times in {folder}:\n{done.stdout[-2000:]}"
        values[name] = float(found[0])
    return values


def within(measured: float, predicted: float, factor: float) -> bool:
    return predicted / factor <= measured <= predicted * factor


DRIVE = """
Vbias VDD_BIAS 0 {vdd}
XMASTER VBP VBP VDD_BIAS VDD_BIAS sky130_fd_pr__pfet_01v8 w=2 l=1 m=2
Iref VBP 0 10u
Vdd VDD 0 {vdd}
Vref VREF 0 {vref}
Vq VQ 0 1.08
Xdut ANODE VQ VREF VBP BLANK CLK START VDD 0 spad_frontend
Cstart START 0 10f
"""


# the sizing code itself

def test_within_is_a_band_both_ways():
    assert within(2.0, 1.0, 2) and within(0.5, 1.0, 2)
    assert not within(2.01, 1.0, 2) and not within(0.49, 1.0, 2)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        frontend.size("nokit")


def test_limits_must_hold_the_rows(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "frontend_sky130.limits.toml").write_text("[[corner]]\nname = 'tt'\n")
    monkeypatch.setattr(frontend, "ROOT", tmp_path)
    with pytest.raises(KitError, match="lacks the rows"):
        frontend.limits("sky130")


def test_garbled_or_missing_limits_are_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(frontend, "ROOT", tmp_path)
    with pytest.raises(KitError, match="no locked limits"):
        frontend.limits("sky130")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "frontend_sky130.limits.toml").write_text("[[spec]\n")
    with pytest.raises(KitError, match="not TOML"):
        frontend.limits("sky130")


def test_table_holds_every_device_of_the_template(sky130, sized):
    used = set(re.findall(r'dev\("(\w+)"[^)]*?(?:size="(\w+)")?\)',
                          (ROOT / "netlists" / "spad_frontend.spice.j2").read_text()))
    needed = {size or name for name, size in used}
    assert needed <= set(sized.table)
    assert "MBIAS" in sized.table


def test_sizes_keep_the_kit_minimums(sky130, sized):
    for name, (kind, width, length, fingers) in sized.table.items():
        assert width >= sky130.rules[f"{kind}_w_min"], name
        assert length >= sky130.rules[f"{kind}_l_min"], name
        assert fingers >= 1


def test_offset_budget_is_met_by_the_areas(sized):
    assert sized.predicted["sigma_trip_mv"] <= sized.notes["sigma_budget_mv"]


def test_interpolation_of_the_kit_table_both_ways():
    device = {"inversion": {"table": [[1e-9, 0.01, 25.0, 0.4], [1e-7, 1.0, 15.0, 0.7]],
                            "gm_id_weak_per_v": 26.0}}
    assert frontend.gm_over_id(device, 1e-8) == pytest.approx(20.0)
    assert frontend.gm_over_id(device, 1e-10) == 25.0
    assert frontend.gm_over_id(device, 1e-6) == 15.0
    assert frontend.vgs_at(device, 1e-8) == pytest.approx(0.55)
    assert frontend.density_at(device, 0.55) == pytest.approx(1e-8)
    assert frontend.density_at(device, 0.4 - math.log(10) / 26.0) == pytest.approx(1e-10)
    with pytest.raises(KitError, match="outside"):
        frontend.vgs_at(device, 1e-5)


def test_a_tighter_offset_budget_gives_a_longer_load(monkeypatch):
    base = frontend.size("sky130").table["MN1"][2]
    monkeypatch.setattr(frontend, "MARGIN_RUN", 0.031)
    tighter = frontend.size("sky130").table["MN1"][2]
    monkeypatch.setattr(frontend, "MARGIN_RUN", 0.040)
    looser = frontend.size("sky130").table["MN1"][2]
    assert looser <= base < tighter


def test_an_offset_budget_the_pair_alone_breaks_is_refused(monkeypatch):
    monkeypatch.setattr(frontend, "MARGIN_RUN", 0.020)
    with pytest.raises(KitError, match="the pair alone"):
        frontend.size("sky130")


# predictions against simulations of the schematic at tt, with the wiring budget on the fast nodes

def test_tail_current(sky130, sized, tmp_path):
    deck = header() + cell(sky130) + DRIVE + """
Vblank BLANK 0 0
Vclk CLK 0 {vdd}
Vanode ANODE 0 0
.nodeset v(START)=0
.control
op
let supply_ua = -i(Vdd) * 1e6
print supply_ua
.endc
.end
"""
    measured = simulate(tmp_path, deck, ["supply_ua"])["supply_ua"]
    assert within(measured, sized.predicted["tail_ua"], 1.15)


def test_node_capacitance_of_out(sky130, sized, tmp_path):
    deck = header() + cell(sky130, "Iprobe VSS OUT DC 0 AC 1") + DRIVE + """
Vblank BLANK 0 0
Vclk CLK 0 {vdd}
Vanode ANODE 0 0
.nodeset v(START)=0
.control
ac lin 1 1g 1g
let admittance = 1 / v(xdut.out)
let c_out_ff = imag(admittance) / (2 * 3.14159265 * 1e9) * 1e15
print c_out_ff
.endc
.end
"""
    measured = simulate(tmp_path, deck, ["c_out_ff"])["c_out_ff"]
    # the kit data holds no overlap capacitance, which the prediction therefore leaves out
    assert within(measured, sized.predicted["c_out_ff"], 1.5)


def test_delay_halves(sky130, sized, tmp_path):
    deck = header() + cell(sky130) + bench(sky130, "delay")
    measured = simulate(tmp_path, deck, ["comparator_ps", "latch_ps"])
    assert within(measured["comparator_ps"], sized.predicted["comparator_ps"], 2)
    assert within(measured["latch_ps"], sized.predicted["latch_ps"], 2)


def test_input_noise(sky130, sized, tmp_path):
    deck = header() + cell(sky130) + bench(sky130, "noise")
    measured = simulate(tmp_path, deck, ["vn_in_mv"])["vn_in_mv"]
    assert within(measured, sized.predicted["noise_mv"], 2)


def test_hysteresis(sky130, sized, tmp_path):
    deck = header() + cell(sky130) + DRIVE + """
Vblank BLANK 0 0
Vclk CLK 0 {vdd}
Vanode ANODE 0 PWL(0 0 5n 0.08 1005n 0.18 2005n 0.08)
.control
tran 1n 2005n
meas tran up find v(ANODE) when v(xdut.out_b)=0.9 fall=1
meas tran down find v(ANODE) when v(xdut.out_b)=0.9 rise=1
let hysteresis_mv = (up - down) * 1000
print hysteresis_mv
.endc
.end
"""
    measured = simulate(tmp_path, deck, ["hysteresis_mv"])["hysteresis_mv"]
    assert within(measured, sized.predicted["hysteresis_mv"], 2)


def test_trip_spread(sky130, sized, tmp_path):
    threshold = 0.44 * sky130.vdd
    trips = []
    for seed in range(2, 14):
        folder = tmp_path / f"sample_{seed}"
        folder.mkdir()
        deck = header(mismatch=1, seed=seed) + cell(sky130) + DRIVE + f"""
Vblank BLANK 0 0
Vclk CLK 0 {{vdd}}
Vanode ANODE 0 0
.nodeset v(START)=0 v(xdut.d1)={{vdd}}
.control
let low = 0.03
let high = 0.3
repeat 20
let middle = (low + high) / 2
alter Vanode dc = $&middle
op
if v(xdut.out) gt {threshold}
let high = middle
else
let low = middle
end
end
let dc_mv = (low + high) / 2 * 1000
print dc_mv
.endc
.end
"""
        trips.append(simulate(folder, deck, ["dc_mv"])["dc_mv"])
    assert within(statistics.stdev(trips), sized.predicted["sigma_trip_mv"], 2)


def ballast_current(sky130, tmp_path, vq: float) -> float:
    deck = header() + cell(sky130) + DRIVE + f"""
Vblank BLANK 0 0
Vclk CLK 0 {{vdd}}
Vanode ANODE 0 0.2
.nodeset v(START)=0
.control
alter Vq dc = {vq}
op
let ballast_na = -i(Vanode) * 1e9
print ballast_na
.endc
.end
"""
    return simulate(tmp_path, deck, ["ballast_na"])["ballast_na"]


def test_ballast_at_the_short_dead_time(sky130, sized, tmp_path):
    measured = ballast_current(sky130, tmp_path, sized.predicted["vq_short_v"])
    assert within(measured, frontend.C_ANODE * 0.2 / frontend.DEAD_SHORT * 1e9, 2)


# listed miss: the kit's gm/Id table comes from a 0.5 um long device, and MQ is 4 um long, so
# deep in weak inversion the predicted gate voltage lets 3.5 times the wanted current flow
@pytest.mark.xfail(strict=True, reason="the 0.5 um table misses the 4 um ballast by 3.5x at the long dead time")
def test_ballast_at_the_long_dead_time(sky130, sized, tmp_path):
    measured = ballast_current(sky130, tmp_path, sized.predicted["vq_long_v"])
    assert within(measured, frontend.C_ANODE * 0.2 / frontend.DEAD_LONG * 1e9, 2)


def test_wake_after_blanking(sky130, sized, tmp_path):
    deck = header() + cell(sky130) + DRIVE + """
Vblank BLANK 0 PWL(0 {vdd} 5n {vdd} 5.02n 0)
Vclk CLK 0 0
Canode ANODE 0 60f
.ic v(ANODE)={vdd}
.control
tran 5p 20n uic
meas tran wake trig v(BLANK) val=0.9 fall=1 td=4n targ v(xdut.d1) val=0.9 fall=1 td=4n
let t_wake_ns = wake * 1e9
print t_wake_ns
.endc
.end
"""
    measured = simulate(tmp_path, deck, ["t_wake_ns"])["t_wake_ns"]
    assert within(measured, sized.predicted["t_wake_ns"], 2)


def test_blanked_leakage(sky130, sized, tmp_path):
    deck = header() + cell(sky130) + bench(sky130, "blanked")
    measured = simulate(tmp_path, deck, ["blanked_na"])["blanked_na"]
    assert within(measured, sized.predicted["blanked_tt_na"], 2)


def test_off_current_takes_the_nearest_length_both_ways():
    device = {"off": [{"process": "tt", "l_um": 0.15, "i_off_a_per_um": 1.0},
                      {"process": "tt", "l_um": 0.5, "i_off_a_per_um": 2.0},
                      {"process": "ff", "l_um": 0.15, "i_off_a_per_um": 3.0}]}
    assert frontend.off_current(device, "tt", 150) == 1.0
    assert frontend.off_current(device, "tt", 700) == 2.0
    device["off"].reverse()
    assert frontend.off_current(device, "tt", 150) == 1.0
    assert frontend.off_current(device, "tt", 700) == 2.0
    assert frontend.off_current(device, "ff", 700) == 3.0
    with pytest.raises(KitError, match="no off current"):
        frontend.off_current(device, "ss", 150)
