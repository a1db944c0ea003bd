import pytest

from bobfront import kits, magic
from bobfront.cells import spad_frontend
from bobfront.geometry import Layout, Rect

KIT = kits.load("sky130")


@pytest.fixture(scope="module")
def tile():
    return spad_frontend.layout(KIT)


def test_every_port_is_labelled_on_metal(tile):
    ports = {lb.text for lb in tile.labels if lb.port and lb.rect.layer in ("r1", "r2", "r3")}
    assert ports == set(spad_frontend.PORTS)


def test_global_lines_cross_the_tile_with_pins_at_both_ends(tile):
    box = tile.bbox()
    for net in spad_frontend.GLOBALS:
        pins = [lb.rect for lb in tile.labels if lb.text == net and lb.port]
        assert {p.y0 for p in pins} == {box.y0} | {box.y1 - 300}
        x = int(pins[0].cx)
        line = [q for q in tile.on_layer("r3") if q.x0 < x < q.x1 and q.y0 == box.y0 and q.y1 == box.y1]
        assert line, f"{net} does not run from edge to edge"


def test_rails_on_opposite_edges(tile):
    box = tile.bbox()
    vdd = next(lb.rect for lb in tile.labels if lb.text == "VDD")
    vss = next(lb.rect for lb in tile.labels if lb.text == "VSS")
    assert box.y1 - vdd.y1 < 600
    assert vss.y0 - box.y0 < 600


def test_blanking_switch_is_long(tile):
    mb = [d for d in tile.devices if d["device"] == "MB"]
    assert mb and all(d["l"] >= 350 for d in mb)


def test_matched_groups_sit_in_their_rings(tile):
    groups = {g["group"]: g for g in tile.groups if "group" in g}
    rings = {g["ring"]: g for g in tile.groups if "ring" in g and "group" not in g}
    assert groups["pair"]["dummies"] == ["MPD1", "MPD2"]
    assert groups["mirror"]["dummies"] == ["MND1", "MND2"]
    for name in ("pair", "mirror"):
        ring = rings[groups[name]["ring"]]
        x0, y0, x1, y1 = ring["inner"]
        inside = Rect("box", x0, y0, x1, y1)
        for device in groups[name]["devices"] + groups[name]["dummies"]:
            for d in tile.devices:
                if d["device"] == device:
                    assert inside.contains(d["gates"][0].on("box"))


def test_tcl_writer_refuses_an_unknown_layer():
    layout = Layout("bad")
    layout.add(Rect("metal9", 0, 0, 100, 100))
    with pytest.raises(magic.MagicError, match="metal9"):
        magic.cell_tcl(layout, KIT, "bad")


def test_magic_failure_is_reported(tmp_path):
    layout = Layout("broken")
    layout.add(Rect("r1", 0, 0, 500, 500))
    script = magic.write_script(layout, KIT, "broken", tmp_path)
    script.write_text(script.read_text().replace("save broken", "no_such_command broken"))
    with pytest.raises(magic.MagicError):
        magic.run(script, KIT, tmp_path)


def test_manifest_follows_the_placed_groups(tile):
    for group in (g for g in tile.groups if "group" in g):
        for device, x in group["centroids"].items():
            gates = [d["gates"][0].cx for d in tile.devices if d["device"] == device]
            assert sum(gates) / len(gates) == x
