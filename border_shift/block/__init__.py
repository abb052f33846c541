"""`border-shift block`: a design of designs/ through OpenROAD-flow-scripts on our platform,
then sign-off of the routed block (router DRC, merged-GDS Magic/KLayout DRC, LVS, VDDL power
grid, tt/ss timing) and a picture.

A run works in a hidden folder build/<config>/block/.<design>-<variant>.* and is moved to
build/<config>/block/<design>-<variant>/ only when the flow and every check have run (whatever
their verdict); a run that breaks leaves only its failing log, <design>-<variant>.failed.log.
"""
from __future__ import annotations

import os
import shutil
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..fileio import atomic_write_text
from ..signoff.tools import SignoffError
from . import checks
from .flow import RunDirs, run_stages
from .platform import CORNERS, BlockError, check_liberty_covers, design_config, library_macros, library_tap_plan, liberty, make_variables

DEFAULT_UTIL = 0.55
DEFAULT_CONFIG = "core-boundary"


@dataclass
class BlockResult:
    """Everything one run found; `folder` is its published build folder."""
    design: str
    config: str
    util: float
    folder: Path
    checks: list = field(default_factory=list)
    timing: dict = field(default_factory=dict)
    stage_seconds: dict = field(default_factory=dict)
    seconds: float = 0.0
    picture: Path | None = None

    @property
    def ok(self) -> bool:
        return bool(self.checks) and all(c.ok for c in self.checks)

    def check(self, name: str) -> checks.Check:
        return next(c for c in self.checks if c.name == name)

    def verdict(self) -> str:
        failed = [c.name for c in self.checks if not c.ok]
        head = f"{self.design} {self.config} util {self.util:g}"
        if not failed:
            worst = min(self.timing.values(), key=lambda t: t.setup) if self.timing else None
            extra = f", worst setup slack {worst.setup:.3f} ns ({worst.corner})" if worst else ""
            return f"VERDICT PASS: {head}: all {len(self.checks)} checks pass{extra} ({self.seconds:.0f} s)"
        return f"VERDICT FAIL: {head}: {', '.join(failed)} failed ({self.seconds:.0f} s)"


def variant_name(util: float) -> str:
    """ORFS FLOW_VARIANT of a utilisation: 0.55 -> 'u55'."""
    return f"u{round(util * 100)}"


def block_root(config: str, build: Path) -> Path:
    return Path(build) / config / "block"


def _run_checks(dirs: RunDirs, design: str, config: str, macros, libs, progress, wanted=None) -> BlockResult:
    result = BlockResult(design, config, 0.0, dirs.work)

    def step(name, fn):
        if wanted is not None and name not in wanted:
            return None
        t0 = time.monotonic()
        try:
            got = fn()
        except (SignoffError, BlockError, OSError) as exc:
            got = checks.Check(name, False, f"could not run: {str(exc).splitlines()[0]}")
        for c in got if isinstance(got, (list, tuple)) else [got]:
            if isinstance(c, checks.Check):
                result.checks.append(c)
                progress(f"  {'pass' if c.ok else 'FAIL'}  {c.name:<13} {c.detail}  ({time.monotonic() - t0:.1f} s)")
        return got

    step("route DRC", lambda: checks.route_drc(dirs))
    netlist = step("cells used", lambda: checks.netlist_rules(dirs, macros))
    n_converters = netlist[2] if isinstance(netlist, tuple) else 0
    try:
        gds = checks.merged_gds(dirs, design)
    except (SignoffError, BlockError) as exc:
        result.checks.append(checks.Check("merged GDS", False, str(exc).splitlines()[0]))
        return result
    step("Magic DRC", lambda: checks.magic(gds, design, dirs))
    step("KLayout DRC", lambda: checks.klayout(gds, design, dirs))
    step("LVS", lambda: checks.block_lvs(gds, design, config, macros, dirs))
    step("power grid", lambda: checks.power_grid(dirs, n_converters))
    for corner in CORNERS:
        def one(corner=corner):
            check, timing = checks.sta(dirs, design, corner, libs[corner])
            result.timing[corner] = timing
            return check
        step(f"STA {corner}", one)
    if wanted is not None:
        return result
    try:
        result.picture = checks.picture(gds, design, dirs)
    except SignoffError as exc:
        result.checks.append(checks.Check("picture", False, str(exc).splitlines()[0]))
    return result


def run_block(design: str, config: str = DEFAULT_CONFIG, util: float = DEFAULT_UTIL,
              build: Path = Path("build"), num_cores: int = 2, progress=print,
              checks_wanted=None) -> BlockResult:
    """Place, route and sign off `design` in `config` at core utilisation `util` (fraction).

    `checks_wanted` (names of checks) limits the sign-off to those checks, for sweeps.
    """
    t0 = time.monotonic()
    design_config(design)
    macros = library_macros(config)
    plan = library_tap_plan(config, macros)
    libs = {c: liberty(config, c) for c in CORNERS}
    for lib in libs.values():
        check_liberty_covers(lib, macros)
    variant = variant_name(util)
    variables = make_variables(design, config, util, variant, num_cores, plan)
    root = block_root(config, build)
    root.mkdir(parents=True, exist_ok=True)
    final = root / f"{design}-{variant}"
    failed_log = root / f"{design}-{variant}.failed.log"
    work = Path(tempfile.mkdtemp(prefix=f".{design}-{variant}.", dir=root)).resolve()
    dirs = RunDirs(work, config, design, variant)
    progress(f"[block] {design} {config} util {util:g}: taps every {plan.every} VDDL straps "
             f"({plan.gap:.2f} um free), libs {', '.join(p.name for p in libs.values())}")
    try:
        stage_seconds = run_stages(dirs, variables, progress)
        dirs.signoff.mkdir(exist_ok=True)
        result = _run_checks(dirs, design, config, macros, libs, progress, checks_wanted)
    except BaseException as exc:
        logs = sorted(work.glob("make_*.log"), key=lambda p: p.stat().st_mtime)
        text = f"{design} {config} util {util:g}: {exc}\n" + (logs[-1].read_text(errors="replace") if logs else "")
        atomic_write_text(failed_log, text)
        shutil.rmtree(work, ignore_errors=True)
        if isinstance(exc, BlockError):
            head, _, rest = str(exc).partition("\n")
            raise BlockError(f"{head} (log {failed_log})\n{rest}") from None
        raise
    result.util, result.stage_seconds = util, stage_seconds
    result.seconds = time.monotonic() - t0
    _publish(work, final)
    if failed_log.exists():
        failed_log.unlink()
    _rebase(result, work, final)
    return result


def _publish(work: Path, final: Path) -> None:
    """Replace `final` by the finished run folder `work` (rename, same file system)."""
    old = None
    if final.exists():
        old = final.with_name(f".{final.name}.old.{os.getpid()}")
        os.replace(final, old)
    os.replace(work, final)
    if old:
        shutil.rmtree(old, ignore_errors=True)


def _rebase(result: BlockResult, work: Path, final: Path) -> None:
    """Point the result's paths into the published folder."""
    def moved(p):
        if p is None:
            return None
        try:
            return final / Path(p).resolve().relative_to(work)
        except ValueError:
            return p
    result.folder = final
    result.picture = moved(result.picture)
    for c in result.checks:
        c.path = moved(c.path)
