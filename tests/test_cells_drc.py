"""Sign-off of the generated cells, every cell x configuration:

- Magic drc(full) and the KLayout mr deck on `tap | cell | tap` (zero violations each);
- netgen LVS of the Magic extraction of the lone cell against cells/<cell>/<cell>.<config>.cdl;
  device-less cells (fill, tap) are checked on their extracted ports instead (netgen skips
  empty circuits), so a tap that does not tie its wells fails;
- both decks on the abutment array (arrays.abutment_array: R0 row + MX row sharing VPWR)
  and on a row of alternating R0/MY cells.
Run in parallel: `pytest -n auto tests/test_cells_drc.py`.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from border_shift import arrays, rules
from border_shift.cells import CELLS, build
from border_shift.geometry import Cell

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = sorted(rules.CONFIGS)
CASES = [(name, cfg) for cfg in CONFIGS for name in sorted(CELLS)]
HAVE_TOOLS = all(shutil.which(t) for t in ("magic", "klayout", "netgen"))

#: Expected extracted nets of device-less cells: each group of pins is one net.
NO_DEVICE_NETS = {
    "bs_fill_1": [{"VGND"}, {"VNB"}, {"VPB"}, {"VPWR"}],
    "bs_fill_2": [{"VGND"}, {"VNB"}, {"VPB"}, {"VPWR"}],
    "bs_tap_1": [{"VGND", "VNB"}, {"VPB", "VPWR"}],
}
#: Cells whose body labels (VNB, VPB) are tied to the rails inside the cell and are not ports.
TIED_BODY = {"bs_tap_1": {"VNB", "VPB"}}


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
    assert not [r for r in cell.rects if r.layer.startswith("met2") or r.layer == "via"], "cells use no met2"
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
    else:
        assert pins[-4:] == ["VGND", "VNB", "VPB", "VPWR"] and not set(pins[:-4]) & {"VGND", "VNB", "VPB", "VPWR"}
    vtext = (ROOT / "cells" / name / f"{name}.v").read_text()
    header = re.search(r"module\s+" + name + r"\s*\((.*?)\);", vtext, re.S).group(1)
    vports = re.findall(r"(?:input|output|inout)\s+wire\s+(\w+)", header)
    assert sorted(vports) == sorted(pins)
    assert "`ifdef USE_POWER_PINS" in header
    labels = {lab.text for lab in build(name, rules.config(config)).labels}
    assert labels == set(pins) | TIED_BODY.get(name, set())


# -- tool checks -------------------------------------------------------------
def _drc_both(gds: Path, top: str, work: Path, record=None, name=None, config=None):
    from border_shift.signoff import klayout_drc, magic_drc
    m = magic_drc.run_magic_drc(gds, top, work)
    k = klayout_drc.run_klayout_drc(gds, top, work)
    if record:
        record(name, config, "magic_drc", m.clean, m.summary())
        record(name, config, "klayout_drc", k.clean, k.summary())
    assert m.clean, f"Magic {m.summary()} ({m.report})"
    assert k.clean, f"KLayout {k.summary()} ({k.report})"


@pytest.mark.parametrize("name,config", CASES)
@pytest.mark.tools
@pytest.mark.skipif(not HAVE_TOOLS, reason="magic/klayout/netgen missing")
def test_cell_drc_tapped(name, config, tmp_path, record):
    rs = rules.config(config)
    tap = build(arrays.TAP_CELL, rs)
    cell = tap if name == arrays.TAP_CELL else build(name, rs)
    top = arrays.tapped(cell, tap)
    gds = top.write_gds(tmp_path / f"{top.name}.gds")
    _drc_both(gds, top.name, tmp_path, record, name, config)


@pytest.mark.parametrize("name,config", CASES)
@pytest.mark.tools
@pytest.mark.skipif(not HAVE_TOOLS, reason="magic/klayout/netgen missing")
def test_cell_lvs(name, config, tmp_path, record):
    from border_shift.signoff import extract, lvs
    rs = rules.config(config)
    cell = build(name, rs)
    gds = cell.write_gds(tmp_path / f"{name}.gds")
    spice = extract.extract_lvs(gds, name, tmp_path)
    path = cdl_path(name, config)
    _, pins, ndev = cdl_header(path)
    if ndev == 0:
        text = Path(spice).read_text()
        ports = re.search(r"^\.subckt\s+" + name + r"\s+(.*)$", text, re.M).group(1).split()
        devs = [ln for ln in text.splitlines() if ln[:1] in ("X", "M")]
        groups = NO_DEVICE_NETS[name]
        ok = (not devs and len(ports) == len(groups)
              and all(sum(p in g for p in ports) == 1 for g in groups)
              and set(pins) <= set().union(*groups)
              and all(sum(p in g for p in pins) <= 1 for g in groups))
        record(name, config, "lvs", ok, f"ports {ports}, devices {len(devs)}")
        assert ok, f"{name}: extracted ports {ports} / {len(devs)} devices, expected nets {groups}"
        return
    result = lvs.run_netgen_lvs(spice, name, path, tmp_path)
    record(name, config, "lvs", result.match, result.reason)
    assert result.match, f"{name} {config}: {result.reason} ({result.report})"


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
@pytest.mark.skipif(not HAVE_TOOLS, reason="magic/klayout/netgen missing")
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
    _drc_both(gds, top.name, tmp_path)
