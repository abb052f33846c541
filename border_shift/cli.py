"""The `border-shift` command: build cells, write LEF."""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from . import rules

DEFAULT_CONFIG = rules.core.name


def _cells_module():
    from . import cells
    return cells


def _selected(names: list[str], all_flag: bool) -> list[str]:
    registry = _cells_module().CELLS
    if all_flag:
        return sorted(registry)
    if not names:
        raise SystemExit("border-shift: name at least one cell, or use --all")
    unknown = [n for n in names if n not in registry]
    if unknown:
        raise SystemExit(f"border-shift: unknown cell {', '.join(unknown)}; known: {', '.join(sorted(registry))}")
    return names


def cmd_build(args) -> int:
    """Write build/<config>/<cell>.gds and .mag for each selected cell."""
    ruleset = rules.config(args.config)
    names = _selected(args.cells, args.all)
    out = Path(args.out) / ruleset.name
    for i, name in enumerate(names, 1):
        t0 = time.monotonic()
        cell = _cells_module().build(name, ruleset)
        gds = cell.write_gds(out / f"{name}.gds")
        cell.write_mag(out / f"{name}.mag")
        print(f"[{i}/{len(names)}] {ruleset.name} {name}: {gds} ({time.monotonic() - t0:.2f} s)", file=sys.stderr)
    return 0


def cmd_lef(args) -> int:
    """Print the LEF of the selected cells (library LEF with the SITE for --all)."""
    from . import lef
    ruleset = rules.config(args.config)
    names = _selected(args.cells, args.all)
    built = [_cells_module().build(n, ruleset) for n in names]
    if args.all:
        sys.stdout.write(lef.library_lef(built, ruleset))
    else:
        for cell in built:
            sys.stdout.write(lef.lef_text(cell, ruleset))
    return 0


def cmd_dq(args) -> int:
    """The paper's D-to-Q / power / PDP table of flip-flops on their extracted netlists."""
    from . import dq
    return dq.main(args.cells, args.config, args.corner, Path(args.out), args.jobs)


def cmd_datasheet(args) -> int:
    """Write the datasheet pages docs/datasheets/<config>/<cell>.md (border_shift.datasheet)."""
    from .datasheet.collect import main
    return main(_selected(args.cells, args.all), rules.config(args.config).name, Path(args.work), args.all)


def cmd_block(args) -> int:
    """Place, route and sign off a design (designs/<name>), or --sweep its utilisation (border_shift.block)."""
    from .block.cli import run
    return run(args)


def cmd_char(args) -> int:
    """Characterize cells at corners into Liberty files lib/<config>/ (border_shift.char)."""
    from .char.cli import run_char
    names = list(dict.fromkeys(args.cells + [n for n in args.cells_opt.split(",") if n]))
    return run_char(args, _selected(names, not names))


def cmd_libcheck(args) -> int:
    """Check the flip-flops and the combinational input-pin power of a Liberty file against our own
    simulation (border_shift.libcheck)."""
    from .libcheck.cli import run
    return run(args)


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="border-shift", description=__doc__)
    sub = p.add_subparsers(dest="command", required=True)
    for name, func, help_text in (("build", cmd_build, "write GDS and Magic .mag into build/<config>/"),
                                  ("lef", cmd_lef, "print the LEF of cells"),
                                  ("datasheet", cmd_datasheet, "write one-page datasheets into docs/datasheets/<config>/")):
        sp = sub.add_parser(name, help=help_text)
        sp.add_argument("cells", nargs="*", help="cell names, e.g. bs_inv_1")
        sp.add_argument("--all", action="store_true", help="every cell of the library")
        sp.add_argument("--config", default=DEFAULT_CONFIG, choices=sorted(rules.CONFIGS),
                        help=f"cell configuration (default {DEFAULT_CONFIG})")
        sp.set_defaults(func=func)
        if name == "build":
            sp.add_argument("--out", default="build", help="output folder (default build/)")
        if name == "datasheet":
            sp.add_argument("--work", default="build/datasheets/work", help="work folder (default build/datasheets/work)")
    from .dq import CORNERS
    sp = sub.add_parser("dq", help="D-to-Q, power and PDP of flip-flops after extraction (table + PNG)")
    sp.add_argument("cells", nargs="+", help="flip-flops, e.g. bs_lcff_cpn_1 bs_dfrtp_1")
    sp.add_argument("--config", default=DEFAULT_CONFIG, choices=sorted(rules.CONFIGS))
    sp.add_argument("--corner", default="tt", choices=CORNERS)
    sp.add_argument("--out", default="build/dq", help="work folder; the PNG goes to <out>/dq_<config>_<corner>.png")
    sp.add_argument("--jobs", type=int, default=None, help="parallel ngspice processes (default: free cores)")
    sp.set_defaults(func=cmd_dq)
    from .char.cli import add_arguments
    add_arguments(sub.add_parser("char", help="characterize cells into Liberty (lib/<config>/)"), cmd_char)
    from .libcheck.cli import add_arguments as libcheck_arguments
    libcheck_arguments(sub.add_parser("libcheck", help="check the flip-flops and input-pin power of a Liberty file by simulation"),
                       cmd_libcheck)
    from .block.cli import add_arguments as block_arguments
    block_arguments(sub.add_parser("block", help="place and route a design with OpenROAD and sign it off"), cmd_block)
    return p


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        return args.func(args)
    except (ValueError, KeyError, OSError, RuntimeError) as exc:
        print(f"border-shift: error: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
