"""Running OpenROAD-flow-scripts on a design: one make target per stage, with progress.

A run lives in its own WORK_HOME; ORFS names its folders
<WORK_HOME>/{results,logs,reports,objects}/bs-<config>/<design>/<variant>.
"""
from __future__ import annotations

import os
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from ..signoff import tools
from .platform import BlockError

#: ORFS make targets, in order; `finish` also fills, merges the GDS and writes 6_final.*.
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
#: Wall-time limit of one stage (s).
STAGE_TIMEOUT = 3600.0


@dataclass(frozen=True)
class RunDirs:
    """Where ORFS puts the files of one run."""
    work: Path
    config: str
    design: str
    variant: str

    def _sub(self, kind: str) -> Path:
        return self.work / kind / f"bs-{self.config}" / self.design / self.variant

    @property
    def results(self) -> Path:
        return self._sub("results")

    @property
    def logs(self) -> Path:
        return self._sub("logs")

    @property
    def reports(self) -> Path:
        return self._sub("reports")

    @property
    def signoff(self) -> Path:
        """Our own check outputs (merged GDS, DRC, LVS, STA, PNG)."""
        return self.work / "signoff"


def flow_home() -> Path:
    """$FLOW_HOME (OpenROAD-flow-scripts' flow/ folder with its Makefile), else BlockError."""
    value = os.environ.get("FLOW_HOME")
    if not value or not (Path(value) / "Makefile").is_file():
        raise BlockError("FLOW_HOME is not set to OpenROAD-flow-scripts' flow/ folder (with its Makefile)")
    return Path(value)


def orfs_command(target: str, work: Path, variables: dict[str, str]) -> list[str]:
    """make command line of one ORFS target (variables on the command line reach sub-makes)."""
    cmd = [tools.require_tool("make"), "-f", str(flow_home() / "Makefile"), f"WORK_HOME={work}"]
    cmd += [f"{k}={v}" for k, v in variables.items()]
    return cmd + [target]


def orfs_env(run_folder: Path) -> dict[str, str]:
    """Environment of ORFS runs: the tools' own files kept in the run folder (tools.tool_env), and a
    short TMPDIR (yosys-abc hangs with a long one)."""
    env = tools.tool_env(run_folder)
    env["TMPDIR"] = "/tmp"
    return env


def first_error(log_text: str) -> str | None:
    """The first tool error of an ORFS log ('[ERROR XXX-nnnn] ...' or 'Error: ...'), or None."""
    for line in log_text.splitlines():
        if line.startswith("[ERROR") or line.startswith("ERROR:") or line.startswith("Error:"):
            return line.strip()
    return None


def run_stages(dirs: RunDirs, variables: dict[str, str], progress=print,
               stages=STAGES, timeout: float = STAGE_TIMEOUT) -> dict[str, float]:
    """Run the ORFS stages in order; return {stage: seconds}. A failed stage raises BlockError."""
    for tool in ("openroad", "yosys", "klayout"):
        tools.require_tool(tool)
    dirs.work.mkdir(parents=True, exist_ok=True)
    times = {}
    for stage in stages:
        log = dirs.work / f"make_{stage}.log"
        cmd = orfs_command(stage, dirs.work, variables)
        t0 = time.monotonic()
        try:
            with open(log, "w") as fh:
                fh.write("$ " + " ".join(cmd) + "\n")
                fh.flush()
                proc = subprocess.run(cmd, cwd=dirs.work, env=orfs_env(dirs.work), stdin=subprocess.DEVNULL,
                                      stdout=fh, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            raise BlockError(f"ORFS {stage} timed out after {timeout:.0f} s; log {log}") from exc
        times[stage] = time.monotonic() - t0
        if proc.returncode != 0:
            text = log.read_text(errors="replace")
            raise BlockError(f"ORFS {stage} failed: {first_error(text) or f'exit {proc.returncode}'}\n"
                             f"{tools.log_tail(text)}")
        progress(f"  {stage:<9} {times[stage]:6.1f} s")
    return times
