"""Proof that our two writers agree: Magic reads our .mag and writes GDS, KLayout XORs it with ours.

Only layers that a .mag holds directly are compared by XOR; implants, npc,
hvi and hvntm are derived by Magic and are compared through DRC and
extraction instead.
"""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

from .tools import require_tool, tool_env

XOR_LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
}
"""Layers compared shape for shape, (GDS layer, datatype)."""

LABEL_LAYERS = {(64, 5), (64, 59), (67, 5), (68, 5), (69, 5)}


def magic_tcl_mag_to_gds(cell: str, gds_out: Path) -> str:
    """Magic Tcl that loads <cell>.mag from the current folder and writes it as GDS."""
    return f"load {cell}\nselect top cell\ngds write {gds_out}\nquit -noprompt\n"


def mag_to_gds(mag_dir: Path, cell: str, gds_out: Path, timeout: float = 120) -> Path:
    """Run Magic in `mag_dir` to turn <cell>.mag into `gds_out`."""
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    script = Path(mag_dir) / f"{cell}.mag2gds.tcl"
    script.write_text(magic_tcl_mag_to_gds(cell, Path(gds_out).resolve()))
    proc = subprocess.run([require_tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                          cwd=mag_dir, capture_output=True, text=True, timeout=timeout, env=tool_env(mag_dir))
    if not Path(gds_out).exists():
        raise RuntimeError(f"Magic did not write {gds_out}:\n{proc.stdout[-2000:]}\n{proc.stderr[-2000:]}")
    return Path(gds_out)


def xor_areas(gds_a: Path, gds_b: Path, top: str) -> dict[str, float]:
    """XOR area (um2) per compared layer between two GDS files, both flattened from `top`."""
    import klayout.db as db
    regions = []
    for path in (gds_a, gds_b):
        layout = db.Layout()
        layout.read(str(path))
        cell = layout.cell(top)
        if cell is None:
            raise RuntimeError(f"{path} has no cell {top}")
        regions.append((layout, cell))
    out = {}
    for name, (lay, dt) in XOR_LAYERS.items():
        ra, rb = (db.Region(c.begin_shapes_rec(lo.layer(lay, dt))) for lo, c in regions)
        dbu = regions[0][0].dbu
        out[name] = (ra ^ rb).area() * dbu * dbu
    return out


def labels(gds: Path, top: str) -> set[tuple[int, int, str, int, int]]:
    """Every text of `top` (flattened) on a label layer as (layer, datatype, text, x_nm, y_nm)."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    out = set()
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if (info.layer, info.datatype) not in LABEL_LAYERS:
            continue
        it = layout.cell(top).begin_shapes_rec(li)
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                text = shape.text.transformed(it.trans())
                out.add((info.layer, info.datatype, text.string,
                         round(text.x * layout.dbu * 1000), round(text.y * layout.dbu * 1000)))
            it.next()
    return out
