
import pytest

from levsab.magic import Script
from levsab.primitives import guard_ring
from levsab.primitives.guard_ring import GuardRing


def area(rects):
    return sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in rects)


def test_netlist_ports_and_probes():
    rings = guard_ring.rings_of_test_cell()
    probes = [guard_ring.Probe(rings[0], "n"), guard_ring.Probe(rings[1], "p")]
    text = guard_ring.netlist("ring_cell", rings, probes)
    assert ".subckt ring_cell vss vdd n_drain n_gate n_source p_drain p_gate p_source\n" in text
    assert "Xn n_drain n_gate n_source vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35\n" in text
    assert "Xp p_drain p_gate p_source vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35\n" in text
    assert text.rstrip().endswith(".ends ring_cell")


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_bands_close_the_ring(kind):
    ring = GuardRing(kind, "tie", 1.0, 2.0, 5.0, 4.5, width=0.6)
    x1, y1, x2, y2 = ring.outer
    full = (x2 - x1) * (y2 - y1)
    inner = (ring.x2 - ring.x1) * (ring.y2 - ring.y1)
    assert area(ring.band(0.0, ring.width)) == pytest.approx(full - inner)

    layers = {layer for layer, _ in ring.shapes()}
    tap, contact = guard_ring.KINDS[kind]
    assert {tap, contact, "mcon", "metal1"} <= layers
    assert ("nwell" in layers) == (kind == "ntap")


def test_label_sits_on_metal():
    ring = GuardRing("ptap", "vss", 0.0, 0.0, 3.0, 3.0)
    lx1, ly1, lx2, ly2 = ring.label_box()
    metal = [rect for layer, rect in ring.shapes() if layer == "metal1"]
    assert any(x1 <= lx1 and lx2 <= x2 and y1 <= ly1 and ly2 <= y2 for x1, y1, x2, y2 in metal)


@pytest.mark.parametrize("values, message", [
    (dict(kind="ptap", net="vss", x1=0, y1=0, x2=0.3, y2=2), "under 0.5 um"),
    (dict(kind="pwell", net="vss", x1=0, y1=0, x2=2, y2=2), "kind must be one of"),
    (dict(kind="ptap", net="vss", x1="0", y1=0, x2=2, y2=2), "x1 must be a number"),
    (dict(kind="ptap", net="vss", x1=0, y1=0, x2=2, y2=2, width=0.3), "width = 0.3 um is outside"),
    (dict(kind="ptap", net="vss", x1=0.0012, y1=0, x2=2, y2=2), "off the 0.005 um grid"),
])
def test_bad_parameters(values, message):
    with pytest.raises(ValueError, match=message):
        GuardRing(**values)


def test_missing_field():
    with pytest.raises(ValueError, match="missing parameter.*y2"):
        GuardRing.from_mapping(dict(kind="ptap", net="vss", x1=0, y1=0, x2=2, width=0.47))


def test_draw_writes_only_ring_layers():
    script = Script("ring")
    guard_ring.draw(script, GuardRing("ntap", "vdd", 0.0, 0.0, 2.0, 2.0))
    text = script.text()
    assert "label vdd" in text and "port make" in text
    assert "gencell" not in text


def test_build_writes_views(tmp_path):
    guard_ring.build_test(tmp_path)
    assert (tmp_path / "gds" / "guard_ring_test.gds").stat().st_size > 0
    spice = (tmp_path / "spice" / "guard_ring_test.spice").read_text()
    assert ".subckt guard_ring_test vss vdd " in spice
