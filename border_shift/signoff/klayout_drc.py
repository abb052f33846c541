"""KLayout DRC of one cell with the kit deck sky130A_mr.drc (feol, beol, offgrid, floating_met).

Each <item> of the lyrdb report is one violation; its <category> is the rule name.
"""
from __future__ import annotations

import shutil
import xml.etree.ElementTree as ET
from pathlib import Path

from . import tools
from .magic_drc import DrcResult
from .tools import SignoffError

DECK = ("libs.tech", "klayout", "drc", "sky130A_mr.drc")
#: Deck switches; every check group on (never turn one off to pass).
SWITCHES = {"feol": "1", "beol": "1", "offgrid": "1", "floating_met": "1", "thr": "2"}


def parse_lyrdb(source, top: str | None = None) -> DrcResult:
    """Count lyrdb items per category; `source` is a path or the XML text.

    If `top` is given, the report's <top-cell> must equal it.
    """
    try:
        if isinstance(source, Path) or (isinstance(source, str) and not source.lstrip().startswith("<")):
            root = ET.parse(source).getroot()
        else:
            root = ET.fromstring(source)
    except (ET.ParseError, OSError) as exc:
        raise SignoffError(f"cannot read KLayout report {source!r:.80}: {exc}") from exc
    if root.tag != "report-database":
        raise SignoffError(f"not a KLayout report database (root <{root.tag}>)")
    if top is not None:
        got = (root.findtext("top-cell") or "").strip()
        if got != top:
            raise SignoffError(f"KLayout report top cell is '{got}', expected '{top}'")
    by_rule: dict[str, int] = {}
    items = root.find("items")
    for item in (items.iter("item") if items is not None else ()):
        cat = (item.findtext("category") or "").strip().strip("'") or "<none>"
        by_rule[cat] = by_rule.get(cat, 0) + 1
    return DrcResult(sum(by_rule.values()), by_rule)


def drc_cmd(gds: Path, top: str, report: Path) -> list[str]:
    """KLayout batch command for the mr deck on `gds` (absolute report path)."""
    cmd = [tools.require_tool("klayout"), "-b", "-r", str(tools.pdk_file(*DECK)),
           "-rd", f"input={gds}", "-rd", f"report={report.resolve()}", "-rd", f"top_cell={top}"]
    for k, v in SWITCHES.items():
        cmd += ["-rd", f"{k}={v}"]
    return cmd


def gds_has_cell(gds: Path, top: str) -> bool:
    """True if `top` is a cell of `gds` (klayout.db; skipped -> True if not importable)."""
    try:
        import klayout.db as kdb
    except ImportError:
        return True
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout.cell(top) is not None


def run_klayout_drc(gds: Path, top: str, workdir: Path, timeout: float = 600) -> DrcResult:
    """Run the KLayout mr deck on `top`; report at workdir/<top>.klayout_drc.lyrdb."""
    gds = tools.gds_path(gds)
    if not gds_has_cell(gds, top):
        raise SignoffError(f"top cell '{top}' not found in {gds}")
    workdir = Path(workdir)
    run = tools.job_dir(workdir, f"{top}.klayout_drc")
    tmp_report = (run / f"{top}.lyrdb").resolve()
    log = workdir / f"{top}.klayout_drc.log"
    tools.run_job(drc_cmd(gds, top, tmp_report), run, log, timeout=timeout)
    if not tmp_report.is_file():
        raise SignoffError(f"KLayout wrote no report {tmp_report}; log {log}:\n"
                           f"{tools.log_tail(log.read_text())}")
    result = parse_lyrdb(tmp_report, top=top)
    result.report = tools.publish(tmp_report, workdir / f"{top}.klayout_drc.lyrdb")
    shutil.rmtree(run, ignore_errors=True)
    return result
