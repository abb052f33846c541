"""Kit-copy check: is any sky130_fd_sc_hd cell geometrically equal to one of ours?

Compares diff, tap, poly, li1 and met1 (flattened, merged) of our cell with every cell of the kit GDS
(read in place, read-only). A kit cell "equals" ours if, for some alignment, the XOR on all those
layers is empty. Alignments tried: the cells' own origins as they are, and the lower-left corners of
the diff layer (of all compared layers if a cell has no diff) matched, in orientations R0, MX, MY, R180.
A kit cell is only XORed if its per-layer merged polygon counts and bbox sizes equal ours (the
pre-filter), which keeps one call to a fraction of a second after the kit is loaded once per process.
"""
from __future__ import annotations

import functools
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Dict, List, Optional, Tuple

import klayout.db as kdb

from .tools import SignoffError, pdk_file

#: compared layers: name -> (GDS layer, datatype)
COMPARE_LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "li1": (67, 20),
    "met1": (68, 20),
}
#: layer whose lower-left corner is the alignment reference
ALIGN_LAYER = "diff"
KIT_LIB = "sky130_fd_sc_hd"


def kit_gds() -> Path:
    """Path of the kit standard-cell GDS below $PDK_ROOT (used in place, never copied)."""
    return pdk_file("libs.ref", KIT_LIB, "gds", f"{KIT_LIB}.gds")


@dataclass
class Shapes:
    """Merged regions of the compared layers of one cell (database units of its layout)."""
    name: str
    dbu: float
    regions: Dict[str, kdb.Region]

    def signature(self) -> Tuple:
        """Orientation-independent pre-filter key: per layer (count, sorted bbox w/h)."""
        sig = []
        for lay in COMPARE_LAYERS:
            r = self.regions[lay]
            b = r.bbox()
            sig.append((r.count(), tuple(sorted((b.width(), b.height()))) if not r.is_empty() else (0, 0)))
        return tuple(sig)

    def anchor(self) -> Optional[kdb.Point]:
        """Lower-left of the diff layer, else of all compared layers (None if empty)."""
        r = self.regions[ALIGN_LAYER]
        if r.is_empty():
            box = kdb.Box()
            for reg in self.regions.values():
                box += reg.bbox()
            if box.empty():
                return None
            return box.p1
        return r.bbox().p1


def cell_shapes(layout: kdb.Layout, cell: kdb.Cell, dbu: Optional[float] = None) -> Shapes:
    """Flattened, merged compared layers of `cell`, in database unit `dbu` (um; default the layout's)."""
    dbu = dbu or layout.dbu
    mag = layout.dbu / dbu
    regions = {}
    for name, (ln, dt) in COMPARE_LAYERS.items():
        li = layout.find_layer(ln, dt)
        reg = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
        if abs(mag - 1.0) > 1e-12:
            reg = reg.transformed(kdb.ICplxTrans(mag))
        regions[name] = reg.merged()
    return Shapes(cell.name, dbu, regions)


@functools.lru_cache(maxsize=2)
def _kit_index(path: str, mtime: float) -> Tuple[float, Dict[Tuple, List[Shapes]]]:
    layout = kdb.Layout()
    layout.read(path)
    index: Dict[Tuple, List[Shapes]] = {}
    for cell in layout.each_cell():
        sh = cell_shapes(layout, cell)
        index.setdefault(sh.signature(), []).append(sh)
    return layout.dbu, index


def kit_index(path: Optional[Path] = None):
    """(dbu, {signature: [kit Shapes]}) of the kit GDS, cached per process."""
    p = Path(path) if path else kit_gds()
    return _kit_index(str(p), p.stat().st_mtime)


_ORIENTS = [kdb.Trans.R0, kdb.Trans.M0, kdb.Trans.M90, kdb.Trans.R180]


def _equal(ours: Shapes, kit: Shapes) -> bool:
    """True if some tried alignment makes the XOR on all compared layers empty."""
    trials = [kdb.Trans()]  # origins as they are
    ka = kit.anchor()
    for rot in _ORIENTS:
        moved = {k: r.transformed(rot) for k, r in ours.regions.items()}
        oa = Shapes(ours.name, ours.dbu, moved).anchor()
        if oa is None or ka is None:
            continue
        trials.append(kdb.Trans(ka - oa) * rot)
    for t in trials:
        if all((ours.regions[k].transformed(t) ^ kit.regions[k]).is_empty() for k in COMPARE_LAYERS):
            return True
    return False


def kit_match(gds: Path, top: str, workdir: Optional[Path] = None, kit: Optional[Path] = None) -> List[str]:
    """Names of kit cells whose diff/tap/poly/li1/met1 equal those of cell `top` in `gds`.

    An empty list = no kit cell reproduced. `workdir` is accepted for interface symmetry (unused: the
    check runs in-process with klayout.db). `kit` overrides the kit GDS (tests).
    """
    gds = Path(gds)
    if not gds.is_file():
        raise SignoffError(f"GDS file not found: {gds}")
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    if cell is None:
        raise SignoffError(f"top cell '{top}' not found in {gds}")
    kdbu, index = kit_index(kit)
    ours = cell_shapes(layout, cell, kdbu)
    if all(r.is_empty() for r in ours.regions.values()):
        return []
    return sorted(k.name for k in index.get(ours.signature(), []) if _equal(ours, k))
