"""LEF writer: format, pin access on the routing grid, committed-LEF and GDS agreement.

The LEF is parsed here by our own small reader (not the writer's data), and
pin shapes are compared with the `.pin` shapes read back from the GDS with gdstk.
"""
from __future__ import annotations

import re
from pathlib import Path

import gdstk
import pytest

from border_shift import cells, lef, rules
from border_shift.geometry import Cell
from border_shift.layers import LAYERS

CASES = Path(__file__).parent / "cases" / "lef"
T = rules.TEMPLATE
NM = 1000


# -- an independent LEF reader ------------------------------------------------
def parse_lef(text: str) -> dict:
    """{'sites': {name: (w, h)}, 'order': [SITE/MACRO names in file order],
    'macros': {name: {class, size, site, symmetry, pins: {name: {direction, use, shape,
    ports: [[(layer, x0, y0, x1, y1) nm]]}}, obs: [(layer, x0, y0, x1, y1)]}}}."""
    lines = [ln.split("#", 1)[0].strip() for ln in text.splitlines()]
    lines = [ln for ln in lines if ln]
    out = {"sites": {}, "order": [], "macros": {}}
    i = 0

    def nm(tok):
        return round(float(tok) * NM)

    while i < len(lines):
        words = lines[i].rstrip(";").split()
        if words[0] == "SITE":
            name = words[1]
            i += 1
            while lines[i] != f"END {name}":
                w = lines[i].rstrip(";").split()
                if w[0] == "SIZE":
                    out["sites"][name] = (nm(w[1]), nm(w[3]))
                i += 1
            out["order"].append(("SITE", name))
        elif words[0] == "MACRO":
            name = words[1]
            m = {"pins": {}, "obs": []}
            out["macros"][name] = m
            out["order"].append(("MACRO", name))
            i += 1
            while lines[i] != f"END {name}":
                w = lines[i].rstrip(";").split()
                if w[0] == "CLASS":
                    m["class"] = " ".join(w[1:])
                elif w[0] == "SIZE":
                    m["size"] = (nm(w[1]), nm(w[3]))
                elif w[0] == "SITE":
                    m["site"] = w[1]
                elif w[0] == "SYMMETRY":
                    m["symmetry"] = w[1:]
                elif w[0] == "PIN":
                    pname = w[1]
                    pin = {"ports": [], "shape": None}
                    i += 1
                    while lines[i] != f"END {pname}":
                        pw = lines[i].rstrip(";").split()
                        if pw[0] == "DIRECTION":
                            pin["direction"] = pw[1]
                        elif pw[0] == "USE":
                            pin["use"] = pw[1]
                        elif pw[0] == "SHAPE":
                            pin["shape"] = pw[1]
                        elif pw[0] == "PORT":
                            port, layer = [], None
                            i += 1
                            while lines[i] != "END":
                                rw = lines[i].rstrip(";").split()
                                if rw[0] == "LAYER":
                                    layer = rw[1]
                                elif rw[0] == "RECT":
                                    port.append((layer, *map(nm, rw[1:5])))
                                i += 1
                            pin["ports"].append(port)
                        i += 1
                    m["pins"][pname] = pin
                elif w[0] == "OBS":
                    layer = None
                    i += 1
                    while lines[i] != "END":
                        rw = lines[i].rstrip(";").split()
                        if rw[0] == "LAYER":
                            layer = rw[1]
                        elif rw[0] == "RECT":
                            m["obs"].append((layer, *map(nm, rw[1:5])))
                        i += 1
                i += 1
        i += 1
    return out


# -- pin access on the routing grid -------------------------------------------
MCON = round(0.17 * NM)  # mcon landing, the via cut that reaches li1 from a met1 track


def _covered(box, rects) -> bool:
    """Is the box (x0, y0, x1, y1) covered by the union of rects?"""
    x0, y0, x1, y1 = box
    xs = sorted({x0, x1, *[v for r in rects for v in (r[0], r[2]) if x0 < v < x1]})
    ys = sorted({y0, y1, *[v for r in rects for v in (r[1], r[3]) if y0 < v < y1]})
    for a, b in zip(xs, xs[1:]):
        for c, d in zip(ys, ys[1:]):
            cx, cy = (a + b) / 2, (c + d) / 2
            if not any(r[0] <= cx <= r[2] and r[1] <= cy <= r[3] for r in rects):
                return False
    return True


R = rules.core
LI_SPACE = round(R["li.3"] * NM)
M1_SPACE = round(R["m1.2"] * NM)
M1_ENC, M1_ENC2 = round(R["m1.4"] * NM), round(R["m1.5"] * NM)


def _overlaps(box, rects) -> bool:
    return any(box[0] < r[2] and r[0] < box[2] and box[1] < r[3] and r[1] < box[3] for r in rects)


def _grow(box, dx, dy):
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def access_points(pin: dict, width: int, height: int, others=()) -> list[tuple[str, int, int]]:
    """(layer, x, y) crossings of li1 vertical and met1 horizontal tracks where a centred
    0.17 um mcon square lies inside the pin's li1 (or met1) shapes, clear of `others`
    ((layer, x0, y0, x1, y1): OBS and other pins) by li.3 on li1 and by m1.2 around the
    mcon's met1 landing (m1.5 along the track, m1.4 across)."""
    xs = [round((T.li1_offset + k * T.li1_pitch) * NM) for k in range(round(width / (T.li1_pitch * NM)))]
    ys = [round((T.met1_offset + k * T.met1_pitch) * NM) for k in range(round(height / (T.met1_pitch * NM)))]
    found = []
    for layer in ("li1", "met1"):
        rects = [r[1:] for port in pin["ports"] for r in port if r[0] == layer]
        for x in xs:
            for y in ys:
                h = MCON // 2
                sq = (x - h, y - h, x + h + MCON % 2, y + h + MCON % 2)
                if not (rects and _covered(sq, rects)):
                    continue
                li_block = [o[1:] for o in others if o[0] == "li1"]
                m1_block = [o[1:] for o in others if o[0] == "met1"]
                if layer == "li1" and _overlaps(_grow(sq, LI_SPACE, LI_SPACE), li_block):
                    continue
                pad = _grow(sq, M1_ENC2, M1_ENC)
                if _overlaps(_grow(pad, M1_SPACE, M1_SPACE), m1_block):
                    continue
                found.append((layer, x, y))
    return found


def pin_access_problems(parsed: dict) -> list[str]:
    """Every signal pin needs on-grid access at two or more track crossings; list failures."""
    problems = []
    for mname, m in parsed["macros"].items():
        w, h = m["size"]
        for pname, pin in m["pins"].items():
            if pin.get("use", "SIGNAL") != "SIGNAL":
                continue
            others = list(m["obs"]) + [r for qn, q in m["pins"].items() if qn != pname
                                       for port in q["ports"] for r in port]
            pts = {(x, y) for _, x, y in access_points(pin, w, h, others)}
            if len(pts) < 2:
                problems.append(f"{mname}/{pname}: {len(pts)} on-grid access point(s)")
    return problems


# -- GDS pin shapes read back with gdstk --------------------------------------
def gds_pin_rects(gds_path: Path, cell_name: str) -> dict[str, set]:
    """Pin name -> {(layer, x0, y0, x1, y1) nm} from `.pin` polygons touching-connected to a label."""
    lib = gdstk.read_gds(str(gds_path), unit=1e-9)
    top = next(c for c in lib.cells if c.name == cell_name).copy(cell_name + "_flat").flatten()
    by_num = {(L.gds_layer, L.gds_datatype): name for name, L in LAYERS.items()}
    pins: dict[str, list] = {}
    for poly in top.polygons:
        name = by_num.get((poly.layer, poly.datatype), "")
        if name.endswith(".pin") or name == "nwell":
            (x0, y0), (x1, y1) = poly.bounding_box()
            assert len(poly.points) == 4, "pin polygons are rectangles"
            key = name[:-4] if name.endswith(".pin") else "nwell drawing"
            pins.setdefault(key, []).append(tuple(round(v) for v in (x0, y0, x1, y1)))
    out: dict[str, set] = {}
    for lab in top.labels:
        name = by_num.get((lab.layer, lab.texttype), "")
        base = name.rsplit(".", 1)[0]
        x, y = lab.origin
        seeds = [r for r in pins.get(base, []) if r[0] <= x <= r[2] and r[1] <= y <= r[3]]
        if not seeds and base == "nwell":  # VPB as a label on the drawn nwell, like the kit hd LEF
            seeds = [r for r in pins.get("nwell drawing", []) if r[0] <= x <= r[2] and r[1] <= y <= r[3]]
        group = set(seeds)
        grow = True
        while grow:
            grow = False
            for r in pins.get(base, []):
                if r not in group and any(r[0] <= g[2] and g[0] <= r[2] and r[1] <= g[3] and g[1] <= r[3]
                                          for g in group):
                    group.add(r)
                    grow = True
        out.setdefault(lab.text, set()).update((base, *r) for r in group)
    return out


def lef_vs_gds_problems(parsed_macro: dict, gds_pins: dict[str, set]) -> list[str]:
    """Each LEF pin's rects must equal the labelled `.pin` shapes of the same name in the GDS."""
    problems = []
    for pname in sorted(set(parsed_macro["pins"]) | set(gds_pins)):
        lef_rects = {r for port in parsed_macro["pins"].get(pname, {"ports": []})["ports"] for r in port}
        gds = gds_pins.get(pname, set())
        if lef_rects != gds:
            problems.append(f"{pname}: only in LEF {sorted(lef_rects - gds)}, only in GDS {sorted(gds - lef_rects)}")
    return problems


# -- small cells of our own ---------------------------------------------------
def _rails(c: Cell, w: float):
    c.rect("prBoundary", 0, 0, w, T.height)
    c.pin("met1", "VGND", 0, -T.rail_width / 2, w, T.rail_width / 2)
    c.pin("met1", "VPWR", 0, T.height - T.rail_width / 2, w, T.height + T.rail_width / 2)
    c.rect("li1", 0, -0.085, w, 0.085)
    c.rect("li1", 0, T.height - 0.085, w, T.height + 0.085)


def fake_inv() -> Cell:
    """3 sites: A on the x=0.24 li1 track, Y an L of two li1.pin rects, one li1 and one met1 OBS shape."""
    c = Cell("bs_fakeinv_1", rules.core)
    _rails(c, 1.44)
    c.pin("li1", "A", 0.155, 1.0, 0.325, 2.2)
    c.pin("li1", "Y", 0.635, 0.5, 0.805, 3.5)
    c.rect("li1", 0.615, 0.6, 0.805, 3.4)  # same-net li1 beside the pin: not an OBS
    c.rect("li1", 0.805, 3.3, 1.285, 3.5)
    c.rect("li1.pin", 0.805, 3.3, 1.285, 3.5)
    c.rect("li1", 1.115, 0.4, 1.285, 3.0)
    c.rect("met1", 0.9, 1.5, 1.3, 1.8)
    c.rect("nwell", -0.19, 2.0, 1.63, 4.26)
    c.label("nwell.label", "VPB", 0.72, 3.0)
    c.rect("pwell.pin", 0.1, 0.1, 1.34, 1.0)
    c.label("pwell.label", "VNB", 0.72, 0.5)
    return c


def fake_ls() -> Cell:
    """6 sites with a full-height VDDL met2 strap centred at x=1.68 and pin D, output X."""
    c = Cell("bs_fakels_1", rules.core)
    w = 2.88
    _rails(c, w)
    x = T.vddl_strap_x
    c.pin("met2", "VDDL", x - T.vddl_strap_width / 2, 0, x + T.vddl_strap_width / 2, T.height)
    c.pin("li1", "D", 0.155, 1.0, 0.325, 3.0)
    c.pin("li1", "X", 2.555, 0.6, 2.725, 3.4)
    c.rect("nwell", -0.19, 2.0, 3.07, 4.26)
    c.rect("nwell.pin", -0.19, 2.0, 3.07, 4.26)
    c.label("nwell.label", "VPB", 0.72, 3.0)
    c.pin_directions = {"D": "INPUT"}
    return c


def fake_tap() -> Cell:
    c = Cell("bs_tap_1", rules.core)
    _rails(c, 0.48)
    return c


def fake_cells() -> list[Cell]:
    return [fake_inv(), fake_ls(), fake_tap()]


# -- writer format ------------------------------------------------------------
def test_macro_header_and_pins():
    text = lef.lef_text(fake_inv(), rules.core)
    p = parse_lef(text)
    assert p["order"] == [("SITE", "bs_site"), ("MACRO", "bs_fakeinv_1")]
    assert p["sites"]["bs_site"] == (480, 4070)
    m = p["macros"]["bs_fakeinv_1"]
    assert m["class"] == "CORE" and m["size"] == (1440, 4070) and m["site"] == "bs_site"
    assert m["symmetry"] == ["X", "Y"]
    assert text.startswith("VERSION 5.8 ;")
    assert "ORIGIN 0.000 0.000 ;" in text
    pins = m["pins"]
    assert set(pins) == {"A", "Y", "VGND", "VPWR", "VPB", "VNB"}
    assert (pins["A"]["direction"], pins["A"]["use"]) == ("INPUT", "SIGNAL")
    assert (pins["Y"]["direction"], pins["Y"]["use"]) == ("OUTPUT", "SIGNAL")
    assert (pins["VGND"]["use"], pins["VGND"]["shape"]) == ("GROUND", "ABUTMENT")
    assert pins["VGND"]["ports"] == [[("met1", 0, -240, 1440, 240)]]
    assert pins["VPWR"]["ports"] == [[("met1", 0, 3830, 1440, 4310)]]
    assert (pins["VPB"]["use"], pins["VPB"]["ports"][0][0][0]) == ("POWER", "nwell")
    assert (pins["VNB"]["use"], pins["VNB"]["ports"][0][0][0]) == ("GROUND", "pwell")
    assert sorted(pins["Y"]["ports"][0]) == [("li1", 635, 500, 805, 3500), ("li1", 805, 3300, 1285, 3500)]
    # OBS: li1 rails and the internal strip; met1 wire; nothing of the pins' own shapes
    assert ("li1", 1115, 400, 1285, 3000) in m["obs"]
    assert ("li1", 0, -85, 1440, 85) in m["obs"]
    assert ("met1", 900, 1500, 1300, 1800) in m["obs"]
    assert not any(o[0] == "met1" and o[2] < 300 for o in m["obs"]), "rail metal is a pin, not OBS"
    assert not any(o[0] == "li1" and 600 <= o[0 + 1] <= 820 for o in m["obs"]), "Y's own li1 is not OBS"
    assert len([o for o in m["obs"] if o[0] == "li1"]) == 3


def test_classes_directions_and_overrides():
    ls, tap = fake_ls(), fake_tap()
    m = parse_lef(lef.lef_text(ls, rules.core))["macros"]["bs_fakels_1"]
    assert m["pins"]["VDDL"]["use"] == "POWER" and m["pins"]["VDDL"]["direction"] == "INOUT"
    half = T.vddl_strap_width / 2
    strap = ("met2", round((T.vddl_strap_x - half) * 1000), 0, round((T.vddl_strap_x + half) * 1000), 4070)
    assert m["pins"]["VDDL"]["ports"] == [[strap]]
    assert m["pins"]["X"]["direction"] == "OUTPUT"
    ls.pin_directions = {"X": "INOUT"}
    assert parse_lef(lef.lef_text(ls, rules.core))["macros"]["bs_fakels_1"]["pins"]["X"]["direction"] == "INOUT"
    assert parse_lef(lef.lef_text(tap, rules.core))["macros"]["bs_tap_1"]["class"] == "CORE WELLTAP"
    tap.lef_class = "CORE SPACER"
    assert parse_lef(lef.lef_text(tap, rules.core))["macros"]["bs_tap_1"]["class"] == "CORE SPACER"


def test_output_is_deterministic_and_library_has_site_first():
    a = lef.library_lef(fake_cells(), rules.core)
    b = lef.library_lef(list(reversed(fake_cells())), rules.core)
    assert a == b
    p = parse_lef(a)
    assert p["order"][0] == ("SITE", "bs_site")
    assert [n for k, n in p["order"] if k == "SITE"] == ["bs_site"]
    assert [n for k, n in p["order"] if k == "MACRO"] == ["bs_fakeinv_1", "bs_fakels_1", "bs_tap_1"]
    assert a.rstrip().endswith("END LIBRARY")


def test_label_without_pin_shape_is_an_error():
    c = fake_inv()
    c.label("li1.label", "B", 1.2, 1.0)  # on drawn li1 but no li1.pin
    with pytest.raises(ValueError, match="no li1.pin"):
        lef.lef_text(c, rules.core)


def test_width_off_site_grid_is_an_error():
    c = Cell("bs_bad_1", rules.core)
    _rails(c, 0.5)
    with pytest.raises(ValueError, match="multiple"):
        lef.lef_text(c, rules.core)


# -- pin access -----------------------------------------------------------------
def test_pin_access_of_our_small_cells():
    p = parse_lef(lef.library_lef(fake_cells(), rules.core))
    assert pin_access_problems(p) == []
    pts = access_points(p["macros"]["bs_fakeinv_1"]["pins"]["A"], 1440, 4070)
    assert {(x, y) for _, x, y in pts} == {(240, 1295), (240, 1665), (240, 2035)}


@pytest.mark.parametrize("case, culprit", [
    ("off_track.lef", "bs_damaged_1/A"),      # li1 strip 0.10 um right of its track
    ("one_track.lef", "bs_damaged_1/B"),      # spans a single met1 track
    ("narrow.lef", "bs_damaged_1/C"),         # 0.14 um wide: the 0.17 mcon does not fit
    ("obs_abuts.lef", "bs_damaged_1/D"),      # li1 OBS touching the pin along its length
    ("met1_blocked.lef", "bs_damaged_1/E"),   # met1 OBS over the crossings
])
def test_pin_access_rejects_damaged_lef(case, culprit):
    problems = pin_access_problems(parse_lef((CASES / case).read_text()))
    assert [q.split(":")[0] for q in problems] == [culprit], problems


# -- LEF vs GDS, committed LEF -------------------------------------------------
def test_lef_pins_equal_gds_pin_shapes(tmp_path):
    for cell in fake_cells():
        gds = cell.write_gds(tmp_path / f"{cell.name}.gds")
        macro = parse_lef(lef.lef_text(cell, rules.core))["macros"][cell.name]
        assert lef_vs_gds_problems(macro, gds_pin_rects(gds, cell.name)) == []


def test_damaged_lef_copy_is_caught(tmp_path):
    """tests/cases/lef/fakeinv_pin_moved.lef: bs_fakeinv_1 with A moved 0.37 um up (off its shape)."""
    cell = fake_inv()
    gds = cell.write_gds(tmp_path / "inv.gds")
    damaged = parse_lef((CASES / "fakeinv_pin_moved.lef").read_text())["macros"]["bs_fakeinv_1"]
    problems = lef_vs_gds_problems(damaged, gds_pin_rects(gds, cell.name))
    assert len(problems) == 1 and problems[0].startswith("A:"), problems
    # the damaged copy still has pin access: only the GDS comparison catches it
    assert pin_access_problems({"macros": {"m": damaged}}) == []
    # and the committed-vs-regenerated diff catches it too
    diff = lef.diff_text((CASES / "fakeinv_pin_moved.lef").read_text(), lef.lef_text(cell, rules.core),
                         "core-boundary/bs_fakeinv_1.lef")
    assert diff is not None and "-        RECT 0.155 1.370 0.325 2.570 ;" in diff


def test_diff_text():
    assert lef.diff_text("a\n", "a\n", "x") is None
    assert "missing" in lef.diff_text(None, "a\n", "x")
    assert lef.committed_path("bs_inv_1", "io-boundary").parts[-2:] == ("io-boundary", "bs_inv_1.lef")


# -- the real cells ----------------------------------------------------------------
REAL_PARAMS = [(c, n) for c in sorted(rules.CONFIGS) for n in sorted(cells.CELLS)]


@pytest.mark.parametrize("config, name", REAL_PARAMS)
def test_real_cell_lef(config, name, tmp_path):
    rs = rules.config(config)
    cell = cells.build(name, rs)
    text = lef.lef_text(cell, rs)
    p = parse_lef(text)
    m = p["macros"][name]
    assert m["size"][1] == 4070 and m["size"][0] % 480 == 0
    assert pin_access_problems(p) == []
    gds = cell.write_gds(tmp_path / f"{name}.gds")
    assert lef_vs_gds_problems(m, gds_pin_rects(gds, name)) == []
    for pname in ("VPWR", "VGND"):
        assert pname in m["pins"] and m["pins"][pname]["shape"] == "ABUTMENT", pname
    assert not any(r[0] == "met2" for r in m["obs"]), "met2 is reserved for the VDDL strap"


@pytest.mark.parametrize("config, name", REAL_PARAMS)
def test_committed_lef_equals_regenerated(config, name):
    diff = lef.check_committed(name, config)
    assert diff is None, f"stale LEF; run `.venv/bin/python -m border_shift.lef`\n{diff}"


def verilog_directions(name: str) -> dict:
    """{port: INPUT/OUTPUT} of the signal ports of the hand-written Verilog model cells/<name>/<name>.v."""
    text = (Path(__file__).resolve().parents[1] / "cells" / name / f"{name}.v").read_text()
    return {port: direction.upper()
            for direction, port in re.findall(r"^\s*(input|output)\s+wire\s+(\w+)", text, re.M)
            if port not in ("VPWR", "VGND", "VPB", "VNB", "VDDL")}


@pytest.mark.parametrize("config, name", REAL_PARAMS)
def test_lef_directions_equal_verilog_model(config, name):
    """Synthesis and the router read directions from the LEF/Liberty: an output marked INPUT
    (as X_N of the DCVSL gates once was) leaves its net undriven in a block."""
    committed = Path(__file__).resolve().parents[1] / "lef" / config / f"{name}.lef"
    pins = parse_lef(committed.read_text())["macros"][name]["pins"]
    lef_dirs = {p: v["direction"] for p, v in pins.items() if v["use"] == "SIGNAL"}
    assert lef_dirs == verilog_directions(name)


# -- docs/template.md band table ----------------------------------------------------
def test_template_doc_numbers():
    """Every `| \\`field\\` | ... | core | io |` row of docs/template.md equals template.row()."""
    from border_shift import template
    doc = (Path(__file__).parent.parent / "docs" / "template.md").read_text()
    rows = re.findall(r"^\| `(\w+)` \| [^|]+\| ([\d.]+) \| ([\d.]+) \|$", doc, re.M)
    assert len(rows) >= 10, rows
    for field, core, io in rows:
        for rs, value in ((rules.core, core), (rules.io, io)):
            assert getattr(template.row(rs), field) == pytest.approx(float(value)), (field, rs.name)
