"""Row template drawing: rails, wells, implants, hvi/hvntm bands, markers, taps, pins.

Every cell of a configuration draws the same full-width bands at the same y
(`Row`), so cells abut in R0/MY and in rows flipped about X (MX) sharing a rail.
All values are um and derive from the rule tables in `rules.py`:

- p tap under VGND and n tap under VPWR are centred on the rail (tap cell only);
- nmos diffs lie in [n_lo, n_hi], pmos diffs in [p_lo, p_hi];
- the gap between them holds the poly-contact row (licon bottom at `pc_y`) and
  the li1 bars joining drains;
- implants: psdm (p tap) | nsdm (nmos) | psdm (pmos) | nsdm (n tap), abutting at fixed y;
- nwell from `nwell_lo` to above the VPWR rail, hvi (io-boundary) over the whole cell,
  hvntm over the nmos band; wells/hvi/hvntm run `x_ext` past both cell edges so that
  neighbours merge and a row end still encloses its diffs.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .geometry import GRID_NM, Cell
from .rules import RuleSet, row_band

GRID = GRID_NM / 1000
"""Manufacturing grid, um."""


def snap_up(v: float) -> float:
    """Round up to the 0.005 um grid."""
    return round(math.ceil(round(v / GRID, 6)) * GRID, 3)


def snap(v: float) -> float:
    """Round to the nearest 0.005 um grid point."""
    return round(round(v / GRID) * GRID, 3)


@dataclass(frozen=True)
class Row:
    """Derived template numbers of one configuration (um)."""

    rules: RuleSet
    hv: bool
    height: float
    site: float
    lic: float            # licon size
    tap_half: float       # tap half-height about its rail
    diff_space: float     # diff-diff spacing (and 2x the diff inset from cell edges)
    diff_inset: float     # minimum distance of any diff/tap from a cell's left/right edge
    n_lo: float
    n_hi: float
    pc_y: float           # bottom of the poly-contact licon row
    p_lo: float
    p_hi: float
    nwell_lo: float
    nwell_top_ext: float  # nwell above the VPWR rail centre
    x_ext: float          # wells/hvi/hvntm beyond the cell's left/right edges
    imp_lo: float         # psdm (p tap) | nsdm boundary
    imp_hi: float         # psdm (pmos) | nsdm (n tap) boundary
    pc_pdiff: float       # poly licon to p diff spacing
    li_rail_half: float   # li1 rail half-height

    @property
    def ntap_lo(self) -> float:
        return round(self.height - self.tap_half, 3)

    def tracks_x(self, width: float) -> list[float]:
        """li1 track centres x inside a cell of `width` um."""
        t = self.rules.template
        n = round(width / t.site)
        return [round(t.li1_offset + k * t.li1_pitch, 3) for k in range(n)]


def row(rules: RuleSet) -> Row:
    """Compute the band positions of configuration `rules`."""
    r, t = rules, rules.template
    hv = rules.high_voltage
    lic = r["licon.1"]
    tap_half = snap_up(lic / 2 + r["licon.7"])
    diff_space = r["hvdifftap.15a"] if hv else r["difftap.3"]
    ndiff_ptap = max(r["hvdifftap.15b"], 2 * r["hvntm.3"]) if hv else r["difftap.3"]
    ndiff_nwell = r["hvdifftap.18"] if hv else r["difftap.9"]
    nwell_pdiff = r["hvdifftap.17"] if hv else r["difftap.8"]
    nwell_ntap = r["hvdifftap.19"] if hv else r["difftap.10"]
    pc_pdiff = r["licon.9"] + r["psd.5a"]
    n_lo = snap_up(tap_half + ndiff_ptap)
    n_hi = round(n_lo + row_band(rules, "nmos_band"), 3)
    pc_y = round(n_hi + r["licon.14"], 3)
    nwell_lo = round(n_hi + ndiff_nwell, 3)
    p_lo = snap_up(max(nwell_lo + nwell_pdiff, pc_y + lic + pc_pdiff))
    p_hi = round(t.height - tap_half - r["difftap.3"], 3)
    imp_lo = snap((tap_half + n_lo) / 2)
    imp_hi = snap((p_hi + t.height - tap_half) / 2)
    row_ = Row(rules=rules, hv=hv, height=t.height, site=t.site, lic=lic, tap_half=tap_half,
               diff_space=diff_space, diff_inset=snap_up(diff_space / 2), n_lo=n_lo, n_hi=n_hi,
               pc_y=pc_y, p_lo=p_lo, p_hi=p_hi, nwell_lo=nwell_lo,
               nwell_top_ext=snap_up(tap_half + nwell_ntap), x_ext=nwell_pdiff,
               imp_lo=imp_lo, imp_hi=imp_hi, pc_pdiff=pc_pdiff, li_rail_half=snap_up(r["li.1"] / 2))
    _check(row_)
    return row_


def _check(w: Row) -> None:
    """Assert the band rules the derivation relies on (raises ValueError)."""
    r = w.rules
    imp = r["nsd.5a"]
    checks = {
        "implant p tap": w.imp_lo - w.tap_half >= imp,
        "implant nmos": w.n_lo - w.imp_lo >= imp and w.nwell_lo - w.n_hi >= imp,
        "implant pmos": w.p_lo - w.nwell_lo >= imp and w.imp_hi - w.p_hi >= imp,
        "implant n tap": w.ntap_lo - w.imp_hi >= imp,
        "pmos band": w.p_hi > w.p_lo,
        "nwell.2a across VGND": 2 * w.nwell_lo >= r["nwell.2a"],
        "diff inset vs implant": w.diff_inset >= imp,
    }
    if w.hv:
        checks["hvntm.2 across VGND"] = 2 * (w.n_lo - r["hvntm.3"]) >= r["hvntm.2"]
    bad = [k for k, ok in checks.items() if not ok]
    if bad:
        raise ValueError(f"{r.name} row template violates: {', '.join(bad)}")


def draw_row(cell: Cell, rules: RuleSet, width: float, tap: bool = False) -> Row:
    """Draw the template of a cell `width` um wide: rails, bands, markers, body labels.

    With `tap`, also draw the p tap (VGND) and n tap (VPWR) of the tap cell.
    """
    w = row(rules)
    r, t = rules, rules.template
    H, W = t.height, width
    if abs(W / t.site - round(W / t.site)) > 1e-9:
        raise ValueError(f"cell {cell.name} width {W} is not a whole number of {t.site} um sites")
    # met1 + li1 rails with an mcon per site
    hr = t.rail_width / 2
    for y, net in ((0.0, "VGND"), (H, "VPWR")):
        cell.pin("met1", net, 0, y - hr, W, y + hr)
        cell.rect("li1", 0, y - w.li_rail_half, W, y + w.li_rail_half)
        for x in w.tracks_x(W):
            cell.rect("mcon", x - r["ct.1"] / 2, y - r["ct.1"] / 2, x + r["ct.1"] / 2, y + r["ct.1"] / 2)
    # implants: psdm | nsdm | psdm | nsdm
    cell.rect("psdm", 0, -w.imp_lo, W, w.imp_lo)
    cell.rect("nsdm", 0, w.imp_lo, W, w.nwell_lo)
    cell.rect("psdm", 0, w.nwell_lo, W, w.imp_hi)
    cell.rect("nsdm", 0, w.imp_hi, W, H + (H - w.imp_hi))
    # wells and HV marker layers
    xe = w.x_ext
    cell.rect("nwell", -xe, w.nwell_lo, W + xe, H + w.nwell_top_ext)
    if w.hv:
        cell.rect("hvi", -xe, -w.nwell_top_ext, W + xe, H + w.nwell_top_ext)
        cell.rect("hvntm", -xe, w.n_lo - r["hvntm.3"], W + xe, w.n_hi + r["hvntm.3"])
    cell.rect("areaid.standardc", 0, 0, W, H)
    cell.rect("prBoundary", 0, 0, W, H)
    # body pins like the kit: VPB on nwell at the VPWR rail, VNB on the substrate at VGND
    x0 = t.li1_offset - r["ct.1"] / 2
    x1 = t.li1_offset + r["ct.1"] / 2
    h = r["ct.1"] / 2
    cell.rect("nwell.pin", x0, H - h, x1, H + h)
    cell.label("nwell.label", "VPB", t.li1_offset, H)
    cell.rect("pwell.pin", x0, -h, x1, h)
    cell.label("pwell.label", "VNB", t.li1_offset, 0)
    if tap:
        for y in (0.0, H):
            cell.rect("tap", w.diff_inset, y - w.tap_half, W - w.diff_inset, y + w.tap_half)
            for x in w.tracks_x(W):
                cell.rect("licon1", x - w.lic / 2, y - w.lic / 2, x + w.lic / 2, y + w.lic / 2)
    return w


def npc_band(cell: Cell, rules: RuleSet, width: float, y_lo: float | None = None,
             y_hi: float | None = None) -> None:
    """Full-width npc over the poly-contact row (or over licon rows y_lo..y_hi, licon bottoms)."""
    w = row(rules)
    lo = w.pc_y if y_lo is None else y_lo
    hi = w.pc_y if y_hi is None else y_hi
    e = rules["licon.15"]
    cell.rect("npc", 0, lo - e, width, hi + w.lic + e)


def signal_pin(cell: Cell, rules: RuleSet, name: str, x: float, y0: float, y1: float) -> None:
    """li1 pin strip of width li.1 centred on track x, from y0 to y1 (must cross >= 2 free met1 tracks)."""
    t = rules.template
    if abs((x - t.li1_offset) / t.li1_pitch - round((x - t.li1_offset) / t.li1_pitch)) > 1e-9:
        raise ValueError(f"pin {name} of {cell.name} at x={x} is not on an li1 track")
    if round((y0 + y1) * 1000) % (2 * round(GRID * 1000)):
        y1 = round(y1 - GRID, 3)   # keep the pin centre (its label) on the grid
    half = rules["ct.1"] / 2
    free = [y for y in t.met1_tracks[1:-1] if y0 <= y - half and y + half <= y1]
    if len(free) < 2:
        raise ValueError(f"pin {name} of {cell.name} spans {len(free)} free met1 tracks, needs 2")
    hw = rules["li.1"] / 2
    cell.pin("li1", name, snap(x - hw), y0, snap(x + hw), y1)


def vddl_strap(cell: Cell, rules: RuleSet) -> tuple[float, float]:
    """The VDDL pin: a full-height met2 bar on the template's strap position (x0, x1 returned, um).

    In a block the pdngen VDDL strap lies exactly over it. Only cells with a VDDL supply draw it;
    a via (via.1a) down to met1 inside the bar takes VDDL to the devices.
    """
    t = rules.template
    x0, x1 = snap(t.vddl_strap_x - t.vddl_strap_width / 2), snap(t.vddl_strap_x + t.vddl_strap_width / 2)
    cell.pin("met2", "VDDL", x0, 0, x1, t.height)
    return x0, x1
