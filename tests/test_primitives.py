import pytest

from bobfront import kits
from bobfront.geometry import GeometryError, Rect
from bobfront.kits import KitError
from bobfront.primitives.matched import common_centroid_pair, ratioed_mirror
from bobfront.primitives.mosrow import RowError, RowSpec, mos_row
from bobfront.primitives.pattern import Device, Finger, PatternError, diffusion_nets, symmetric
from bobfront.primitives.ring import tap_ring

KIT = kits.load("sky130")
MP1 = Device("MP1", "N1", "ANODE", "TAIL")
MP2 = Device("MP2", "OUT", "VREF", "TAIL")


def drawn_width(layout, device):
    return sum(d["w"] for d in layout.devices if d["device"] == device)


def centroid(layout, device):
    xs = [d["gates"][0].cx for d in layout.devices if d["device"] == device]
    return sum(xs) / len(xs)


def test_pair_centroids_coincide():
    pair = common_centroid_pair(KIT, "pmos", MP1, MP2, 2000, 150, pattern="DABBAD", dummy_prefix="MPD")
    assert centroid(pair, "MP1") == centroid(pair, "MP2")
    group = pair.groups[0]
    assert group["dummies"] == ["MPD1", "MPD2"]
    assert group["centroids"]["MP1"] == group["centroids"]["MP2"]


def test_unequal_pair_draws_the_ratio():
    pair = common_centroid_pair(KIT, "pmos", MP1, MP2, 2000, 150, fingers_a=20, fingers_b=2)
    assert drawn_width(pair, "MP1") == 10 * drawn_width(pair, "MP2")
    assert centroid(pair, "MP1") == centroid(pair, "MP2")
    assert pair.groups[0]["pattern"] == "D" + "A" * 10 + "BB" + "A" * 10 + "D"


@pytest.mark.parametrize("pattern, message", [
    ("DABXAD", "no device"),
    ("DAB", "end"),
    ("dabbad", "capital"),
    ("ADBBDA", "dummy between"),
    ("DABAD", "even number"),
    ("", "capital"),
])
def test_garbled_pattern_is_refused(pattern, message):
    with pytest.raises(PatternError, match=message):
        common_centroid_pair(KIT, "pmos", MP1, MP2, 2000, 150, pattern=pattern,
                             fingers_a=pattern.count("A"), fingers_b=pattern.count("B"))


def test_pattern_off_centre_is_refused():
    with pytest.raises(PatternError, match="centroid"):
        common_centroid_pair(KIT, "pmos", MP1, MP2, 2000, 150, pattern="DAABBD", fingers_a=2, fingers_b=2)


def test_pattern_that_draws_other_counts_is_refused():
    with pytest.raises(PatternError, match="draws"):
        common_centroid_pair(KIT, "pmos", MP1, MP2, 2000, 150, pattern="DAABBAAD")


def test_diffusion_nets_share_the_source():
    fingers, strips = diffusion_nets("DABBAD", {"A": MP1, "B": MP2}, dummy_net="TAIL", dummy_prefix="MPD")
    assert strips == ["TAIL", "N1", "TAIL", "OUT", "TAIL", "N1", "TAIL"]
    assert [f.device for f in fingers] == ["MPD1", "MP1", "MP2", "MP2", "MP1", "MPD2"]


def test_symmetric_needs_even_counts():
    assert symmetric({"A": 2, "B": 4}) == "DBBAABBD"
    with pytest.raises(PatternError, match="even"):
        symmetric({"A": 1, "B": 2})


def test_mirror_ratio_and_refusals():
    ref = Device("MN1", "N1", "N1", "VSS")
    out = Device("MN2", "OUT", "N1", "VSS")
    mirror = ratioed_mirror(KIT, "nmos", ref, out, 420, 500, ratio=(1, 3))
    assert drawn_width(mirror, "MN2") == 3 * drawn_width(mirror, "MN1")
    assert centroid(mirror, "MN1") == centroid(mirror, "MN2")
    with pytest.raises(PatternError, match="diode"):
        ratioed_mirror(KIT, "nmos", out, ref, 420, 500)


@pytest.mark.parametrize("w, l, message", [(415, 150, "width"), (420, 145, "length")])
def test_device_below_minimum_is_refused(w, l, message):
    with pytest.raises(KitError, match=message):
        mos_row(KIT, RowSpec("row", "nmos", [Finger("M1", "G")], ["D", "S"], w, l, levels=["G"]))
    mos_row(KIT, RowSpec("row", "nmos", [Finger("M1", "G")], ["D", "S"], 420, 150, levels=["G"]))


def test_row_refuses_a_gate_without_a_strap():
    with pytest.raises(RowError, match="no strap"):
        mos_row(KIT, RowSpec("row", "nmos", [Finger("M1", "G")], ["D", "S"], 420, 150))


def test_row_refuses_wrong_strip_count():
    with pytest.raises(RowError, match="strip nets"):
        mos_row(KIT, RowSpec("row", "nmos", [Finger("M1", "G")], ["D"], 420, 150, levels=["G"]))


def test_ring_pitch_limit():
    inner = Rect("box", 0, 0, 5000, 5000)
    least = KIT.rules["cont"] + KIT.rules["cont_space"]
    ring = tap_ring(KIT, "p", "VSS", inner, pitch=least)
    contacts = sorted((c.x0 for c in ring.on_layer("cont_tap_p") if c.y0 < 0), key=int)
    assert contacts[1] - contacts[0] == least
    with pytest.raises(KitError, match="pitch"):
        tap_ring(KIT, "p", "VSS", inner, pitch=least - 5)


def test_n_ring_fills_its_well():
    inner = Rect("box", 0, 0, 4000, 3000)
    ring = tap_ring(KIT, "n", "TAIL", inner)
    well = ring.on_layer("nwell")[0]
    assert well.contains(ring.bbox({"tap_n"}))
    assert well.contains(inner)


def test_geometry_refuses_fractions():
    with pytest.raises(GeometryError):
        Rect("r1", 0, 0, 10.5, 10)
