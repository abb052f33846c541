"""Sign-off suite plumbing: per-cell results are recorded and printed as one table at the end."""
import json
import os
from pathlib import Path

import pytest

RESULTS = Path(os.environ.get("BORDER_SHIFT_RESULTS", "build/signoff/results"))
COLUMNS = ("magic_drc", "klayout_drc", "lvs", "tt", "ss")


def worker_folder(base: Path) -> Path:
    """`base`/<xdist worker, or 'main'>: every worker writes a folder of its own."""
    return Path(base) / os.environ.get("PYTEST_XDIST_WORKER", "main")


def pytest_sessionstart(session):
    if not hasattr(session.config, "workerinput"):  # controller only, not xdist workers
        RESULTS.mkdir(parents=True, exist_ok=True)
        for old in RESULTS.glob("*/*.json"):
            old.unlink()


@pytest.fixture
def record():
    """record(cell, config, column, passed, detail='') stores one table entry."""
    def _record(cell: str, config: str, column: str, passed: bool, detail: str = ""):
        assert column in COLUMNS, column
        folder = worker_folder(RESULTS)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{config}__{cell}__{column}.json"
        path.write_text(json.dumps({"cell": cell, "config": config, "column": column,
                                    "passed": bool(passed), "detail": detail}))
    return _record


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if hasattr(config, "workerinput"):
        return
    rows = {}
    for path in sorted(RESULTS.glob("*/*.json")):
        entry = json.loads(path.read_text())
        rows.setdefault((entry["config"], entry["cell"]), {})[entry["column"]] = entry
    if not rows:
        return
    tr = terminalreporter
    tr.section("per-cell sign-off")
    head = f"{'cell':<18} {'config':<14} " + " ".join(f"{c:<12}" for c in COLUMNS)
    tr.write_line(head)
    for (cfg, cell), cols in sorted(rows.items(), key=lambda kv: (kv[0][0], kv[0][1])):
        marks = []
        for c in COLUMNS:
            e = cols.get(c)
            marks.append("-" if e is None else ("pass" if e["passed"] else "FAIL"))
        tr.write_line(f"{cell:<18} {cfg:<14} " + " ".join(f"{m:<12}" for m in marks))
