"""Magic full-style DRC of one cell (flow/magic_drc.tcl).

Errors are counted from ``drc listall why`` (one count per error box), never from
Magic's "Total DRC errors found" line, which can say 0 while errors exist.
"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from . import tools
from .tools import SignoffError

_ERR = re.compile(r"^DRCERR: (\d+)\t(.*)$")
_TOTAL = re.compile(r"^DRC_TOTAL (\d+)\s*$")
_RULE_ID = re.compile(r"\(([^()]+)\)\s*$")


@dataclass
class DrcResult:
    """DRC outcome: total violations and count per rule (rule text or kit rule name)."""
    total: int
    by_rule: dict[str, int] = field(default_factory=dict)
    report: Path | None = None

    @property
    def clean(self) -> bool:
        return self.total == 0

    def summary(self) -> str:
        """One line, e.g. 'DRC 4: met1.2=4'."""
        rules = ", ".join(f"{k}={v}" for k, v in sorted(self.by_rule.items()))
        return f"DRC {self.total}" + (f": {rules}" if rules else " (clean)")


def rule_id(why: str) -> str:
    """Kit rule name from Magic's explanation, e.g. 'Metal1 spacing < 0.14um (met1.2)' -> 'met1.2'."""
    m = _RULE_ID.search(why)
    return m.group(1) if m else why.strip()


def parse_magic_drc(text: str) -> DrcResult:
    """Parse the DRCERR/DRC_TOTAL lines of flow/magic_drc.tcl output."""
    by_rule: dict[str, int] = {}
    total = None
    for line in text.splitlines():
        m = _ERR.match(line)
        if m:
            key = rule_id(m.group(2))
            by_rule[key] = by_rule.get(key, 0) + int(m.group(1))
            continue
        m = _TOTAL.match(line)
        if m:
            total = int(m.group(1))
    if total is None:
        raise SignoffError("Magic DRC output has no DRC_TOTAL line (script did not finish)")
    if total != sum(by_rule.values()):
        raise SignoffError(f"Magic DRC total {total} != sum of rule counts {sum(by_rule.values())}")
    return DrcResult(total, by_rule)


def run_magic_drc(gds: Path, top: str, workdir: Path, timeout: float = 300) -> DrcResult:
    """Run Magic drc(full) on cell `top` of `gds`; log at workdir/<top>.magic_drc.log."""
    gds = tools.gds_path(gds)
    workdir = Path(workdir)
    run = tools.job_dir(workdir, f"{top}.magic_drc")
    log = workdir / f"{top}.magic_drc.log"
    text = tools.run_job(tools.magic_cmd(tools.flow_script("magic_drc.tcl")), run, log,
                         env={"GDS": gds, "CELL": top}, timeout=timeout)
    tools.check_magic_log(text, top)
    result = parse_magic_drc(text)
    result.report = log
    shutil.rmtree(run, ignore_errors=True)
    return result
