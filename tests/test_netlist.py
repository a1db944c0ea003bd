import os
from pathlib import Path

import pytest

from bobfront import ROOT, kits, netlist
from bobfront.cells.sizes import sizes
from bobfront.kits import KitError
from bobfront.netlist import TemplateError

FRONTEND = ROOT / "netlists/spad_frontend.spice.j2"
SUPPLY = ROOT / "benches/supply.spice.j2"

NMOS = ["MQ", "MQE", "MN1", "MN2", "MND1", "MND2", "MC", "MH", "MIBN", "MKN", "MEN",
        "MD1N", "MD2N1", "MD2N2", "MD3N", "MSN1", "MSN2",
        "MLAN1", "MLAN2", "MLBN1", "MLBN2"]
PMOS = ["MB", "MT", "MTE", "MP1", "MP2", "MPD1", "MPD2", "MIBP", "MKP", "MEP",
        "MD1P", "MD2P1", "MD2P2", "MD3P", "MSP1", "MSP2",
        "MLAP1", "MLAP2", "MLBP1", "MLBP2"]


@pytest.fixture
def sky130():
    return kits.load("sky130")


def models(text):
    """Maps each instance name, without the kit's prefix, to its model."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0][1:]] = words[5]
    return found


def test_frontend_has_every_device(sky130):
    found = models(netlist.render(FRONTEND, sky130))
    assert sorted(found) == sorted(NMOS + PMOS)
    for name in NMOS:
        assert found[name] == "sky130_fd_pr__nfet_01v8", name
    for name in PMOS:
        assert found[name] == "sky130_fd_pr__pfet_01v8", name


def test_missing_template(sky130, tmp_path):
    with pytest.raises(TemplateError, match="missing"):
        netlist.render(tmp_path / "absent.spice.j2", sky130)


def test_size_below_minimum(sky130):
    table = dict(sizes("sky130"))
    table["MC"] = ("nmos", 300, 150, 1)
    with pytest.raises(KitError, match="below"):
        netlist.render(FRONTEND, sky130, sizes=table)


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        kits.load("nokit")


def test_render_writes_what_it_returns(sky130, tmp_path):
    out = tmp_path / "benches" / "supply.spice"
    text = netlist.render(SUPPLY, sky130, out)
    assert out.read_text() == text


def gates_on(text, net):
    """Instance names, without the kit's prefix, whose gate is the net."""
    return sorted(words[0][1:] for words in (line.split() for line in text.splitlines())
                  if words and words[0].startswith("X") and words[2] == net)


def test_skewed_gate_is_the_only_reader_of_out(sky130):
    assert gates_on(netlist.render(FRONTEND, sky130), "OUT") == ["MKN", "MKP"]


def test_clk_holds_the_delay_chain(sky130):
    text = netlist.render(FRONTEND, sky130)
    assert gates_on(text, "CLK") == ["MD2N2", "MD2P2", "MLBN1", "MLBP1"]


def test_delay_chain_follows_the_edge_inverter(sky130):
    text = netlist.render(FRONTEND, sky130)
    assert gates_on(text, "OUT_B") == ["MEN", "MEP"]
    assert gates_on(text, "EDGE") == ["MD1N", "MD1P", "MSN1", "MSP1"]


def test_fingers_pass_the_mismatch_multiplier(sky130):
    line = netlist.device_line(sky130, {"MT": ("pmos", 1600, 1000, 3)}, "MT", "TAILT", "VBP", "VDD", "VDD")
    assert line.endswith(" m=3 mult=3")
    single = netlist.device_line(sky130, {"MQ": ("nmos", 420, 4000, 1)}, "MQ", "ANODE", "VQ", "QX", "VSS")
    assert " m=" not in single and "mult" not in single
    sg13g2 = kits.load("sg13g2")
    line = netlist.device_line(sg13g2, {"MT": ("pmos", 1600, 1000, 3)}, "MT", "TAILT", "VBP", "VDD", "VDD")
    assert " m=3" in line and "mult" not in line


def test_sky130_scales_mismatch_by_mult_and_not_by_m():
    # the reason for mult: the models' mismatch terms take mult and never m
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_pr/spice"
    for device in ("nfet_01v8", "pfet_01v8"):
        text = (models / f"sky130_fd_pr__{device}.pm3.spice").read_text()
        assert "vth0_slope/sqrt(l*w*mult)" in text, device
