"""Locating PDK_ROOT and the EDA tools, running one tool job with a log.

Every failure is raised as ``SignoffError`` with a message a person can act on
(the log path and its last lines for a failed tool run).
"""
from __future__ import annotations

import os
import resource
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

PDK = "sky130A"
#: Repository folder that holds our Magic/KLayout scripts.
FLOW_DIR = Path(__file__).resolve().parents[2] / "flow"
#: Default wall-time limit for one tool job (s).
DEFAULT_TIMEOUT = 300.0
LOG_TAIL_LINES = 30


class SignoffError(RuntimeError):
    """A sign-off job could not run or its output could not be trusted."""


def pdk_root() -> Path:
    """Return $PDK_ROOT (must hold sky130A), else raise SignoffError."""
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise SignoffError("PDK_ROOT is not set; export PDK_ROOT=/path/holding/sky130A")
    root = Path(value)
    if not (root / PDK).is_dir():
        raise SignoffError(f"PDK_ROOT={value} does not contain {PDK}/ (missing or wrong path)")
    return root


def pdk_file(*parts: str) -> Path:
    """Path of a file below $PDK_ROOT/sky130A that must exist."""
    path = pdk_root().joinpath(PDK, *parts)
    if not path.exists():
        raise SignoffError(f"PDK file missing: {path}")
    return path


def require_tool(name: str) -> str:
    """Return the absolute path of executable `name` on PATH, else raise SignoffError."""
    found = shutil.which(name)
    if not found:
        raise SignoffError(f"required tool '{name}' not found on PATH")
    return found


def flow_script(name: str) -> Path:
    """Path of one of our scripts in flow/."""
    path = FLOW_DIR / name
    if not path.is_file():
        raise SignoffError(f"flow script missing: {path}")
    return path


def magic_cmd(script: Path) -> list[str]:
    """Batch Magic command line running `script` with the sky130A rc file."""
    rc = pdk_file("libs.tech", "magic", "sky130A.magicrc")
    return [require_tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]


def log_tail(text: str, lines: int = LOG_TAIL_LINES) -> str:
    """Last `lines` lines of a log text."""
    return "\n".join(text.splitlines()[-lines:])


def allowed_cores() -> int:
    """Cores this process may run on (a `taskset` is respected, unlike os.cpu_count())."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


#: below a run folder: where the tools keep their own settings, histories and caches
TOOL_HOME = ".tool-home"


def tool_env(run_folder) -> dict[str, str]:
    """This process's environment with every tool's own settings, histories and caches pointed below
    `run_folder`/.tool-home, never into $HOME: KLayout (KLAYOUT_HOME) and the XDG folders (Yosys keeps
    its history in XDG_STATE_HOME)."""
    home = Path(run_folder).resolve() / TOOL_HOME
    env = dict(os.environ)
    env["KLAYOUT_HOME"] = str(home / "klayout")
    for kind in ("CONFIG", "CACHE", "STATE", "DATA"):
        env[f"XDG_{kind}_HOME"] = str(home / kind.lower())
    return env


def run_job(cmd, cwd, log_path, env=None, timeout: float = DEFAULT_TIMEOUT,
            inherit_env: bool = True, nofile: int | None = None) -> str:
    """Run one tool job; write stdout+stderr to `log_path`; return the log text.

    `env` entries are added to the current environment with the tools' own files kept in `cwd`
    (`tool_env`), or, with inherit_env=False, are the whole environment; `nofile` sets the job's
    open-file limit. A non-zero exit, a timeout or a missing executable raises SignoffError with the
    log tail.
    """
    cwd = Path(cwd)
    log_path = Path(log_path)
    log_path.parent.mkdir(parents=True, exist_ok=True)
    full_env = tool_env(cwd) if inherit_env else {}
    if env:
        full_env.update({k: str(v) for k, v in env.items()})
    cmd = [str(c) for c in cmd]
    start = time.monotonic()
    try:
        proc = subprocess.run(cmd, cwd=cwd, env=full_env, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              timeout=timeout, preexec_fn=_nofile_limit(nofile))
    except FileNotFoundError as exc:
        raise SignoffError(f"cannot run {cmd[0]}: {exc}") from exc
    except subprocess.TimeoutExpired as exc:
        text = (exc.stdout or b"").decode(errors="replace")
        log_path.write_text(f"$ {' '.join(cmd)}\n{text}\n[timeout after {timeout} s]\n")
        raise SignoffError(f"{Path(cmd[0]).name} timed out after {timeout} s; log {log_path}:\n"
                           f"{log_tail(text)}") from exc
    text = proc.stdout.decode(errors="replace")
    elapsed = time.monotonic() - start
    log_path.write_text(f"$ {' '.join(cmd)}\n# cwd {cwd}\n{text}\n"
                        f"[exit {proc.returncode}, {elapsed:.2f} s]\n")
    if proc.returncode != 0:
        raise SignoffError(f"{Path(cmd[0]).name} failed (exit {proc.returncode}); log {log_path}:\n"
                           f"{log_tail(text)}")
    return text


def _nofile_limit(nofile: int | None):
    """A preexec function setting the open-file limit, or None to keep the caller's."""
    if nofile is None:
        return None

    def limit():
        resource.setrlimit(resource.RLIMIT_NOFILE, (nofile, nofile))
    return limit


def job_dir(workdir, prefix: str) -> Path:
    """Create a fresh, unique work folder for one job below `workdir`."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=prefix + ".", dir=workdir))


def publish(src: Path, dst: Path) -> Path:
    """Move a finished output to its final name atomically (same filesystem)."""
    fd, tmp = tempfile.mkstemp(prefix=f".{dst.name}.", suffix=".tmp", dir=dst.parent)
    os.close(fd)
    try:
        shutil.copyfile(src, tmp)
        os.replace(tmp, dst)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    return dst


def check_magic_log(text: str, top: str) -> None:
    """Raise SignoffError if a Magic log shows a missing top cell or unknown GDS layers."""
    if f"SIGNOFF_NOCELL {top}" in text:
        raise SignoffError(f"top cell '{top}' not found in the GDS")
    bad = [ln for ln in text.splitlines() if "Unknown layer/datatype" in ln]
    if bad:
        raise SignoffError(f"Magic did not know {len(bad)} GDS shape layer(s), e.g.: {bad[0].strip()}")


def gds_path(gds) -> Path:
    """Absolute path of an existing GDS file, else SignoffError."""
    path = Path(gds).resolve()
    if not path.is_file():
        raise SignoffError(f"GDS file not found: {path}")
    return path
