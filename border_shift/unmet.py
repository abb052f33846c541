"""reports/unmet.md: one row per figure that the project has set itself or been asked for and does not
yet meet (figure, target, measured, the command that measures it).

`.ci/run` prints the file after pytest's summary; `make release` runs `python -m border_shift.unmet
release-check` and tags only while the list is empty; tests/test_repository.py checks that every row's
command exists.
"""
from __future__ import annotations

import argparse
import re
import shlex
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import List, Optional

ROOT = Path(__file__).resolve().parents[1]
UNMET = ROOT / "reports" / "unmet.md"
HEADER = ("figure", "target", "measured", "command")
#: prefixes a command may carry before the program itself
_ENV_ASSIGNMENT = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*=")


class UnmetError(ValueError):
    """reports/unmet.md is malformed; the message names the line."""


@dataclass(frozen=True)
class Row:
    """One figure not yet met."""
    figure: str
    target: str
    measured: str
    command: str


def _cells(line: str) -> List[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def parse_unmet(text: str, source: str = "reports/unmet.md") -> List[Row]:
    """The rows of the one table in the file (header `| figure | target | measured | command |`); the
    command is written in backticks."""
    rows: List[Row] = []
    in_table = False
    for num, line in enumerate(text.splitlines(), start=1):
        if not line.strip().startswith("|"):
            if in_table:
                break
            continue
        cells = _cells(line)
        if not in_table:
            if tuple(c.lower() for c in cells) != HEADER:
                raise UnmetError(f"{source}:{num}: table header must be | {' | '.join(HEADER)} |")
            in_table = True
            continue
        if all(set(c) <= set("-: ") for c in cells):
            continue
        if len(cells) != len(HEADER) or not all(cells):
            raise UnmetError(f"{source}:{num}: a row needs {len(HEADER)} filled cells, got {cells}")
        m = re.fullmatch(r"`([^`]+)`", cells[3])
        if not m:
            raise UnmetError(f"{source}:{num}: the command must be one `...` span, got {cells[3]!r}")
        rows.append(Row(cells[0], cells[1], cells[2], m.group(1)))
    if not in_table:
        raise UnmetError(f"{source}: no | {' | '.join(HEADER)} | table")
    return rows


def program_words(command: str) -> List[str]:
    """The command's words from its program on: leading VAR=value assignments and a `taskset -c LIST`
    are dropped."""
    words = shlex.split(command)
    while words and _ENV_ASSIGNMENT.match(words[0]):
        words.pop(0)
    if words[:2] == ["taskset", "-c"] and len(words) > 2:
        words = words[3:]
    return words


def missing_command(command: str, root: Path = ROOT) -> Optional[str]:
    """Why `command` cannot run as written here (None: it can). `border-shift ...` must parse with the
    real command line and name known cells, `make T` needs target T in the Makefile, a path must exist
    (for `.venv/bin/python SCRIPT`, the script), anything else must be on PATH."""
    words = program_words(command)
    if not words:
        return "empty command"
    prog, args = words[0], words[1:]
    if prog == "border-shift":
        from .cells import CELLS
        from .cli import parser
        try:
            parsed = parser().parse_args(args)
        except SystemExit:
            return f"border-shift does not take {' '.join(args)!r}"
        unknown = [c for c in getattr(parsed, "cells", []) if c not in CELLS]
        return f"unknown cell(s) {unknown}" if unknown else None
    if prog == "make":
        targets = re.findall(r"^([A-Za-z0-9_.-]+)\s*:", (root / "Makefile").read_text(), re.M)
        bad = [t for t in args if "=" not in t and not t.startswith("-") and t not in targets]
        return f"no Makefile target {bad}" if bad else None
    if prog.endswith("/python") and args:
        return None if (root / args[0]).is_file() else f"no script {args[0]}"
    if "/" in prog:
        return None if (root / prog).is_file() else f"no file {prog}"
    return None if shutil.which(prog) else f"{prog} is not on PATH"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m border_shift.unmet", description=__doc__.split("\n")[0])
    ap.add_argument("action", choices=("print", "release-check"))
    ap.add_argument("--file", type=Path, default=UNMET)
    args = ap.parse_args(argv)
    try:
        text = args.file.read_text()
        rows = parse_unmet(text, str(args.file))
    except (OSError, UnmetError) as exc:
        print(f"unmet: error: {exc}", file=sys.stderr)
        return 2
    if args.action == "print":
        print(text, end="")
        return 0
    if rows:
        print(f"release refused: {args.file} lists {len(rows)} figure(s) not yet met, "
              f"e.g. {rows[0].figure} ({rows[0].measured}; target {rows[0].target})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
