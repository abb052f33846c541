"""Magic extraction of one cell: LVS netlist and R+C parasitic netlist.

Each job runs in its own fresh folder under `workdir` (parallel jobs never share
.ext files); the netlist is written there and then moved into place atomically,
so a failed job leaves no half-written output.
"""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

from . import tools
from .tools import SignoffError

_SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)


def check_netlist(text: str, top: str) -> list[str]:
    """Check an extracted netlist defines `.subckt top` with pins; return the pins."""
    for m in _SUBCKT.finditer(text):
        if m.group(1) == top:
            pins = m.group(2).split()
            if not pins:
                raise SignoffError(f"extracted .subckt {top} has no pins (labels not made ports?)")
            if not re.search(r"^\.ends", text, re.IGNORECASE | re.MULTILINE):
                raise SignoffError(f"extracted netlist of {top} has no .ends (truncated?)")
            return pins
    raise SignoffError(f"extracted netlist has no .subckt {top}")


def _extract(gds, top: str, workdir, script: str, suffix: str, timeout: float) -> Path:
    gds = tools.gds_path(gds)
    workdir = Path(workdir)
    kind = suffix.split(".")[0]
    run = tools.job_dir(workdir, f"{top}.{kind}")
    tmp_out = run / f"{top}.{suffix}"
    log = workdir / f"{top}.{kind}.log"
    text = tools.run_job(tools.magic_cmd(tools.flow_script(script)), run, log,
                         env={"GDS": gds, "CELL": top, "OUT": tmp_out}, timeout=timeout)
    tools.check_magic_log(text, top)
    if "SIGNOFF_DONE" not in text or not tmp_out.is_file():
        raise SignoffError(f"Magic extraction of {top} wrote no netlist; log {log}:\n{tools.log_tail(text)}")
    check_netlist(tmp_out.read_text(), top)
    dst = workdir / f"{top}.{suffix}"
    os.replace(tmp_out, dst)  # same folder tree -> atomic
    shutil.rmtree(run, ignore_errors=True)
    return dst


def extract_lvs(gds: Path, top: str, workdir: Path, timeout: float = 300) -> Path:
    """Magic LVS extraction (port makeall, ext2spice lvs) -> workdir/<top>.lvs.spice."""
    return _extract(gds, top, workdir, "magic_ext_lvs.tcl", "lvs.spice", timeout)


def extract_rc(gds: Path, top: str, workdir: Path, timeout: float = 300) -> Path:
    """Magic R+C extraction (extresist, cthresh 0) -> workdir/<top>.pex_rc.spice (w/l in um, C in fF)."""
    return _extract(gds, top, workdir, "magic_ext_rc.tcl", "pex_rc.spice", timeout)
