"""Every cell's committed CDL against its Magic extraction in the same bench (signoff/schematic_sim.py),
and how much the check's margin can see: each CDL device, one at a time, at half and at double its
width, must make the check fail.

For every cell view with devices, at tt: the ratio extraction/CDL and the wiring factor
extraction/devices-only of every figure (delays of every arc, decap capacitance, tie resistance),
then the damage sweep: a copy of the CDL with one device's w halved (and one with it doubled) is
simulated in place of the CDL, and the device counts as caught when any figure leaves the margin or
the damaged cell no longer works (a figure cannot be measured).
A device whose halved width lies below the kit's smallest model bin (0.42 um devices) has no model
and is left out of that count (listed).
Damaged copies are written under build/, never committed.

Run: .venv/bin/python benchmarks/cdl_vs_extraction.py [--jobs N]   (writes reports/cdl_vs_extraction.md)
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from border_shift import rules  # noqa: E402
from border_shift.cells import CELLS  # noqa: E402
from border_shift.char.run import CharError, Ngspice  # noqa: E402
from border_shift.signoff import schematic_sim as X  # noqa: E402
from border_shift.signoff.netlist import load_cdl  # noqa: E402
from border_shift.signoff.tools import allowed_cores  # noqa: E402

WORK = ROOT / "build" / "cdl-vs-extraction"
REPORT = ROOT / "reports" / "cdl_vs_extraction.md"
#: the damage sweep: one device at half strength, one at double width in the CDL
DAMAGE = ("half", "double")
#: what ngspice says of a width outside every model bin (half of a 0.42 um device)
def scaled_device(cdl_text: str, device: str, param: str, factor: float) -> str:
    """The CDL text with `param` (w or l) of `device` multiplied by `factor` (every other line unchanged)."""
    def scale(m):
        return f"{m.group(1)}{param}={float(m.group(2)) * factor:.6g}"
    lines = cdl_text.splitlines()
    hit = [i for i, line in enumerate(lines) if line.split()[:1] == [device]]
    if len(hit) != 1:
        raise ValueError(f"device {device} not found once in the CDL")
    lines[hit[0]] = re.sub(rf"(\s){param}=([0-9.eE+-]+)", scale, lines[hit[0]])
    return "\n".join(lines) + "\n"


def damaged_values(bench, runner, cdl_text: str, dev: str, damage: str):
    """Figures of the CDL with one device damaged: 'half' = w / 2, or L x 2 where w / 2 lies below the
    kit's smallest model bin (0.42 um devices); 'double' = w x 2.  None when the damaged cell no longer
    works (a figure cannot be measured)."""
    tries = [("w", 0.5), ("l", 2.0)] if damage == "half" else [("w", 2.0)]
    for param, factor in tries:
        path = bench.folder / "damaged" / f"{dev}_{param}x{factor:g}.cdl"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(scaled_device(cdl_text, dev, param, factor))
        try:
            return bench.run(runner, f"damaged_{dev}_{param}x{factor:g}", path)
        except X.SchematicSimError:
            continue                  # no model bin at this size (schematic_sim names the device): next try
        except CharError:
            return None
    raise CharError(f"{bench.spec.name}: no model bin for {dev} at half strength")


def one_cell(name: str, config: str, runner) -> dict:
    """Figures of the committed CDL and the damage sweep of one cell view."""
    bench = X.cell_bench(name, config, WORK)
    if bench is None:
        return {"name": name, "config": config, "figures": [], "caught": {}}
    base = {k: bench.run(runner, k) for k in X.NETLISTS}
    figs = X.figures(base)
    cdl_text = bench.netlists["cdl"].read_text()
    devices = [d.name for d in load_cdl(bench.netlists["cdl"]).devices]
    caught = {}
    for damage in DAMAGE:
        missed = []
        for dev in devices:
            values = damaged_values(bench, runner, cdl_text, dev, damage)
            if values is not None and not X.check_figures(X.figures({**base, "cdl": values})):
                missed.append(dev)
        caught[damage] = (len(devices) - len(missed), len(devices), missed)
    return {"name": name, "config": config, "figures": figs, "caught": caught,
            "failures": X.check_figures(figs)}


def span(values) -> str:
    return f"{min(values):.3f}-{max(values):.3f}"


def report(rows, seconds: float, jobs: int) -> str:
    m = X.MARGIN
    out = ["# CDL against extraction: the same bench, tt", "",
           "`.venv/bin/python benchmarks/cdl_vs_extraction.py` (signoff/schematic_sim.py; the test is "
           "`tests/test_signoff_cells.py::test_cdl_simulates_like_its_extraction`).", "",
           "Per figure (delay and output transition of every arc at the middle table slew and load, the "
           "decap's capacitance, the tie's output resistance): *ratio* = extraction (R+C) / CDL, *wiring* = "
           "extraction / devices-only extraction, *devices/CDL* = ratio / wiring, which must lie in "
           f"[{m.low}, {m.high}]. *Half* / *double*: of the CDL's devices, how many make the check fail "
           "when that one device is at half strength (w / 2, or L x 2 where w / 2 is below the kit's "
           "smallest model bin) / at double width in a copy of the CDL; the devices it misses are listed below.",
           "", "| config | cell | figures | ratio | wiring | devices/CDL | half caught | double caught |",
           "|---|---|---|---|---|---|---|---|"]
    misses = []
    for r in rows:
        f = r["figures"]
        if not f:
            out.append(f"| {r['config']} | {r['name']} | - | no devices | | | | |")
            continue
        counts = [f"{c[0]}/{c[1]}" for c in (r["caught"][k] for k in DAMAGE)]
        out.append(f"| {r['config']} | {r['name']} | {len(f)} | {span([x.ratio for x in f])} | "
                   f"{span([x.wiring for x in f])} | {span([x.device_ratio for x in f])} | {counts[0]} | {counts[1]} |")
        for k in DAMAGE:
            if r["caught"][k][2]:
                misses.append(f"- {r['config']} {r['name']}, {k}: {', '.join(r['caught'][k][2])}")
        if r["failures"]:
            misses.append(f"- {r['config']} {r['name']} FAILS as committed: {'; '.join(r['failures'])}")
    total = {k: [sum(r["caught"][k][i] for r in rows if r["figures"]) for i in (0, 1)] for k in DAMAGE}
    out += ["", "Devices whose damage the check does not see (every figure stays within the margin):", ""]
    out += misses or ["- none"]
    out += ["", "In all: " + ", ".join(f"{k} {total[k][0]}/{total[k][1]} caught" for k in DAMAGE) + ".",
            f"Run: {seconds:.0f} s with {jobs} jobs.", ""]
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--jobs", type=int, default=allowed_cores())
    args = ap.parse_args(argv)
    runner = Ngspice()
    views_ = [(n, c) for c in rules.CONFIGS for n in sorted(CELLS)]
    t0 = time.monotonic()
    rows = []
    with ThreadPoolExecutor(args.jobs) as ex:
        for k, row in enumerate(ex.map(lambda nc: one_cell(*nc, runner), views_), 1):
            rows.append(row)
            print(f"[{k}/{len(views_)}] {row['config']} {row['name']}", flush=True)
    REPORT.write_text(report(rows, time.monotonic() - t0, args.jobs))
    print(f"wrote {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
