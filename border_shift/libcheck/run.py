"""Running the checker: GDS and Magic R+C extraction per cell, one ngspice deck per cell (a pool of
`jobs` workers, one ngspice each, one run folder per job), then the judge per entry and a report.
"""
from __future__ import annotations

import hashlib
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Dict, List, Optional, Sequence

from .. import rules
from ..signoff import sim, tools
from ..signoff.extract import extract_rc
from . import benches as B
from . import judge as J
from . import plan as P
from .liberty import Library, LibertyError, load


class CheckError(RuntimeError):
    """The check could not run (unknown cell, no configuration for the library ...)."""


@dataclass
class CellResult:
    """One cell's entries and verdicts, its number of windows, wall time (s) and notes."""
    cell: str
    config: str
    entries: List[P.Entry]
    verdicts: Dict[str, J.Verdict]
    windows: int
    seconds: float
    notes: List[str] = field(default_factory=list)

    @property
    def failures(self) -> List[P.Entry]:
        return [e for e in self.entries if not self.verdicts[e.id].passed]


@dataclass
class Report:
    """All checked cells of one Liberty file and the ngspice/Magic CPU time (s) of the run."""
    lib_path: Path
    library: Library
    config: str
    cells: List[CellResult]
    cpu_seconds: float

    @property
    def failures(self) -> List[tuple]:
        return [(c, e) for c in self.cells for e in c.failures]


def config_of(lib: Library) -> str:
    """The configuration a library is of, from its name `bs_<config with _>__<corner>`."""
    for name in rules.CONFIGS:
        if lib.name.startswith(f"bs_{name.replace('-', '_')}__"):
            return name
    raise CheckError(f"library {lib.name!r} names no configuration (bs_<config>__<corner>; "
                     f"known: {', '.join(rules.CONFIGS)})")


def netlist_sha(text: str, cell: str) -> Optional[str]:
    """The extracted-netlist sha256 a Liberty cell group states in its comment, if any."""
    m = re.search(r'cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{\s*/\*\s*extracted netlist sha256 (\w+)', text)
    return m.group(1) if m else None


def prepare(cell: str, config: str, folder: Path) -> Path:
    """GDS of the cell and its Magic R+C extraction in `folder`; returns the netlist."""
    from .. import cells
    folder.mkdir(parents=True, exist_ok=True)
    gds = cells.build(cell, rules.config(config)).write_gds(folder / f"{cell}.gds")
    return extract_rc(Path(gds), cell, folder)


def deck_spec(lib: Library, ctx, netlist: Path) -> B.DeckSpec:
    """The deck of one cell at the library's corner: its model section, temperature and rails."""
    pins = sim.subckt_pins(netlist.read_text(), ctx.cell.name)
    rails = {"VGND": 0.0}
    for p in pins:
        rail = P.S.RAIL_OF.get(p)
        if rail and rail != "VGND":
            if rail not in lib.voltages:
                raise LibertyError(f"no voltage_map for {rail} (supply {p} of {ctx.cell.name})")
            rails[rail] = lib.voltages[rail]
    return B.DeckSpec(str(netlist.resolve()), ctx.cell.name, pins, ctx.swings, ctx.output, rails,
                      sim.lib_line(lib.section, str(tools.pdk_root())), lib.temperature, ctx.timing.max_step,
                      more_outputs=tuple(ctx.outputs[1:]))


def simulate(spec: B.DeckSpec, windows: Sequence[B.Window], folder: Path) -> Dict[str, object]:
    """Run the deck of `windows` in `folder`; window key -> Trace, or an error text."""
    folder.mkdir(parents=True, exist_ok=True)
    names = {i: f"{w.key}.txt" for i, w in enumerate(windows)}
    for old in folder.glob("w*.txt"):
        old.unlink()
    (folder / "deck.spice").write_text(B.deck_text(spec, windows, lambda i: names[i]))
    error = ""
    try:
        sim.ngspice_job("deck.spice", folder, folder / "deck.log", timeout=None)
    except tools.SignoffError as exc:
        error = str(exc).splitlines()[0]
    out: Dict[str, object] = {}
    for i, w in enumerate(windows):
        path = folder / names[i]
        try:
            out[w.key] = J.parse_wrdata(path.read_text())
        except (OSError, J.TraceError) as exc:
            out[w.key] = f"{exc}" + (f" ({error})" if error else "")
    return out


def check_cell(lib: Library, lib_text: str, cell: str, config: str, folder: Path,
               patterns: Optional[Sequence[str]] = None) -> CellResult:
    """Plan, simulate and judge one sequential cell, or a combinational cell's input-pin power."""
    t0 = time.monotonic()
    if cell in lib.cells:
        ctx = P.context(lib, lib.cells[cell], config)
    else:
        ctx = P.comb_context(lib, lib.comb_cells[cell], config)
    items = P.select(P.entries(lib, ctx), patterns)
    windows = P.unique_windows(items)
    notes = []
    traces: Dict[str, object] = {}
    if windows:
        netlist = prepare(cell, config, folder)
        stated = netlist_sha(lib_text, cell)
        actual = hashlib.sha256(netlist.read_bytes()).hexdigest()
        if stated and stated != actual:
            notes.append(f"extracted netlist sha256 {actual[:12]} differs from the Liberty's {stated[:12]}")
        traces = simulate(deck_spec(lib, ctx, netlist), windows, folder)
    verdicts = {}
    for e in items:
        per_role = {role: traces.get(w.key, "not simulated") for role, w in e.windows.items()}
        verdicts[e.id] = J.verdict(e, per_role, ctx.output, ctx.q_swing, ctx.thresholds, ctx.rails)
    return CellResult(cell, config, items, verdicts, len(windows), time.monotonic() - t0, notes)


def check(lib_path, cells: Optional[Sequence[str]] = None, patterns: Optional[Sequence[str]] = None,
          jobs: Optional[int] = None, work: Path = Path("build/libcheck"),
          progress: Callable[[str], None] = lambda s: print(s, file=sys.stderr)) -> Report:
    """Check a Liberty file's sequential cells and its combinational cells with input-pin internal
    power (all, or `cells`), entries filtered by `patterns`."""
    lib_path = Path(lib_path)
    lib = load(lib_path)
    text = lib_path.read_text()
    config = config_of(lib)
    checkable = checkable_cells(lib)
    names = list(cells) if cells else checkable
    unknown = [n for n in names if n not in checkable]
    if unknown:
        what = [("a combinational cell without input-pin internal_power" if n in lib.comb_cells
                 else "neither sequential nor combinational") if n in lib.other_cells else "not in the library"
                for n in unknown]
        raise CheckError("; ".join(f"{n}: {w}" for n, w in zip(unknown, what)) +
                         f" (checked cells: {', '.join(checkable)})")
    if not names:
        raise CheckError(f"{lib_path}: no sequential cell and no input-pin power")
    jobs = max(1, jobs or tools.allowed_cores())
    work = Path(work) / config
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done: List[CellResult] = []

    def one(name: str) -> CellResult:
        res = check_cell(lib, text, name, config, work / name, patterns)
        done.append(res)
        fails = len(res.failures)
        note = f" ({'; '.join(res.notes)})" if res.notes else ""
        progress(f"[{len(done)}/{len(names)}] {config} {name}: {len(res.entries)} entries, {res.windows} windows, "
                 f"{fails} failing, {res.seconds:.1f} s{note}")
        return res
    with ThreadPoolExecutor(max_workers=min(jobs, len(names))) as pool:
        results = list(pool.map(one, names))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return Report(lib_path, lib, config, results, cpu)


def checkable_cells(lib: Library) -> List[str]:
    """The cells the checker benches: every sequential cell, then every combinational cell with an
    input-pin internal_power group (each sorted by name)."""
    return sorted(lib.cells) + sorted(n for n, c in lib.comb_cells.items() if c.has_pin_power())


def failure_lines(report: Report) -> List[str]:
    """One line per failing entry."""
    out = []
    for c, e in report.failures:
        lib = "-" if e.liberty is None else f"{e.liberty:g}"
        out.append(f"FAIL {c.config} {c.cell} {e.id} liberty {lib}: {report_found(c, e)}")
    return out


def report_found(c: CellResult, e: P.Entry) -> str:
    return c.verdicts[e.id].found


def markdown(report: Report) -> str:
    """Short markdown report: one row per checked entry."""
    lib = report.library
    n = sum(len(c.entries) for c in report.cells)
    lines = [f"# libcheck: {report.lib_path.name}", "",
             f"Library {lib.name}: models section '{lib.section}', {lib.temperature:g} C, "
             + ", ".join(f"{k} {v:g} V" for k, v in sorted(lib.voltages.items())) + f"; config {report.config}.",
             f"{n} entries, {len(report.failures)} failing; ngspice and Magic CPU {report.cpu_seconds:.0f} s.", ""]
    for c in report.cells:
        for note in c.notes:
            lines.append(f"* {c.cell}: {note}")
    lines += ["", "| cell | entry | index | Liberty | simulation found | result |", "|---|---|---|---|---|---|"]
    for c in report.cells:
        for e in c.entries:
            v = c.verdicts[e.id]
            value = "-" if e.liberty is None else f"{e.liberty:g}"
            found = v.found.replace("|", "/")
            lines.append(f"| {c.cell} | {e.id.split('@')[0]} | {e.index} | {value} | {found} | "
                         f"{'pass' if v.passed else '**FAIL**'} |")
    return "\n".join(lines) + "\n"
