"""Level-shifting proof results for the datasheets: a short committed summary per configuration.

The proofs (tests/test_level_shifting.py on signoff/shifting.py) write their raw results to
build/shifting/<test worker>/proofs_<config>_<corner>.json and min_vddl_<config>_<corner>.json. A datasheet shows
the full-swing verdict with the worst levels and the minimum VDDL at tt and ss; those few numbers are
kept, as printed, in docs/datasheets/<config>/proofs.json, so pages regenerate without a simulator.
The proofs compare their fresh results with this summary (`check_fresh`), so it cannot go stale.

Summary layout: {cell: {corner: {"swing": {"pass", "failures", "vhigh_min_V", "vlow_max_mV"},
"min_vddl_V": "1.15" or None}}}.
"""
from __future__ import annotations

import json
from pathlib import Path
from typing import Dict, List, Optional

REPO = Path(__file__).resolve().parents[2]
PAGES_DIR = REPO / "docs" / "datasheets"
SHIFTING_DIR = REPO / "build" / "shifting"
SUMMARY_NAME = "proofs.json"
#: proof results that make up the full-swing verdict
SWING_PROOFS = ("swing/", "static_levels")
#: worst high/low levels of a fresh run may differ from the summary by this much (V): floating-point
#: noise between machines moves the sub-mV tails; the full-swing limits are 5 % of VDDH (90-165 mV)
LEVEL_TOLERANCE_V = 1e-3


class ProofSummaryStale(Exception):
    """The committed proof summary differs from fresh proof results.

    Deliberately not an AssertionError: an expected failure (xfail) of a proof must not hide it."""


def swing_summary(result: dict) -> dict:
    """Full-swing verdict of one cell from its entry in proofs_<config>_<corner>.json."""
    fails = {k: v for k, v in result["fails"].items() if k.startswith(SWING_PROOFS)}
    nums = result["numbers"]
    highs = [v for k, v in nums.items() if k.startswith("vhigh_min_")]
    lows = [v for k, v in nums.items() if k.startswith("vlow_max_")]
    return {"pass": not any(fails.values()),
            "failures": [f"{k} ({len(v)})" for k, v in sorted(fails.items()) if v],
            "vhigh_min_V": f"{min(highs):.3f}" if highs else None,
            "vlow_max_mV": f"{max(lows) * 1e3:.2f}" if lows else None}


def min_vddl_text(volts: Optional[float]) -> Optional[str]:
    return None if volts is None else f"{volts:.2f}"


def summary_path(config: str, pages_dir: Path = PAGES_DIR) -> Path:
    return Path(pages_dir) / config / SUMMARY_NAME


def load_summary(config: str, pages_dir: Path = PAGES_DIR) -> Dict[str, dict]:
    path = summary_path(config, pages_dir)
    return json.loads(path.read_text()) if path.is_file() else {}


def summary_text(summary: Dict[str, dict]) -> str:
    return json.dumps(summary, indent=1, sort_keys=True) + "\n"


def fresh_part(kind: str, raw: dict) -> Dict[str, object]:
    """{cell: summary part} of one raw result file: kind 'proofs' (swing) or 'min_vddl'."""
    if kind == "proofs":
        return {cell: swing_summary(r) for cell, r in raw.items()}
    if kind == "min_vddl":
        return {cell: min_vddl_text(v) for cell, v in raw.items()}
    raise ValueError(f"unknown proof result kind {kind!r}")


_FIELD = {"proofs": "swing", "min_vddl": "min_vddl_V"}


def merge(summary: Dict[str, dict], corner: str, kind: str, raw: dict) -> Dict[str, dict]:
    """The summary with one raw result file of `corner` merged in (a new dict)."""
    out = json.loads(json.dumps(summary))
    fresh = fresh_part(kind, raw)
    for cell in list(out):
        if cell not in fresh:
            out[cell].get(corner, {}).pop(_FIELD[kind], None)
    for cell, part in fresh.items():
        out.setdefault(cell, {}).setdefault(corner, {})[_FIELD[kind]] = part
    return out


def _level_volts(part: dict) -> List[Optional[float]]:
    """The worst high and low levels of a swing summary, in V (None where absent)."""
    high, low = part.get("vhigh_min_V"), part.get("vlow_max_mV")
    return [None if high is None else float(high), None if low is None else float(low) * 1e-3]


def same_part(have, fresh) -> bool:
    """A summary part equals a fresh one: verdicts and minimum VDDL exactly, levels within
    LEVEL_TOLERANCE_V."""
    if not (isinstance(have, dict) and isinstance(fresh, dict)):
        return have == fresh
    verdict = ("pass", "failures")
    if any(have.get(k) != fresh.get(k) for k in verdict) or set(have) != set(fresh):
        return False
    for a, b in zip(_level_volts(have), _level_volts(fresh)):
        if (a is None) != (b is None) or (a is not None and abs(a - b) > LEVEL_TOLERANCE_V):
            return False
    return True


def differences(summary: Dict[str, dict], corner: str, kind: str, raw: dict) -> List[str]:
    """Where the summary differs from one raw result file (empty: up to date)."""
    out = []
    fresh = fresh_part(kind, raw)
    field = _FIELD[kind]
    for cell, part in sorted(fresh.items()):
        have = summary.get(cell, {}).get(corner, {}).get(field, "missing")
        if not same_part(have, part):
            out.append(f"{cell} {corner} {field}: summary {have!r}, fresh {part!r}")
    for cell in sorted(summary):
        if field in summary[cell].get(corner, {}) and cell not in fresh:
            out.append(f"{cell} {corner} {field}: in the summary but not proved any more")
    return out


def merge_build_results(summary: Dict[str, dict], config: str, corners, shifting_dir: Path = SHIFTING_DIR):
    """Merge every raw result file of `config` found in build/shifting/<test worker>/ into the summary
    (of several workers' copies, the newest)."""
    for corner in corners:
        for kind in _FIELD:
            found = sorted(Path(shifting_dir).glob(f"*/{kind}_{config}_{corner}.json"), key=lambda p: p.stat().st_mtime)
            if found:
                summary = merge(summary, corner, kind, json.loads(found[-1].read_text()))
    return summary


def check_fresh(config: str, corner: str, kind: str, raw: dict, pages_dir: Path = PAGES_DIR) -> None:
    """Raise ProofSummaryStale if the committed summary disagrees with fresh proof results."""
    diff = differences(load_summary(config, pages_dir), corner, kind, raw)
    if diff:
        raise ProofSummaryStale(
            f"{summary_path(config, pages_dir)} is out of date with the {config} {corner} proofs "
            f"(rewrite it and the pages: border-shift datasheet --all --config {config}):\n  " + "\n  ".join(diff))
