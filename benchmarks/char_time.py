"""Time `border-shift char` at tt for each configuration on two cores and write benchmarks/char_time.md.

    .venv/bin/python benchmarks/char_time.py            # runs `taskset -c 0,1 border-shift char ...`

Writes Liberty to build/bench/ (not lib/); the machine's load average before each run is recorded,
because other jobs on a shared machine stretch wall times.
"""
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


def run(config: str) -> dict:
    report = WORK / f"{config}.json"
    cmd = ["taskset", "-c", "0,1", str(ROOT / ".venv" / "bin" / "border-shift"), "char", "--config", config,
           "--corners", "tt", "--jobs", "2", "--out", str(WORK / "lib"), "--work", str(WORK / "work"),
           "--report", str(report)]
    load = os.getloadavg()[0]
    t0 = time.monotonic()
    subprocess.run(cmd, check=True, cwd=ROOT)
    data = json.loads(report.read_text())[0]
    data["measured_wall_s"] = time.monotonic() - t0
    data["load_before"] = load
    return data


def markdown(results) -> str:
    lines = ["# Characterization time (`border-shift char --corners tt`, 2 cores)", "",
             "Measured with `.venv/bin/python benchmarks/char_time.py`: `taskset -c 0,1 border-shift char "
             "--config <config> --corners tt --jobs 2` on a fresh work folder (extraction included).",
             "Per-cell time is the wall time of the cell's benches on one worker (two workers run side by "
             "side); the model-load share is the number of ngspice decks times the CPU time of a deck that "
             "only loads the corner's models, over the CPU time of all decks.", "",
             "| config | wall (s) | extraction (s) | decks | ngspice CPU (s) | model load per deck (s) | "
             "model-load share | load average before |", "|---|---|---|---|---|---|---|---|"]
    for r in results:
        per = sum(r["model_load_cpu_s"].values()) / len(r["model_load_cpu_s"])
        lines.append(f"| {r['config']} | {r['measured_wall_s']:.0f} | {r['prepare_s']:.1f} | {r['decks']} | "
                     f"{r['deck_cpu_s']:.0f} | {per:.2f} | {100 * r['load_share']:.1f} % | {r['load_before']:.1f} |")
    for r in results:
        corner = next(iter(r["cell_s"]))
        cells = r["cell_s"][corner]
        lines += ["", f"## {r['config']}, {corner}: time per cell (s)", "", "| cell | s |", "|---|---|"]
        lines += [f"| {name} | {secs:.1f} |" for name, secs in sorted(cells.items(), key=lambda kv: -kv[1])]
    return "\n".join(lines) + "\n"


def main() -> int:
    results = [run(c) for c in CONFIGS]
    OUT.write_text(markdown(results))
    print(OUT.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
