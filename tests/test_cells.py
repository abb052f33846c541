"""Generated cells, every cell x configuration: whole sites, no met2, HV shapes inside hvi/hvntm,
views (CDL, Verilog, layout labels) agree; both DRC decks on the abutment array (R0 row + MX row
sharing VPWR, every pair abutting) and on a row of alternating R0/MY cells."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from border_shift import arrays, rules
from border_shift.cells import CELLS, build
from border_shift.geometry import Cell
from border_shift.signoff.klayout_drc import run_klayout_drc
from border_shift.signoff.magic_drc import run_magic_drc

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = sorted(rules.CONFIGS)
CASES = [(name, cfg) for cfg in CONFIGS for name in sorted(CELLS)]

#: Cells whose body labels (VNB, VPB) are tied to the rails inside the cell and are not ports.
TIED_BODY = {"bs_tap_1": {"VNB", "VPB"}}
#: Cells wider than the tap pitch that carry their own well taps: bodies are the rails, no VNB / VPB.
SELF_TAPPED = {"bs_dfrtp_1", "bs_lcff_cpn_1", "bs_lcff_cpn_2", "bs_lcff_phl_1", "bs_lcff_slls_1",
               "bs_dcvsl_maj3_1", "bs_dcvsl_mux2_1", "bs_dcvsl_nand2_1", "bs_dcvsl_xor2_1"}


def cdl_path(name: str, config: str) -> Path:
    return ROOT / "cells" / name / f"{name}.{config}.cdl"


def cdl_header(path: Path) -> tuple[str, list[str], int]:
    """(.subckt name, pins, device count) from a CDL file, without the device parser."""
    text = path.read_text()
    m = re.search(r"^\.subckt\s+(\S+)\s*(.*)$", text, re.M | re.I)
    assert m, f"{path}: no .subckt"
    devices = [ln for ln in text.splitlines() if ln.strip()[:1] in ("X", "x")]
    return m.group(1), m.group(2).split(), len(devices)


# -- fast checks (no tools) -------------------------------------------------
@pytest.mark.parametrize("name,config", CASES)
def test_cell_builds_on_sites(name, config):
    rs = rules.config(config)
    cell = build(name, rs)
    width = arrays.cell_width(cell)
    assert abs(width / rs.template.site - round(width / rs.template.site)) < 1e-9
    x0, y0, x1, y1 = cell.bbox("areaid.standardc")
    assert (x0, y0, y1) == (0, 0, round(rs.template.height * 1000))
    # no met2 and no via, except in a VDDL cell: exactly the template's VDDL strap, vias inside it
    t = rs.template
    strap = (round((t.vddl_strap_x - t.vddl_strap_width / 2) * 1000), 0,
             round((t.vddl_strap_x + t.vddl_strap_width / 2) * 1000), round(t.height * 1000))
    met2 = [r for r in cell.rects if r.layer.startswith("met2")]
    vias = [r for r in cell.rects if r.layer == "via"]
    if "VDDL" in {lab.text for lab in cell.labels}:
        assert met2 and all((r.x0, r.y0, r.x1, r.y1) == strap for r in met2), "met2 only as the VDDL strap"
        assert vias and all(strap[0] <= r.x0 and r.x1 <= strap[2] for r in vias), "vias only under the strap"
    else:
        assert not met2 + vias, "cells use no met2"
    if rs.high_voltage:
        # every HV well / diff / poly inside hvi, every n diff inside hvntm
        hvi = [r for r in cell.rects if r.layer == "hvi"]
        hvntm = [r for r in cell.rects if r.layer == "hvntm"]
        assert hvi and all(any(h.x0 <= r.x0 and h.y0 <= r.y0 and r.x1 <= h.x1 and r.y1 <= h.y1 for h in hvi)
                           for r in cell.rects if r.layer in ("nwell", "diff", "tap", "poly"))
        nsd = [r for r in cell.rects if r.layer == "nsdm"]
        ndiff = [r for r in cell.rects if r.layer == "diff"
                 and any(n.y0 <= r.y0 and r.y1 <= n.y1 for n in nsd)]
        assert all(any(h.y0 <= r.y0 and r.y1 <= h.y1 for h in hvntm) for r in ndiff)


@pytest.mark.parametrize("name,config", CASES)
def test_views_agree(name, config):
    """CDL ports follow the convention, the Verilog module has the same ports."""
    sub, pins, _ = cdl_header(cdl_path(name, config))
    assert sub == name
    if name in TIED_BODY:   # the tap: bodies tied to the rails, so only the rails are ports
        assert pins == ["VGND", "VPWR"]
    elif name in SELF_TAPPED:
        std = pins[:-1] if pins[-1:] == ["VDDL"] else pins
        assert std[-2:] == ["VGND", "VPWR"] and not set(std[:-2]) & {"VGND", "VNB", "VPB", "VPWR", "VDDL"}
    else:
        if pins[-1:] == ["VDDL"]:   # level-converting cells: VDDL after the four standard supplies
            pins_std = pins[:-1]
        else:
            pins_std = pins
        assert pins_std[-4:] == ["VGND", "VNB", "VPB", "VPWR"]
        assert not set(pins_std[:-4]) & {"VGND", "VNB", "VPB", "VPWR", "VDDL"}
    vtext = (ROOT / "cells" / name / f"{name}.v").read_text()
    header = re.search(r"module\s+" + name + r"\s*\((.*?)\);", vtext, re.S).group(1)
    vports = re.findall(r"(?:input|output|inout)\s+wire\s+(\w+)", header)
    assert sorted(vports) == sorted(pins)
    assert "`ifdef USE_POWER_PINS" in header
    labels = {lab.text for lab in build(name, rules.config(config)).labels}
    assert labels == set(pins) | TIED_BODY.get(name, set())


# -- tool checks (per-cell DRC and LVS live in test_signoff_cells.py) ------------
def _mirror_row(cells: dict[str, Cell], rs) -> Cell:
    """One row walking every adjacency, cells alternately R0 and MY (mirrored about their own centre)."""
    tap = cells[arrays.TAP_CELL]
    order = [cells[n] for n in arrays.adjacency_sequence(list(cells))]
    row = arrays.with_taps(order, tap, rs.template.tap_pitch_max)
    top = Cell(f"mirror_{rs.name.replace('-', '_')}", rs)
    x = 0.0
    for i, c in enumerate(row):
        wdt = arrays.cell_width(c)
        if i % 2:
            top.instance(c, round(x + wdt, 3), 0.0, "MY", name=f"{c.name}_MY_{i}")
        else:
            top.instance(c, round(x, 3), 0.0, "R0", name=f"{c.name}_R0_{i}")
        x += wdt
    return top


@pytest.mark.parametrize("config", CONFIGS)
@pytest.mark.parametrize("kind", ["abutment", "mirror"])
@pytest.mark.tools
def test_arrays_drc(kind, config, tmp_path):
    rs = rules.config(config)
    cells = {n: build(n, rs) for n in sorted(CELLS)}
    top = arrays.abutment_array(cells, rs) if kind == "abutment" else _mirror_row(cells, rs)
    pairs = set()
    for inst_a, inst_b in zip(top.instances, top.instances[1:]):
        if inst_a.transform.dy == inst_b.transform.dy:
            pairs.add(frozenset((inst_a.cell.name, inst_b.cell.name)))
    want = {frozenset((a, b)) for a in cells for b in cells}
    assert want <= pairs, f"pairs never abutted: {sorted(map(sorted, want - pairs))}"
    gds = top.write_gds(tmp_path / f"{top.name}.gds")
    magic, klayout = run_magic_drc(gds, top.name, tmp_path), run_klayout_drc(gds, top.name, tmp_path)
    assert (magic.clean, klayout.clean) == (True, True), (magic.summary(), klayout.summary())


@pytest.mark.parametrize("config", CONFIGS)
def test_device_wider_than_its_band_is_refused(config):
    """An n device wider than the nmos band (rules.ROW_BANDS) or a p device wider than the pmos band
    would be drawn as a diff that leaves its band (extracted as a stray tiny device): refused."""
    from border_shift.cells.columns import C, G, LayoutError, draw
    from border_shift.template import row
    rs = rules.config(config)
    rw = row(rs)
    n_room, p_room = rw.n_hi - rw.n_lo, rw.p_hi - rw.p_lo
    l = rs.gate_length

    def inverter(wn, wp):
        return draw("bs_band_test", rs, [[C("Y"), G("A", "MN"), C("VGND")]], [[C("Y"), G("A", "MP"), C("VPWR")]],
                    {"MN": (wn, l), "MP": (wp, l)}, pins_left=["A"], pins_right=["Y"])

    inverter(n_room, p_room)
    with pytest.raises(LayoutError, match="MN: w .* does not fit the n band"):
        inverter(round(n_room + 0.05, 3), 0.42)
    with pytest.raises(LayoutError, match="MP: w .* does not fit the p band"):
        inverter(0.42, round(p_room + 0.05, 3))
