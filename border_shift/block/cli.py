"""Arguments and output of `border-shift block`."""
from __future__ import annotations

from .. import rules
from . import DEFAULT_CONFIG, DEFAULT_UTIL, run_block


def add_arguments(bp, func) -> None:
    bp.add_argument("design", help="a folder of designs/, e.g. busx")
    bp.add_argument("--config", default=DEFAULT_CONFIG, choices=sorted(rules.CONFIGS),
                    help=f"cell configuration (default {DEFAULT_CONFIG})")
    bp.add_argument("--util", type=float, default=DEFAULT_UTIL,
                    help=f"core utilisation, fraction (default {DEFAULT_UTIL})")
    bp.add_argument("--cores", type=int, default=2, help="OpenROAD threads (default 2)")
    bp.add_argument("--sweep", action="store_true",
                    help="highest utilisation that routes with zero DRC, per configuration, to reports/<design>.md")
    bp.add_argument("--configs", nargs="*", choices=sorted(rules.CONFIGS),
                    help="configurations of --sweep (default all)")
    bp.add_argument("--jobs", type=int, default=None, help="parallel sweep points (default: free cores / 2)")
    bp.set_defaults(func=func)


def run(args) -> int:
    """One run (checks, picture, verdict printed; exit 1 if a check fails) or the sweep."""
    if args.sweep:
        from . import sweep
        return sweep.main(args.design, args.configs or sorted(rules.CONFIGS), jobs=args.jobs)
    result = run_block(args.design, args.config, args.util, num_cores=args.cores)
    for check in result.checks:
        print(check.line())
    print(f"picture: {result.picture}")
    print(result.verdict())
    return 0 if result.ok else 1
