"""Our Magic .mag writer.

Magic stores device and contact *types* (nfet, ndiffc, mcon, via1 ...) rather
than mask layers, and derives implants, npc and hvi itself.  This writer turns
our mask-layer rectangles into those types: per Magic plane it cuts the cell
into elementary tiles at every rectangle edge, classifies each tile by the
mask layers covering it (the same boolean recipe as the kit's cifinput
style), and merges tiles of one type back into rectangles.  Coordinates are
in Magic internal units (magscale 1 2: 1 unit = 5 nm).
"""
from __future__ import annotations

from collections import defaultdict
from pathlib import Path as FsPath

from .fileio import atomic_write_text
from .geometry import GRID_NM, Cell, Rect
from .layers import layer as _layer

VIA1_BORDER_NM = 55
"""Magic draws via1 as the cut grown by this border (tech: squares-grid 55 150 170), nm."""

_MAGIC_TRANSFORM = {"R0": (1, 0, 0, 1), "MX": (1, 0, 0, -1), "MY": (-1, 0, 0, 1), "R180": (-1, 0, 0, -1)}


def _active_type(cov: set[str]) -> str | None:
    """Magic active-plane type for a tile covered by the mask layers `cov`."""
    mv = "hvi" in cov
    n = "nsdm" in cov
    std = "areaid.standardc" in cov
    if "diff" in cov and "poly" in cov:
        if mv:
            return "mvnfet" if n else "mvpfet"
        return ("scnfet" if std else "nfet") if n else ("scpfet" if std else "pfet")
    if "diff" in cov:
        base = ("n" if n else "p") + "diff"
        kind = base + "c" if "licon1" in cov else base
        return ("mv" + kind) if mv else kind
    if "tap" in cov:
        base = ("n" if n else "p") + "subdiff"
        kind = base + "cont" if "licon1" in cov else base
        return ("mv" + kind) if mv else kind
    if "poly" in cov:
        return "polycont" if "licon1" in cov else "poly"
    return None


def _li_type(cov: set[str]) -> str | None:
    if "mcon" in cov:
        return "mcon"
    if "li1" in cov and "licon1" not in cov:
        return "locali"
    return None


def _met1_type(cov: set[str]) -> str | None:
    if "via" in cov:
        return "via1"
    if "met1" in cov and "mcon" not in cov:
        return "metal1"
    return None


def _met2_type(cov: set[str]) -> str | None:
    return "metal2" if "met2" in cov and "via" not in cov else None


def _well_type(cov: set[str]) -> str | None:
    return "nwell" if "nwell" in cov else None


_PLANES = [
    (("nwell",), _well_type),
    (("diff", "tap", "poly", "licon1", "nsdm", "hvi", "areaid.standardc"), _active_type),
    (("li1", "licon1", "mcon"), _li_type),
    (("met1", "mcon", "via"), _met1_type),
    (("met2", "via"), _met2_type),
]


def _tiles(rects: list[Rect], classify) -> dict[str, list[tuple[int, int, int, int]]]:
    """Classify the elementary tiles of `rects` and merge them into rectangles per type."""
    xs = sorted({v for r in rects for v in (r.x0, r.x1)})
    ys = sorted({v for r in rects for v in (r.y0, r.y1)})
    by_type: dict[str, list[tuple[int, int, int, int]]] = defaultdict(list)
    runs_above: dict[tuple[str, int, int], list[int]] = {}
    for y0, y1 in zip(ys, ys[1:]):
        band = [r for r in rects if r.y0 <= y0 and r.y1 >= y1]
        runs: list[tuple[str, int, int]] = []
        for x0, x1 in zip(xs, xs[1:]):
            kind = classify({r.layer for r in band if r.x0 <= x0 and r.x1 >= x1})
            if kind is None:
                continue
            if runs and runs[-1][0] == kind and runs[-1][2] == x0:
                runs[-1] = (kind, runs[-1][1], x1)
            else:
                runs.append((kind, x0, x1))
        # extend the identical run of the band just below (bands are contiguous)
        current: dict[tuple[str, int, int], list[int]] = {}
        for run in runs:
            below = runs_above.pop(run, None)
            current[run] = [below[0] if below else y0, y1]
        for (kind, x0, x1), (ya, yb) in runs_above.items():
            by_type[kind].append((x0, ya, x1, yb))
        runs_above = current
    for (kind, x0, x1), (ya, yb) in runs_above.items():
        by_type[kind].append((x0, ya, x1, yb))
    return by_type


def _grow_via(r: Rect) -> Rect:
    b = VIA1_BORDER_NM
    return Rect(r.layer, r.x0 - b, r.y0 - b, r.x1 + b, r.y1 + b) if r.layer == "via" else r


def mag_text(cell: Cell, timestamp: int = 0) -> str:
    """The .mag text of one cell (children referenced with `use`)."""
    own = [_grow_via(r) for r in cell.rects] + [_grow_via(r) for p in cell.paths for r in p.rects()]
    paint: dict[str, list[tuple[int, int, int, int]]] = defaultdict(list)
    for layers, classify in _PLANES:
        plane_rects = [r for r in own if r.layer in layers]
        for kind, boxes in _tiles(plane_rects, classify).items():
            paint[kind] += boxes
    u = GRID_NM
    lines = ["magic", "tech sky130A", "magscale 1 2", f"timestamp {timestamp}"]
    for kind in sorted(paint):
        lines.append(f"<< {kind} >>")
        lines += [f"rect {x0 // u} {y0 // u} {x1 // u} {y1 // u}" for x0, y0, x1, y1 in sorted(paint[kind])]
    for inst in cell.instances:
        a, b, d, e = _MAGIC_TRANSFORM[inst.transform.orient]
        x0, y0, x1, y1 = inst.cell.bbox()
        lines += [f"use {inst.cell.name} {inst.name}", f"timestamp {timestamp}",
                  f"transform {a} {b} {inst.transform.dx // u} {d} {e} {inst.transform.dy // u}",
                  f"box {x0 // u} {y0 // u} {x1 // u} {y1 // u}"]
    if cell.labels:
        lines.append("<< labels >>")
        for port, lab in enumerate(cell.labels, start=1):
            mtype = _label_type(lab.layer)
            x0, y0, x1, y1 = _pin_box(cell, lab)
            lines.append(f"flabel {mtype} s {x0 // u} {y0 // u} {x1 // u} {y1 // u} 0 "
                         f"FreeSans 0 0 0 0 {lab.text}")
            lines.append(f"port {port} nsew")
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def _pin_box(cell: Cell, lab) -> tuple[int, int, int, int]:
    """The `.pin` rectangle a label sits in (Magic then writes the pin shape too), else the point."""
    pin_layer = lab.layer.replace(".label", ".pin")
    for r in cell.rects:
        if r.layer == pin_layer and r.x0 <= lab.x <= r.x1 and r.y0 <= lab.y <= r.y1 \
                and (r.x0 + r.x1) // 2 - lab.x in range(GRID_NM) and (r.y0 + r.y1) // 2 - lab.y in range(GRID_NM):
            return r.x0, r.y0, r.x1, r.y1
    return lab.x, lab.y, lab.x, lab.y


def _label_type(label_layer: str) -> str:
    base = label_layer.split(".")[0]
    if base == "pwell":
        return "pwell"
    mtype = _layer(base).magic
    if mtype is None:
        raise ValueError(f"no Magic type for labels on {label_layer}")
    return mtype


def write_mag(top: Cell, path: FsPath) -> None:
    """Write `top` and every child as <name>.mag in the folder of `path`."""
    path = FsPath(path)
    for c in top.cells():
        target = path if c is top else path.with_name(f"{c.name}.mag")
        atomic_write_text(target, mag_text(c))
