"""Render docs/template.png: one built cell with the row template dimensioned.

    .venv/bin/python -m border_shift.docs_figure [--cell NAME] [--config C] [--out docs/template.png]

Uses klayout.lay (the pip `klayout` module, no GUI): the cell's GDS is
written to build/<config>/, loaded into a LayoutView, overlaid with track
lines and dimension rulers taken from `rules.TEMPLATE`, and saved as PNG.
Without `--cell` the first level shifter of the registry is drawn (it shows
the VDDL strap); if `border_shift.cells` does not exist yet, a template-only
demo cell is drawn and the figure title says so.
"""
from __future__ import annotations

import argparse
from pathlib import Path

from . import rules as rules_mod
from .geometry import Cell
from .layers import LAYERS

# layer -> (fill colour, frame colour, dither pattern index, transparent?)
_STYLE = {
    "nwell": (0x9fc59f, 0x4f8f4f, 5, False),
    "hvi": (0xd0d0ff, 0x8080c0, 9, False),
    "diff": (0x2ca02c, 0x1b6b1b, 1, False),
    "tap": (0x2a7fff, 0x1b4fa0, 1, False),
    "poly": (0xd62728, 0x8b1a1a, 2, False),
    "licon1": (0x202020, 0x000000, 0, False),
    "li1": (0x9467bd, 0x5b3b7d, 3, False),
    "mcon": (0x404040, 0x000000, 0, False),
    "met1": (0x1f77b4, 0x0f4a73, 4, False),
    "via": (0xff7f0e, 0xa04f00, 0, False),
    "met2": (0xe6b800, 0x9c7c00, 6, False),
    "prBoundary": (0xffffff, 0x000000, 1, True),
}


def demo_cell(rules) -> Cell:
    """Template-only stand-in (rails, one li1 pin strip, VDDL strap) used until real cells exist."""
    t = rules.template
    c = Cell("template_demo", rules)
    w = 6 * t.site
    c.rect("prBoundary", 0, 0, w, t.height)
    c.pin("met1", "VGND", 0, -t.rail_width / 2, w, t.rail_width / 2)
    c.pin("met1", "VPWR", 0, t.height - t.rail_width / 2, w, t.height + t.rail_width / 2)
    li = rules["li.1"]
    c.rect("li1", 0, -li / 2, w, li / 2)
    c.rect("li1", 0, t.height - li / 2, w, t.height + li / 2)
    x = t.li1_offset
    c.pin("li1", "A", x - li / 2, 1.0, x + li / 2, 3.0)
    s = t.vddl_strap_x
    c.pin("met2", "VDDL", s - t.vddl_strap_width / 2, 0, s + t.vddl_strap_width / 2, t.height)
    return c


def pick_cell(name: str | None, rules) -> tuple[Cell, bool]:
    """(cell, is_real): the named cell, else the first level shifter, else the first cell, else the demo."""
    try:
        from . import cells
        registry = sorted(cells.CELLS)
    except (ImportError, AttributeError):
        if name:
            raise
        return demo_cell(rules), False
    if not name:
        shifters = [n for n in registry if n.startswith("bs_ls") or "lsbuf" in n]
        name = (shifters or [n for n in registry if n == "bs_buf_2"] or registry)[0]
    return cells.build(name, rules), True


def render(cell: Cell, rules, out: Path, title: str, width_px: int = 1800) -> Path:
    """Draw `cell` with tracks and dimensions into a PNG at `out`."""
    import klayout.db as db
    import klayout.lay as lay

    t = rules.template
    gds = Path("build") / rules.name / f"{cell.name}.gds"
    cell.write_gds(gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.1")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "false")
    view.set_config("ruler-color", "#000000")
    view.set_config("ruler-halo", "true")
    idx = view.load_layout(str(gds), True)
    view.active_cellview().cell_name = cell.name
    view.max_hier()
    view.clear_layers()
    for name, (fill, frame, dither, transparent) in _STYLE.items():
        L = LAYERS[name]
        lp = lay.LayerPropertiesNode()
        lp.source = f"{L.gds_layer}/{L.gds_datatype}@{idx + 1}"
        lp.name = name
        lp.fill_color, lp.frame_color, lp.dither_pattern = fill, frame, dither
        lp.transparent = transparent
        lp.width = 1
        view.insert_layer(view.end_layers(), lp)
    label = LAYERS["li1.label"], LAYERS["met1.label"], LAYERS["met2.label"]
    for L in label:
        lp = lay.LayerPropertiesNode()
        lp.source = f"{L.gds_layer}/{L.gds_datatype}@{idx + 1}"
        lp.name = L.name
        lp.frame_color = 0x000000
        view.insert_layer(view.end_layers(), lp)

    x0, _, x1, _ = cell.bbox("prBoundary") if any(r.layer == "prBoundary" for r in cell.flat_rects()) \
        else (0, 0, round(cell.bbox()[2]), 0)
    w = x1 / 1000.0
    h = t.height

    def ann(p1, p2, text="", style=lay.Annotation.StyleRuler, colour=0x000000, pos=None, halign=None):
        a = lay.Annotation()
        a.p1, a.p2 = db.DPoint(*p1), db.DPoint(*p2)
        a.fmt = text
        a.style = style
        a.outline = lay.Annotation.OutlineDiag
        a.angle_constraint = lay.Annotation.AngleAny
        a.snap = False
        a.main_position = pos if pos is not None else lay.Annotation.PositionCenter
        if halign is not None:
            a.main_xalign = halign
        view.insert_annotation(a)
        return a

    line = lay.Annotation.StyleLine
    # met1 tracks (horizontal) with their y
    for y in t.met1_tracks:
        ann((-0.75, y), (w + 0.25, y), "", line)
        ann((-1.55, y), (-0.8, y), f"y={y:.3f}", line, pos=lay.Annotation.PositionCenter)
    # li1 / met2 tracks on site centres, site boundaries
    k = 0
    while t.li1_offset + k * t.li1_pitch < w:
        x = t.li1_offset + k * t.li1_pitch
        ann((x, -0.55), (x, h + 0.4), "", line)
        k += 1
    # dimensions
    left = lay.Annotation.AlignLeft
    ann((w + 2.6, 0), (w + 2.6, h), f"row height {h:.2f} = 11 x {t.met1_pitch:.2f}",
        halign=lay.Annotation.AlignRight)
    ann((w + 0.35, -t.rail_width / 2), (w + 0.35, t.rail_width / 2),
        f"VGND met1 rail {t.rail_width:.2f}, y=0", halign=left)
    ann((w + 0.35, h - t.rail_width / 2), (w + 0.35, h + t.rail_width / 2),
        f"VPWR met1 rail {t.rail_width:.2f}, y={h:.2f}", halign=left)
    ann((0, -0.75), (t.site, -0.75), f"site {t.site:.2f}")
    ann((0, -1.15), (t.li1_offset, -1.15), f"li1/met2 track x={t.li1_offset:.2f}+{t.li1_pitch:.2f}k")
    ann((0, -1.55), (t.vddl_strap_x, -1.55), f"VDDL met2 strap centre {t.vddl_strap_x:.2f}")
    ann((0, t.met1_offset), (0.0, 0.0), "")  # anchor
    if not any(r.layer == "met2" for r in cell.flat_rects()):
        s0, s1 = t.vddl_strap_x - t.vddl_strap_width / 2, t.vddl_strap_x + t.vddl_strap_width / 2
        for x in (s0, s1):
            ann((x, -0.4), (x, h + 0.5), "", line)
        ann((s0, h + 0.5), (s1, h + 0.5), "", line)
        ann((s0, h + 0.5), (s0, h + 0.5), "VDDL met2 strap (level shifters; none here)", line,
            halign=lay.Annotation.AlignLeft)
    try:
        from .template import row as _row
        band = _row(rules)
        ann((-0.6, band.nwell_lo), (w + 0.2, band.nwell_lo), "", line)
        ann((w + 0.25, band.nwell_lo + 0.08), (w + 0.25, band.nwell_lo + 0.08), f"nwell from y={band.nwell_lo:.3f}",
            line, halign=lay.Annotation.AlignLeft)
    except ImportError:
        pass
    ann((-0.3, t.met1_tracks[1]), (-0.3, t.met1_tracks[2]), f"met1 pitch {t.met1_pitch:.2f}")
    ann((0, h + 0.75), (w, h + 0.75), f"{cell.name}: {w:.2f} um = {round(w / t.site)} sites")
    ann((-1.55, h + 1.25), (-1.55, h + 1.25), title, line, halign=lay.Annotation.AlignLeft)
    ann((-1.55, h + 1.0), (-1.55, h + 1.0),
        "met1 blue, met2 yellow, li1 purple, poly red, diff green, tap blue, nwell pale green",
        line, halign=lay.Annotation.AlignLeft)

    box = db.DBox(-1.9, -1.9, w + 2.9, h + 1.5)
    aspect = box.height() / box.width()
    view.zoom_box(box)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width_px, round(width_px * aspect), 2, 1, 0.5, box, False)
    return out


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--cell")
    p.add_argument("--config", default=rules_mod.core.name, choices=sorted(rules_mod.CONFIGS))
    p.add_argument("--out", default="docs/template.png")
    args = p.parse_args(argv)
    rs = rules_mod.config(args.config)
    cell, real = pick_cell(args.cell, rs)
    title = f"{cell.name} ({rs.name})" if real else "TEMPLATE DEMO (no real cell yet)"
    print(render(cell, rs, Path(args.out), title))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
