"""`border-shift libcheck`: check the flip-flops and the combinational cells' input-pin power of a
Liberty file against simulation (exit 1 on a failing entry, one line each; 2 on bad input)."""
from __future__ import annotations

import sys
from pathlib import Path

#: default work folder (one run folder per cell below <work>/<config>/)
DEFAULT_WORK = "build/libcheck"


def add_arguments(sp, func) -> None:
    sp.add_argument("--lib", required=True, help="Liberty file, e.g. lib/core-boundary/<file>.lib")
    sp.add_argument("--cells", default="", help="comma-separated cells: sequential, or combinational with input-pin "
                                               "internal_power (default: every such cell)")
    sp.add_argument("--entry", action="append", default=[],
                    help="check only entries whose id starts with / matches this pattern, e.g. "
                         "'D:hold_rising:rise_constraint@0.15,0.15' (repeatable)")
    sp.add_argument("--jobs", type=int, default=None, help="parallel ngspice processes (default: free cores)")
    sp.add_argument("--work", default=DEFAULT_WORK, help=f"work folder (default {DEFAULT_WORK})")
    sp.add_argument("--report", default=None, help="write a markdown report here")
    sp.set_defaults(func=func)


def run(args) -> int:
    from .run import check, failure_lines, markdown
    cells = [c for c in args.cells.split(",") if c.strip()]
    if args.jobs is not None and args.jobs < 1:
        raise ValueError(f"--jobs {args.jobs}: must be at least 1")
    report = check(Path(args.lib), cells=[c.strip() for c in cells] or None, patterns=args.entry or None,
                   jobs=args.jobs, work=Path(args.work))
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(markdown(report))
    n = sum(len(c.entries) for c in report.cells)
    if not n:
        raise ValueError("no entry matches the --entry patterns")
    lines = failure_lines(report)
    for line in lines:
        print(line)
    print(f"libcheck {report.lib_path.name}: {n} entries, {len(lines)} failing, CPU {report.cpu_seconds:.0f} s",
          file=sys.stderr)
    return 1 if lines else 0
