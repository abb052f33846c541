"""`border-shift block <design> --sweep`: the highest core utilisation at which the design still
routes with zero DRC and its merged GDS passes Magic and KLayout DRC, per configuration.

Points run in parallel (each ORFS run on 2 threads) over the cores that are free when the sweep
starts; each point is a full run (published like any other under build/<config>/block/).
The table goes to reports/<design>.md.
"""
from __future__ import annotations

import os
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from ..fileio import atomic_write_text
from ..signoff.tools import allowed_cores
from .platform import CORNERS, REPO, liberty

#: Utilisations tried (fractions).
UTILS = (0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90)
CORES_PER_POINT = 2
SWEEP_CHECKS = ("route DRC", "Magic DRC", "KLayout DRC")


@dataclass
class Point:
    """One sweep point: clean = routed with 0 DRC and both merged-GDS DRC decks clean."""
    config: str
    util: float
    clean: bool
    detail: str
    seconds: float


def free_cores() -> int:
    """Cores not busy now (allowed cores minus the 1-minute load), at least 1."""
    total = allowed_cores()
    try:
        load = os.getloadavg()[0]
    except OSError:
        load = 0.0
    return max(1, int(total - load + 0.5))


def point_verdict(checks) -> tuple[bool, str]:
    """(clean, detail) from a run's checks: only the DRC checks count for the sweep."""
    by_name = {c.name: c for c in checks}
    missing = [n for n in SWEEP_CHECKS if n not in by_name]
    if missing:
        return False, f"no {', '.join(missing)} result"
    bad = [f"{n}: {by_name[n].detail}" for n in SWEEP_CHECKS if not by_name[n].ok]
    return (not bad), ("; ".join(bad) if bad else "0 route DRC, Magic and KLayout clean")


def run_point(design: str, config: str, util: float) -> Point:
    """One utilisation point (runs in a worker process)."""
    from . import run_block
    t0 = time.monotonic()
    try:
        result = run_block(design, config, util, num_cores=CORES_PER_POINT,
                           progress=lambda line: None, checks_wanted=SWEEP_CHECKS)
    except Exception as exc:  # a flow that breaks (e.g. placement overflow) is a failed point
        first = str(exc).splitlines()[0] if str(exc) else type(exc).__name__
        return Point(config, util, False, f"flow failed: {first}", time.monotonic() - t0)
    clean, detail = point_verdict(result.checks)
    return Point(config, util, clean, detail, time.monotonic() - t0)


def highest_clean(points: list[Point]) -> Point | None:
    """The highest clean utilisation below which every tried point is clean too."""
    best = None
    for p in sorted(points, key=lambda p: p.util):
        if not p.clean:
            break
        best = p
    return best


def report_text(design: str, points: list[Point], jobs: int, libs: dict | None = None) -> str:
    lines = [f"# {design}: utilisation sweep", "",
             f"`border-shift block {design} --sweep`: each point is a full run (synthesis, floorplan, "
             f"placement, CTS, routing, fill, merge) with NUM_CORES={CORES_PER_POINT}, {jobs} points at a "
             f"time on a {allowed_cores()}-core machine; clean = 0 detailed-routing DRC violations and the "
             "merged GDS clean in Magic (full) and the kit's KLayout deck. Runtime is the wall time of the "
             "point, including those checks (points ran in parallel, so they share the machine).", ""]
    for config in sorted({p.config for p in points}):
        mine = sorted((p for p in points if p.config == config), key=lambda p: p.util)
        best = highest_clean(mine)
        lines += [f"## {config}", ""]
        if libs and config in libs:
            lines += [f"Liberty: {', '.join(libs[config])}.", ""]
        lines += [f"Highest clean utilisation: **{best.util:g}** ({best.seconds:.0f} s)." if best
                  else "No clean point.", "", "| utilisation | result | runtime (s) |", "|---|---|---|"]
        lines += [f"| {p.util:g} | {'clean' if p.clean else 'FAIL'}: {p.detail} | {p.seconds:.0f} |" for p in mine]
        lines.append("")
    return "\n".join(lines)


def main(design: str, configs, jobs: int | None = None, utils=UTILS, report: Path | None = None) -> int:
    """Run the sweep, print each point as it finishes, write reports/<design>.md."""
    jobs = jobs or max(1, free_cores() // CORES_PER_POINT)
    tasks = [(c, u) for c in configs for u in utils]
    print(f"[sweep] {design}: {len(tasks)} points, {jobs} at a time")
    points = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_point, design, c, u): (c, u) for c, u in tasks}
        for fut in as_completed(futures):
            p = fut.result()
            points.append(p)
            print(f"  [{len(points)}/{len(tasks)}] {p.config} {p.util:g}: "
                  f"{'clean' if p.clean else 'FAIL'} ({p.detail}) {p.seconds:.0f} s", flush=True)
    out = report or REPO / "reports" / f"{design}.md"
    libs = {c: [liberty(c, k).name for k in CORNERS] for c in configs}
    atomic_write_text(out, report_text(design, points, jobs, libs))
    for config in configs:
        best = highest_clean([p for p in points if p.config == config])
        print(f"{config}: highest clean utilisation {best.util:g}" if best else f"{config}: no clean point")
    print(f"report: {out}")
    return 0
