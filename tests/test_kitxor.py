"""Kit-copy check: kit_match must find a kit cell's layers placed in a GDS of ours, and only then.

The kit-derived GDS is written into pytest's tmp_path during the test and never committed.
"""
import time

import klayout.db as kdb
import pytest

from border_shift.signoff import kitxor

pytestmark = pytest.mark.tools
KIT_CELL = "sky130_fd_sc_hd__a21oi_1"


def _copy_kit_cell(tmp_path, name, trans=kdb.Trans(), dbu=0.001, edit=None, extra_layer=True):
    """Write the compared layers of KIT_CELL into <tmp>/<name>.gds as cell `name` (transformed)."""
    kit = kdb.Layout()
    kit.read(str(kitxor.kit_gds()))
    src = kit.cell(KIT_CELL)
    out = kdb.Layout()
    out.dbu = dbu
    cell = out.create_cell(name)
    mag = kdb.ICplxTrans(kit.dbu / dbu)
    for lay, (ln, dt) in kitxor.COMPARE_LAYERS.items():
        reg = kdb.Region(src.begin_shapes_rec(kit.find_layer(ln, dt))).transformed(trans)
        reg = reg.transformed(mag)
        if edit and lay in edit:
            reg = edit[lay](reg)
        cell.shapes(out.layer(ln, dt)).insert(reg)
    if extra_layer:   # layers outside the comparison must not matter
        cell.shapes(out.layer(64, 20)).insert(kdb.Box(-5000, -5000, 9000, 9000))
    path = tmp_path / f"{name}.gds"
    out.write(str(path))
    return path


def test_finds_exact_copy_and_reports_time(tmp_path):
    path = _copy_kit_cell(tmp_path, "ours")
    t0 = time.monotonic()
    first = kitxor.kit_match(path, "ours", tmp_path)
    t1 = time.monotonic()
    again = kitxor.kit_match(path, "ours", tmp_path)
    t2 = time.monotonic()
    print(f"kit_match: first call {t1 - t0:.2f} s (incl. kit load), next {t2 - t1:.3f} s")
    assert KIT_CELL in first and first == again


@pytest.mark.parametrize("trans", [kdb.Trans(1230, 4560), kdb.Trans(kdb.Trans.M90, 0, 0),
                                   kdb.Trans(kdb.Trans.R180, 7, -3), kdb.Trans(kdb.Trans.M0, 0, 2720)])
def test_finds_moved_or_mirrored_copy(tmp_path, trans):
    assert KIT_CELL in kitxor.kit_match(_copy_kit_cell(tmp_path, "ours", trans), "ours")


def test_finds_copy_at_other_dbu(tmp_path):
    path = _copy_kit_cell(tmp_path, "ours", kdb.Trans(500, 0), dbu=0.0005)
    assert KIT_CELL in kitxor.kit_match(path, "ours")


def _drop_first(reg):
    polys = list(reg.each())
    return kdb.Region(polys[1:])


@pytest.mark.parametrize("edit", [
    {"li1": _drop_first},                                  # one li1 shape missing
    {"poly": lambda r: r.sized(5)},                        # poly 5 nm wider all round
    {"met1": lambda r: r + kdb.Region(kdb.Box(0, 1000, 170, 1340))},   # one extra met1 shape
    {"diff": lambda r: r.moved(5, 0)},                     # diff shifted by one grid step
])
def test_modified_copy_is_not_a_match(tmp_path, edit):
    assert kitxor.kit_match(_copy_kit_cell(tmp_path, "ours", edit=edit), "ours") == []


def _nudge_inner(reg):
    """Punch a 20 nm hole inside the largest polygon (count and bbox unchanged)."""
    big = max(reg.each(), key=lambda p: p.area())
    pt = next(kdb.Region(big).sized(-50).each()).each_point_hull().__next__()
    return reg - kdb.Region(kdb.Box(pt.x - 10, pt.y - 10, pt.x + 10, pt.y + 10))


@pytest.mark.parametrize("layer", ["poly", "li1", "met1"])
def test_inner_change_passes_prefilter_but_fails_xor(tmp_path, layer):
    path = _copy_kit_cell(tmp_path, "ours", edit={layer: _nudge_inner})
    lay = kdb.Layout()
    lay.read(str(path))
    ours = kitxor.cell_shapes(lay, lay.cell("ours"))
    _, index = kitxor.kit_index()
    assert KIT_CELL in [k.name for k in index.get(ours.signature(), [])]   # pre-filter lets it through
    assert kitxor.kit_match(path, "ours") == []                            # the XOR rejects it


def test_errors(tmp_path):
    path = _copy_kit_cell(tmp_path, "ours")
    with pytest.raises(kitxor.SignoffError):
        kitxor.kit_match(path, "nosuch")
    with pytest.raises(kitxor.SignoffError):
        kitxor.kit_match(tmp_path / "missing.gds", "ours")
