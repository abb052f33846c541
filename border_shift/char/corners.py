"""Characterization corners: model corner, temperature and both rails, named in the kit's manner.

A corner's name carries every rail: `tt_025C_1v80_lv1v25` is process tt, 25 C, VDDH 1.80 V and
VDDL 1.25 V (the kit writes `tt_025C_3v30_lv1v80` for its hvl level shifters).  Liberty files are
`lib/<config>/bs_<config with _>__<corner>.lib`.

The models are the kit's combined ngspice library.  Its `.lib <corner>` section is expanded here
into the same `.param` and `.include` lines with absolute paths into $PDK_ROOT (`model_lines`):
ngspice reads the section's files once instead of scanning the whole 11-section library, which
takes the model load from about 5 s to about 0.3 s with identical results (tests/test_char.py
compares one delay both ways).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Dict, List

from .. import rules

COMBINED_LIB = ("libs.tech", "combined", "sky130.lib.spice")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(ValueError):
    """Unknown corner key or a model section missing from the kit library."""


@dataclass(frozen=True)
class Corner:
    """One characterization corner: model corner, temperature (C), VDDH and VDDL (V)."""
    process: str
    temp_c: float
    vddh: float
    vddl: float

    @property
    def name(self) -> str:
        return f"{self.process}_{_temp(self.temp_c)}_{_volt(self.vddh)}_lv{_volt(self.vddl)}"


def _temp(t: float) -> str:
    return f"{'n' if t < 0 else ''}{abs(int(round(t))):03d}C"


def _volt(v: float) -> str:
    whole, frac = f"{v:.2f}".split(".")
    return f"{whole}v{frac}"


#: VDDL of the low-VDDL corner per configuration (V): about 8 % under nominal, above the measured
#: minimum VDDL of the core shifters (1.10-1.15 V, docs/level-shifting.md)
VDDL_LOW = {"core-boundary": 1.15, "io-boundary": 1.65}

#: corner keys: CI runs tt and ss; `make corners` the rest
CI_CORNERS = ("tt", "ss")
EXTRA_CORNERS = ("ff", "tt_n40C", "tt_100C", "tt_lvlow")


def corner(config: str, key: str) -> Corner:
    """The Corner of `key` (tt, ss, ff, tt_n40C, tt_100C, tt_lvlow) for a configuration."""
    rs = rules.config(config)
    table: Dict[str, Corner] = {
        "tt": Corner("tt", 25, rs.vddh, rs.vddl),
        "ss": Corner("ss", 25, rs.vddh, rs.vddl),
        "ff": Corner("ff", 25, rs.vddh, rs.vddl),
        "tt_n40C": Corner("tt", -40, rs.vddh, rs.vddl),
        "tt_100C": Corner("tt", 100, rs.vddh, rs.vddl),
        "tt_lvlow": Corner("tt", 25, rs.vddh, VDDL_LOW[rs.name]),
    }
    try:
        return table[key]
    except KeyError:
        raise CornerError(f"unknown corner {key!r}; choose from {', '.join(table)}") from None


def corner_keys(text: str) -> List[str]:
    """`tt,ss` -> ['tt', 'ss'] (checked against the known keys, duplicates removed)."""
    keys = [k.strip() for k in text.split(",") if k.strip()]
    if not keys:
        raise CornerError("no corner given (e.g. --corners tt,ss)")
    for k in keys:
        corner(rules.core.name, k)
    return list(dict.fromkeys(keys))


def lib_name(config: str, c: Corner) -> str:
    """Liberty library name, e.g. bs_core_boundary__tt_025C_1v80_lv1v25."""
    return f"bs_{config.replace('-', '_')}__{c.name}"


def lib_path(root: Path, config: str, c: Corner) -> Path:
    return Path(root) / config / f"{lib_name(config, c)}.lib"


def model_lines(lib_text: str, lib_dir: Path, process: str) -> List[str]:
    """The `.lib <process>` section of the kit's combined library as deck lines (`.param` lines kept,
    `.include` paths made absolute against `lib_dir`)."""
    if process not in PROCESSES:
        raise CornerError(f"unknown model corner {process!r}; choose from {', '.join(PROCESSES)}")
    out, inside = [], False
    for raw in lib_text.splitlines():
        words = raw.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".lib" and len(words) == 2 and words[1] == process:
            inside = True
            continue
        if not inside:
            continue
        if key == ".endl":
            return out
        if key == ".include":
            path = words[1].strip("\"'")
            out.append(f".include {Path(lib_dir) / path}")
        elif key.startswith(".") or key.startswith("+"):
            out.append(raw.strip())
    raise CornerError(f"section .lib {process} not found (or not closed) in the model library")
