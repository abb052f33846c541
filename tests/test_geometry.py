"""Geometry core and GDS writer: read our GDS back with gdstk and compare with the Cell."""
import gdstk
import pytest

from border_shift import Cell, OffGridError, rules
from border_shift.gdsii import gds_bytes, real8
from border_shift.layers import LAYERS


def sample_cell() -> Cell:
    c = Cell("sample", rules.core)
    c.rect("diff", 0.2, 0.3, 1.0, 0.95)
    c.rect("poly", 0.5, 0.17, 0.65, 1.08)
    c.rect("licon1", 0.25, 0.5, 0.42, 0.67)
    c.path("met1", [(0, 2), (2, 2), (2, 3)], 0.14)
    c.pin("li1", "A", 0.3, 1.2, 0.47, 1.6)
    return c


def sample_top() -> Cell:
    top = Cell("sample_top", rules.core)
    child = sample_cell()
    for i, orient in enumerate(("R0", "MX", "MY", "R180")):
        top.instance(child, 3 * i, 5, orient)
    return top


def test_off_grid_coordinate_is_rejected():
    c = Cell("x", rules.core)
    with pytest.raises(OffGridError):
        c.rect("met1", 0.0, 0.0, 0.142, 0.14)
    with pytest.raises(OffGridError):
        c.label("li1.label", "A", 0.0021, 0)
    with pytest.raises(KeyError):
        c.rect("metal9", 0, 0, 1, 1)


def test_real8_known_values():
    # GDSII UNITS record of a 1 nm database: 1e-3 user units, 1e-9 m.
    assert real8(1e-3).hex() == "3e4189374bc6a7f0"
    assert real8(1e-9).hex() == "3944b82fa09b5a54"
    assert real8(180.0).hex() == "42b4000000000000"


def _boxes(polys, layer, datatype):
    out = set()
    for p in polys:
        if (p.layer, p.datatype) == (layer, datatype):
            (x0, y0), (x1, y1) = p.bounding_box()
            assert len(p.points) == 4, "a rectangle must come back as 4 points"
            out.add(tuple(round(v * 1000) for v in (x0, y0, x1, y1)))
    return out


def test_gds_reads_back_equal(tmp_path):
    top = sample_top()
    path = top.write_gds(tmp_path / "t.gds")
    lib = gdstk.read_gds(str(path))
    assert lib.unit == pytest.approx(1e-6) and lib.precision == pytest.approx(1e-9)
    cells = {c.name: c for c in lib.cells}
    assert set(cells) == {"sample", "sample_top"}
    child = cells["sample"]
    for name in ("diff", "poly", "licon1", "li1", "li1.pin"):
        lay = LAYERS[name]
        want = {(r.x0, r.y0, r.x1, r.y1) for r in sample_cell().rects if r.layer == name}
        assert _boxes(child.polygons, lay.gds_layer, lay.gds_datatype) == want, name
    (path_obj,) = child.paths
    assert path_obj.widths()[0][0] == pytest.approx(0.14)
    assert [(lab.text, tuple(round(v * 1000) for v in lab.origin), lab.layer, lab.texttype)
            for lab in child.labels] == [("A", (385, 1400), 67, 5)]
    refs = sorted((r.origin[0], r.rotation % 6.283185307, r.x_reflection) for r in cells["sample_top"].references)
    assert refs == [(0, 0, False), (3, 0, True), (6, pytest.approx(3.14159265), True),
                    (9, pytest.approx(3.14159265), False)]


def test_flattened_instances_match_gdstk_flatten(tmp_path):
    top = sample_top()
    lib = gdstk.read_gds(str(top.write_gds(tmp_path / "t.gds")))
    flat = [c for c in lib.cells if c.name == "sample_top"][0].flatten()
    lay = LAYERS["diff"]
    want = {(r.x0, r.y0, r.x1, r.y1) for r in top.flat_rects() if r.layer == "diff"}
    assert _boxes(flat.polygons, lay.gds_layer, lay.gds_datatype) == want


def test_output_is_deterministic(tmp_path):
    a = sample_top().write_gds(tmp_path / "a.gds").read_bytes()
    b = sample_top().write_gds(tmp_path / "b.gds").read_bytes()
    assert a == b == gds_bytes(sample_top())
    ma = sample_top().write_mag(tmp_path / "a" / "t.mag").read_text()
    mb = sample_top().write_mag(tmp_path / "b" / "t.mag").read_text()
    assert ma == mb


def test_mag_types_follow_masks(tmp_path):
    """A hand-drawn nfet: Magic types must be nfet/ndiff/ndiffc/poly as the tech's cifinput would give."""
    c = Cell("nmos", rules.core)
    c.rect("diff", 0, 0, 1.0, 0.65)
    c.rect("nsdm", -0.125, -0.125, 1.125, 0.775)
    c.rect("poly", 0.4, -0.13, 0.55, 0.78)
    c.rect("licon1", 0.1, 0.24, 0.27, 0.41)
    text = c.write_mag(tmp_path / "nmos.mag").read_text()
    sections = {}
    for block in text.split("<< ")[1:]:
        head, _, body = block.partition(" >>\n")
        sections[head] = [line for line in body.splitlines() if line.startswith("rect")]
    assert sections["nfet"] == ["rect 80 0 110 130"]          # 0.4..0.55 x 0..0.65 um in 5 nm units
    assert sections["ndiffc"] == ["rect 20 48 54 82"]
    assert sections["poly"] == ["rect 80 -26 110 0", "rect 80 130 110 156"]
    assert "pdiff" not in sections
