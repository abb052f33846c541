"""Collecting the facts of a datasheet (runs KLayout and Icarus) and writing the pages.

    border-shift datasheet CELL... [--config C]   |   border-shift datasheet --all [--config C]

Per cell and configuration: the layout is built and drawn by KLayout with the kit's sky130A.lyp
(flow/klayout_picture.py); pins come from the hand-written CDL (order), the Verilog model (direction)
and the layout's LEF view (use, layer); the function from the Verilog model (Icarus); size from the
LEF view; numbers from lib/<config>/*.lib at tt and ss; level-shifting results from the committed
proof summary (proofs.py), refreshed from build/shifting/ when the proofs have run.
Pages go to docs/datasheets/<config>/<cell>.md; a picture under PICTURE_LIMIT_BYTES goes beside
it, a larger one to build/datasheets/<config>/ (linked from there).
"""
from __future__ import annotations

import os
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Dict, List, Optional, Sequence

from .. import lef, rules
from ..signoff.seqsim import is_sequential
from ..signoff.shifting import is_level_converting
from ..signoff.tools import SignoffError, flow_script, pdk_file, require_tool, run_job
from ..signoff.views import CellViews, port_directions, views
from . import proofs as proofs_mod
from .function import Function, state_function, truth_function
from .numbers import NumbersError, cell_numbers
from .page import CORNERS, CellFacts, LibertySource, PinFacts, page_text

REPO = proofs_mod.REPO
PAGES_DIR = proofs_mod.PAGES_DIR
LIB_DIR = REPO / "lib"
BUILD_DIR = REPO / "build" / "datasheets"
#: pictures at or above this size are not committed but rebuilt into build/datasheets/
PICTURE_LIMIT_BYTES = 100_000
#: picture scale (pixels per um), reduced so that the longer side stays within PICTURE_MAX_PX
PICTURE_PX_PER_UM = 80
PICTURE_MAX_PX = 2400
_DOMAIN = re.compile(r'\(\*\s*domain\s*=\s*"(\w+)"\s*\*\)\s*input\s+(?:wire\s+)?(\w+)')


# ---- pure helpers ----------------------------------------------------------------------------------
def description(verilog_text: str, cell: str) -> str:
    """The first sentence of the model's leading comment (`// cell: text. More...`)."""
    first = next((ln for ln in verilog_text.splitlines() if ln.startswith("//")), "")
    text = first.lstrip("/ ").strip()
    if text.startswith(f"{cell}:"):
        text = text[len(cell) + 1:].strip()
    m = re.match(r"(.*?\.)(\s|$)", text)
    text = m.group(1) if m else text
    return text[:1].upper() + text[1:] if text else f"{cell}."


def input_domains(verilog_text: str) -> Dict[str, str]:
    """{input: domain} for inputs marked `(* domain = "VDDH" *)` in the model."""
    return {pin: dom for dom, pin in _DOMAIN.findall(verilog_text)}


def pin_level(name: str, direction: str, converting: bool, domain: Optional[str], ruleset) -> str:
    """The signal level / rail of a port, in words."""
    supplies = {"VPWR": f"supply VDDH, {ruleset.vddh:g} V", "VGND": "ground, 0 V",
                "VPB": "n-well bias, tied to VPWR", "VNB": "p-well bias, tied to VGND",
                "VDDL": f"supply VDDL, {ruleset.vddl:g} V"}
    if name in supplies:
        return supplies[name]
    if direction == "input" and converting and domain != "VDDH":
        return f"VDDL swing ({ruleset.vddl:g} V)"
    return f"VDDH swing ({ruleset.vddh:g} V)"


def picture_scale(width_um: float, height_um: float) -> float:
    """Pixels per um for a picture of that extent."""
    return min(PICTURE_PX_PER_UM, PICTURE_MAX_PX / max(width_um, height_um))


def picture_link(config: str, cell: str, size_bytes: int) -> str:
    """Link from docs/datasheets/<config>/<cell>.md to its picture (beside it, or in build/)."""
    if size_bytes < PICTURE_LIMIT_BYTES:
        return f"{cell}.png"
    return f"../../../build/datasheets/{config}/{cell}.png"


# ---- tools -------------------------------------------------------------------------------------------
def render_pictures(jobs: Sequence[tuple], workdir: Path) -> List[Path]:
    """Draw cells into PNGs with one KLayout launch and the kit's layer properties.

    jobs: (gds, cell, png, pixels per um) per picture."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    listing = workdir / "pictures.txt"
    listing.write_text("".join(f"{g}\t{c}\t{p}\t{s:.6g}\n" for g, c, p, s in jobs))
    lyp = pdk_file("libs.tech", "klayout", "tech", "sky130A.lyp")
    for _, _, png, _ in jobs:
        Path(png).unlink(missing_ok=True)
    cmd = [require_tool("klayout"), "-zz", "-rd", f"jobs={listing}", "-rd", f"lyp={lyp}",
           "-r", str(flow_script("klayout_picture.py"))]
    log = run_job(cmd, workdir, workdir / "pictures.log")
    drawn = set(re.findall(r"^PICTURE (\S+) \d+ \d+$", log, re.M))
    missing = [str(png) for _, _, png, _ in jobs if str(png) not in drawn or not Path(png).is_file()]
    if missing:
        raise SignoffError(f"KLayout did not draw {missing} (log {workdir / 'pictures.log'})")
    return [Path(png) for _, _, png, _ in jobs]


def load_libraries(config: str, lib_dir: Path = LIB_DIR) -> Dict[str, tuple]:
    """{corner: (repository-relative path, parsed library or None)} of the Liberty files at CORNERS."""
    from ..char.corners import corner as char_corner, lib_path
    from ..char.liberty import parse_liberty
    out = {}
    for key in CORNERS:
        path = lib_path(lib_dir, config, char_corner(config, key))
        out[key] = (_rel(path), parse_liberty(path.read_text()) if path.is_file() else None)
    return out


def liberty_sources(cell: str, libraries: Dict[str, tuple]) -> List[LibertySource]:
    """The Liberty file of each corner and the cell's numbers in it (or why there are none)."""
    out = []
    for key, (rel, library) in libraries.items():
        if library is None:
            out.append(LibertySource(key, rel, None, f"`{rel}` does not exist"))
            continue
        try:
            out.append(LibertySource(key, rel, cell_numbers(library, cell)))
        except NumbersError:
            out.append(LibertySource(key, rel, None, f"`{rel}` has no cell {cell}"))
    return out


def _rel(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(REPO))
    except ValueError:
        return str(path)


def cell_function(v: CellViews, workdir: Path) -> Function:
    text = v.verilog_path.read_text()
    if v.kind == "logic":
        if is_sequential(text):
            return state_function(v.verilog_path, v.name, v.inputs, v.outputs, workdir)
        return truth_function(v.verilog_path, v.name, v.inputs, v.outputs, workdir)
    if v.kind == "tie":
        return truth_function(v.verilog_path, v.name, (), v.outputs, workdir)
    what = {"decap": "a decoupling capacitor", "passive": "a physical cell"}[v.kind]
    return Function("none", notes=[f"No logic function: {what} without signal pins (the model has none)."])


@dataclass
class Layout:
    """A cell built for one configuration: its GDS in the work folder and its LEF facts."""
    cell: str
    gds: Path
    width_um: float
    height_um: float
    lef_class: str
    uses: Dict[str, str]
    layers: Dict[str, List[str]]


def build_layout(cell: str, ruleset, workdir: Path) -> Layout:
    """Build the cell and write its GDS into workdir (for the picture)."""
    from ..cells import build
    layout = build(cell, ruleset)
    gds = layout.write_gds(Path(workdir) / f"{cell}.gds")
    width_nm, height_nm = lef.cell_size(layout, ruleset)
    shapes = lef.pin_shapes(layout)
    return Layout(cell, gds, width_nm / 1000, height_nm / 1000, lef.lef_class(layout),
                  {n: lef.pin_use(layout, n) for n in shapes},
                  {n: sorted({r.layer[:-4] for port in ports for r in port}) for n, ports in shapes.items()})


def gather(layout: Layout, config: str, picture: str, workdir: Path, summary: Dict[str, dict],
           libraries: Dict[str, tuple]) -> CellFacts:
    """The facts of one cell's page; `picture` is the link to its picture (runs Icarus)."""
    cell = layout.cell
    ruleset = rules.config(config)
    v = views(cell, config)
    text = v.verilog_path.read_text()
    directions = port_directions(text)
    domains = input_domains(text)
    converting = is_level_converting(v.subckt.pins, v.inputs)
    pins = []
    for name in v.subckt.pins:
        direction = directions.get(name, "inout") if name in v.inputs + v.outputs else "supply"
        pins.append(PinFacts(name, direction, layout.uses.get(name, "-"), layout.layers.get(name, []),
                             pin_level(name, direction, converting, domains.get(name), ruleset)))
    proofs, note = None, ""
    if converting:
        proofs = summary.get(cell)
        if not proofs:
            note = ("Not covered by the level-shifting proof benches, which prove combinational cells: "
                    "a sequential cell; its function with VDDL-swing inputs and a VDDH output is checked by "
                    "the clocked sequence sign-off on the extracted cell (signoff/seqsim.py). No minimum VDDL "
                    "has been measured." if is_sequential(text)
                    else "No level-shifting proof result for this cell yet.")
    return CellFacts(cell, config, description(text, cell), ruleset.vddh, ruleset.vddl, layout.width_um,
                     layout.height_um, ruleset.template.site, layout.lef_class, len(v.subckt.devices), converting,
                     pins, cell_function(v, Path(workdir) / "iverilog"), picture,
                     liberty_sources(cell, libraries), proofs, note)


def _write(path: Path, data: bytes) -> None:
    """Write a file whole (temp file + rename): nothing half-written is left behind."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_bytes(data)
    os.replace(tmp, path)


def place_picture(config: str, cell: str, picture: Path, pages_dir: Path, build_dir: Path) -> str:
    """Copy a rendered picture where its page links it (beside the page if small, else build/);
    remove a copy left at the other place; return the link."""
    link = picture_link(config, cell, picture.stat().st_size)
    beside = Path(pages_dir) / config / f"{cell}.png"
    built = Path(build_dir) / config / f"{cell}.png"
    target, other = (beside, built) if link == f"{cell}.png" else (built, beside)
    _write(target, picture.read_bytes())
    other.unlink(missing_ok=True)
    return link


def write_pages(names: Sequence[str], config: str, workdir: Path, pages_dir: Path = PAGES_DIR,
                build_dir: Path = BUILD_DIR, lib_dir: Path = LIB_DIR, remove_others: bool = False,
                shifting_dir: Optional[Path] = proofs_mod.SHIFTING_DIR,
                log: Callable[[str], None] = lambda m: None) -> List[Path]:
    """Write the pages (and pictures) of `names` for `config`; the proof summary is first refreshed
    from the proofs' results in `shifting_dir` (None: used as committed). `remove_others` deletes
    pages of cells that are no longer registered."""
    ruleset = rules.config(config)
    work = Path(workdir).resolve() / config
    work.mkdir(parents=True, exist_ok=True)
    summary = proofs_mod.load_summary(config, pages_dir)
    if shifting_dir is not None:
        summary = proofs_mod.merge_build_results(summary, config, CORNERS, shifting_dir)
    libraries = load_libraries(config, lib_dir)
    t0 = time.monotonic()
    layouts = [build_layout(n, ruleset, work) for n in names]
    log(f"{config}: drawing {len(names)} pictures with KLayout")
    pictures = render_pictures([(lay.gds, lay.cell, work / f"{lay.cell}.png",
                                 picture_scale(lay.width_um, lay.height_um)) for lay in layouts], work)
    pages = []
    for k, (lay, picture) in enumerate(zip(layouts, pictures), 1):
        link = place_picture(config, lay.cell, picture, pages_dir, build_dir)
        facts = gather(lay, config, link, work, summary, libraries)
        page = Path(pages_dir) / config / f"{lay.cell}.md"
        _write(page, page_text(facts).encode())
        pages.append(page)
        log(f"[{k}/{len(names)}] {config} {lay.cell}: {_rel(page)} ({time.monotonic() - t0:.1f} s)")
    if shifting_dir is not None:
        _write(proofs_mod.summary_path(config, pages_dir), proofs_mod.summary_text(summary).encode())
    if remove_others:
        keep = {p.stem for p in pages}
        folder = Path(pages_dir) / config
        for old in sorted(folder.glob("*.md")) + sorted(folder.glob("*.png")):
            if old.stem not in keep:
                old.unlink()
    return pages


def main(names: Sequence[str], config: str, workdir: Path, remove_others: bool) -> int:
    """`border-shift datasheet`: write the pages, with progress on stderr."""
    try:
        pages = write_pages(names, config, workdir, remove_others=remove_others,
                            log=lambda m: print(m, file=sys.stderr, flush=True))
    except SignoffError as exc:
        print(f"border-shift datasheet: error: {exc}", file=sys.stderr)
        return 2
    for p in pages:
        print(_rel(p))
    return 0
