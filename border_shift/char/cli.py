"""`border-shift char`: arguments and the run over configurations (see run.py)."""
from __future__ import annotations

import json
import sys
from pathlib import Path

from .. import rules
from ..fileio import atomic_write_text
from ..signoff.tools import SignoffError, allowed_cores
from .corners import CI_CORNERS, CornerError, corner_keys

DEFAULT_OUT = Path(__file__).resolve().parents[2] / "lib"
DEFAULT_WORK = Path("build") / "char"


def add_arguments(sp, func) -> None:
    sp.add_argument("cells", nargs="*", help="cell names (default: every cell of the registry)")
    sp.add_argument("--config", choices=sorted(rules.CONFIGS), action="append",
                    help="configuration (repeatable; default: both)")
    sp.add_argument("--corners", default=",".join(CI_CORNERS),
                    help="comma-separated corners: tt, ss, ff, tt_n40C, tt_100C, tt_lvlow (default tt,ss)")
    sp.add_argument("--cells", dest="cells_opt", default="", help="comma-separated cell names (same as positional)")
    sp.add_argument("--jobs", type=int, default=allowed_cores(), help="parallel ngspice runs (default: all cores)")
    sp.add_argument("--out", default=str(DEFAULT_OUT), help="Liberty root folder (default lib/)")
    sp.add_argument("--work", default=str(DEFAULT_WORK), help="work folder (default build/char)")
    sp.add_argument("--report", default="", help="write the run's timing (JSON) to this file")
    sp.add_argument("--keep-going", action="store_true",
                    help="leave out (and name in the file header) cells that fail at a corner instead of stopping")
    sp.set_defaults(func=func)


def run_char(args, names) -> int:
    from .run import characterize
    try:
        keys = corner_keys(args.corners)
    except CornerError as exc:
        raise ValueError(str(exc)) from None
    configs = args.config or sorted(rules.CONFIGS)
    reports = []
    for config in configs:
        try:
            report = characterize(config, keys, names, Path(args.out), Path(args.work), args.jobs,
                                  log=lambda m: print(m, file=sys.stderr, flush=True), keep_going=args.keep_going)
        except SignoffError as exc:
            raise SystemExit(f"border-shift char: error: {exc}") from None
        reports.append(report.as_dict())
        print(f"[{config}] wall {report.wall_s:.1f} s, {report.decks} decks, ngspice {report.deck_s:.1f} s "
              f"({report.deck_cpu_s:.1f} s CPU), "
              f"model load share {100 * report.load_share:.1f} %", file=sys.stderr)
    if args.report:
        atomic_write_text(Path(args.report), json.dumps(reports, indent=1) + "\n")
    return 0
