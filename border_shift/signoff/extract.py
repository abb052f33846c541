"""Magic extraction of one cell: LVS netlist and R+C parasitic netlist.

Each job runs in its own fresh folder (parallel jobs never share .ext files), reproducibly
(see `_extract`); the netlist is then moved into place atomically, so a failed job leaves no
half-written output.
"""
from __future__ import annotations

import platform
import re
import shutil
import tempfile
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


#: Magic runs in a /tmp folder of this fixed-length name pattern, see `_extract`
RUN_DIR_PREFIX = "bsextract"
#: open-file limit of the Magic process (part of the fixed environment)
MAGIC_NOFILE = 1024


def _extract(gds, top: str, workdir, script: str, suffix: str, timeout: float) -> Path:
    """Run one Magic extraction script so that its output is the same on every run.

    Magic orders parasitic elements, and rounds coupling sums, by heap addresses, so a netlist
    differs run to run in the last printed digit of a few capacitors (and every number simulated
    from it with it).  Magic therefore runs with address randomization off (`setarch -R`) in a fixed
    environment: a /tmp folder whose name has a fixed length, holding copies of the GDS and the
    script, PATH/HOME/PDK_ROOT only, and a fixed open-file limit.  The netlist is checked, then
    moved to workdir/<top>.<suffix> atomically (a failed job leaves nothing there)."""
    gds = tools.gds_path(gds)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    kind = suffix.split(".")[0]
    log = workdir / f"{top}.{kind}.log"
    cmd = [tools.require_tool("setarch"), platform.machine(), "-R",
           *tools.magic_cmd(Path("extract.tcl"))]
    run = Path(tempfile.mkdtemp(prefix=RUN_DIR_PREFIX, dir="/tmp"))
    try:
        shutil.copyfile(gds, run / "layout.gds")
        shutil.copyfile(tools.flow_script(script), run / "extract.tcl")
        out = run / "netlist.spice"
        env = {"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(run), "PDK_ROOT": str(tools.pdk_root()),
               "GDS": str(run / "layout.gds"), "CELL": top, "OUT": str(out)}
        text = tools.run_job(cmd, run, log, env=env, timeout=timeout, inherit_env=False,
                             nofile=MAGIC_NOFILE)
        tools.check_magic_log(text, top)
        if "SIGNOFF_DONE" not in text or not out.is_file():
            raise SignoffError(f"Magic extraction of {top} wrote no netlist; log {log}:\n{tools.log_tail(text)}")
        check_netlist(out.read_text(), top)
        return tools.publish(out, workdir / f"{top}.{suffix}")
    finally:
        shutil.rmtree(run, ignore_errors=True)


def extract_lvs(gds: Path, top: str, workdir: Path, timeout: float = 300) -> Path:
    """Magic LVS extraction (port makeall, ext2spice lvs) -> workdir/<top>.lvs.spice."""
    return _extract(gds, top, workdir, "magic_ext_lvs.tcl", "lvs.spice", timeout)


def extract_rc(gds: Path, top: str, workdir: Path, timeout: float = 300) -> Path:
    """Magic R+C extraction (extresist, cthresh 0) -> workdir/<top>.pex_rc.spice (w/l in um, C in fF)."""
    return _extract(gds, top, workdir, "magic_ext_rc.tcl", "pex_rc.spice", timeout)
