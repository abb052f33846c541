"""Time `border-shift char` for each configuration and CI corner on two cores; write benchmarks/char_time.md.

    .venv/bin/python benchmarks/char_time.py [CPUS]     # runs `taskset -c CPUS border-shift char ...`

CPUS is a taskset list of two cores (default 0,1): another pair leaves 0,1 to a parallel CI run.

Writes Liberty to build/bench/ (not lib/); the machine's load average before each run is recorded,
because other jobs on a shared machine stretch wall times.
"""
import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "benchmarks" / "char_time.md"
WORK = ROOT / "build" / "bench"
CONFIGS = ("core-boundary", "io-boundary")
CORNERS = ("tt", "ss")


def run(config: str, corner: str, cpus: str) -> dict:
    report = WORK / f"{config}_{corner}.json"
    cmd = ["taskset", "-c", cpus, str(ROOT / ".venv" / "bin" / "border-shift"), "char", "--config", config,
           "--corners", corner, "--jobs", "2", "--out", str(WORK / "lib"), "--work", str(WORK / f"work_{corner}"),
           "--report", str(report)]
    load = os.getloadavg()[0]
    t0 = time.monotonic()
    subprocess.run(cmd, check=True, cwd=ROOT)
    data = json.loads(report.read_text())[0]
    data["measured_wall_s"] = time.monotonic() - t0
    data["load_before"] = load
    data["corner"] = corner
    return data


def markdown(results, cpus: str) -> str:
    lines = ["# Characterization time (`border-shift char`, 2 cores)", "",
             f"Measured with `.venv/bin/python benchmarks/char_time.py {cpus}`: `taskset -c {cpus} border-shift char "
             "--config <config> --corners <corner> --jobs 2` on a fresh work folder (extraction included).",
             "Per-cell time is the wall time of the cell's benches on one worker (two workers run side by "
             "side); the model-load share is the number of ngspice decks times the CPU time of a deck that "
             "only loads the corner's models, over the CPU time of all decks.", "",
             "| config | corner | wall (s) | extraction (s) | decks | ngspice CPU (s) | model load per deck (s) | "
             "model-load share | load average before |", "|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        per = sum(r["model_load_cpu_s"].values()) / len(r["model_load_cpu_s"])
        lines.append(f"| {r['config']} | {r['corner']} | {r['measured_wall_s']:.0f} | {r['prepare_s']:.1f} | {r['decks']} | "
                     f"{r['deck_cpu_s']:.0f} | {per:.2f} | {100 * r['load_share']:.1f} % | {r['load_before']:.1f} |")
    for r in results:
        if r["corner"] != "tt":
            continue
        corner = next(iter(r["cell_s"]))
        cells = r["cell_s"][corner]
        lines += ["", f"## {r['config']}, {corner}: time per cell (s)", "", "| cell | s |", "|---|---|"]
        lines += [f"| {name} | {secs:.1f} |" for name, secs in sorted(cells.items(), key=lambda kv: -kv[1])]
    return "\n".join(lines) + "\n"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cpus", nargs="?", default="0,1", help="taskset list of two cores (default 0,1)")
    cpus = ap.parse_args().cpus
    wanted = {int(c) for c in cpus.split(",") if c.strip().isdigit()}
    if len(cpus.split(",")) != 2 or len(os.sched_getaffinity(0) & wanted) != 2:
        ap.error(f"{cpus!r} is not a list of two cores of this machine")
    results = [run(c, k, cpus) for c in CONFIGS for k in CORNERS]
    OUT.write_text(markdown(results, cpus))
    print(OUT.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
