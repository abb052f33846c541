"""The ORFS platform of a configuration (platform/<config>/), the designs, the tap plan.

The platform itself is Make/Tcl in platform/; this module only computes what depends on the
library (tap spacing from the widest cell), finds the Liberty files and builds the make
variables of one run.
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .. import rules

REPO = Path(__file__).resolve().parents[2]
PLATFORM_ROOT = REPO / "platform"
GRID_TCL = PLATFORM_ROOT / "common" / "grid.tcl"
DESIGNS_ROOT = REPO / "designs"
LEF_ROOT = REPO / "lef"
LIB_ROOT = REPO / "lib"
TAP_CELL = "bs_tap_1"
#: Liberty corners the block is signed off at (file name must contain the key).
CORNERS = ("tt", "ss")
#: Environment variable naming another Liberty root (with <config>/ folders) instead of lib/.
LIB_ROOT_ENV = "BS_LIB_ROOT"

_SET = re.compile(r"^\s*set\s+(bs_\w+)\s+([0-9.]+)\s*$", re.M)
_MACRO = re.compile(r"^MACRO\s+(\S+)(.*?)^END\s+\1", re.M | re.S)
_SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.M)
_PIN = re.compile(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1", re.M | re.S)
_DIRECTION = re.compile(r"DIRECTION\s+(\w+)")


class BlockError(RuntimeError):
    """A block run cannot start or its output cannot be trusted; the message says why."""


def grid_values(text: str) -> dict[str, float]:
    """`set bs_<name> <number>` lines of platform/common/grid.tcl -> {name: um}."""
    return {k: float(v) for k, v in _SET.findall(text)}


def grid() -> dict[str, float]:
    """Strap/tap grid shared by pdn.tcl and tapcell.tcl (um)."""
    values = grid_values(GRID_TCL.read_text())
    for key in ("bs_vddl_offset", "bs_vddl_pitch", "bs_vddl_pin_x"):
        if key not in values:
            raise BlockError(f"{GRID_TCL}: no 'set {key} <um>'")
    return values


@dataclass(frozen=True)
class Macro:
    """What the flow needs of a LEF macro: size (um) and pins {name: direction}."""
    name: str
    width: float
    height: float
    pins: dict


def parse_lef_macros(text: str) -> dict[str, Macro]:
    """MACROs of a LEF text: {name: Macro}."""
    out = {}
    for m in _MACRO.finditer(text):
        name, body = m.group(1), m.group(2)
        size = _SIZE.search(body)
        if not size:
            raise BlockError(f"LEF macro {name} has no SIZE")
        pins = {}
        for p in _PIN.finditer(body):
            d = _DIRECTION.search(p.group(2))
            pins[p.group(1)] = d.group(1) if d else "INPUT"
        out[name] = Macro(name, float(size.group(1)), float(size.group(2)), pins)
    return out


def library_macros(config: str) -> dict[str, Macro]:
    """Every committed cell LEF of `config` (lef/<config>/*.lef)."""
    folder = LEF_ROOT / config
    files = sorted(folder.glob("*.lef"))
    if not files:
        raise BlockError(f"no LEF in {folder}")
    macros = {}
    for f in files:
        macros.update(parse_lef_macros(f.read_text()))
    return macros


def level_converters(macros: dict[str, Macro]) -> set[str]:
    """Cells with a VDDL pin: the only cells whose inputs may be driven at VDDL swing."""
    return {n for n, m in macros.items() if "VDDL" in m.pins}


@dataclass(frozen=True)
class TapPlan:
    """Taps beside every `every`-th VDDL strap slot, alternate rows shifted by `shift` straps.

    `gap` (um) is the free length between two taps of a row; `worst` (um) the largest distance
    from a point of a row to the nearest tap of that row or of a row sharing its wells.
    """
    every: int
    shift: int
    gap: float
    worst: float


def tap_plan(widest: float, strap_pitch: float, tap_width: float, row_height: float,
             latchup: float) -> TapPlan:
    """Smallest tap spacing (a whole number of strap pitches) that fits the widest cell.

    Rows sharing a well (the neighbours above and below) carry their taps shifted, so within
    the shared well taps alternate: the worst point is half the largest alternating gap away
    horizontally, at most one row away vertically. That must stay within the latch-up
    distance (LU.2/LU.3). The first and last rows have no neighbour beyond the core edge, so
    tapcell.tcl gives them both phases. Magic's full DRC checks the placed result again (it
    found LU.2/LU.3 errors in the edge rows of io-boundary before they had both phases).
    """
    if widest <= 0 or strap_pitch <= 0:
        raise ValueError("widest cell and strap pitch must be > 0 um")
    every = max(1, math.ceil((widest + tap_width) / strap_pitch - 1e-9))
    shift = every // 2
    pitch = every * strap_pitch
    alternating = max(shift, every - shift) * strap_pitch if shift else pitch
    worst = math.hypot(alternating / 2, row_height)
    if worst > latchup:
        raise ValueError(f"a {widest:.2f} um cell needs taps {pitch:.2f} um apart; a point would be "
                         f"{worst:.2f} um from a tap, more than the latch-up limit {latchup} um")
    return TapPlan(every, shift, round(pitch - tap_width, 3), round(worst, 3))


def library_tap_plan(config: str, macros: dict[str, Macro] | None = None) -> TapPlan:
    """Tap plan of `config` from its widest cell and the rule values."""
    macros = macros or library_macros(config)
    ruleset = rules.config(config)
    if TAP_CELL not in macros:
        raise BlockError(f"{TAP_CELL} has no LEF in lef/{config}")
    widest = max(m.width for n, m in macros.items() if n != TAP_CELL)
    return tap_plan(widest, grid()["bs_vddl_pitch"], macros[TAP_CELL].width,
                    rules.TEMPLATE.height, min(ruleset["LU.2"], ruleset["LU.3"]))


def liberty(config: str, corner_key: str) -> Path:
    """The Liberty file of a corner (tt, ss) written by `border-shift char` for `config`
    (lib/<config>/, or $BS_LIB_ROOT/<config>/)."""
    from ..char.corners import corner, lib_path
    path = lib_path(Path(os.environ.get(LIB_ROOT_ENV) or LIB_ROOT), config, corner(config, corner_key))
    if not path.is_file():
        raise BlockError(f"no {corner_key} Liberty {path} (run `border-shift char --config {config}` first)")
    return path


_LIB_CELL = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', re.M)


def liberty_cells(text: str) -> set[str]:
    """Names of the cell groups of a Liberty text."""
    return set(_LIB_CELL.findall(text))


def check_liberty_covers(path: Path, macros: dict[str, Macro]) -> None:
    """Every library cell with a LEF must have a Liberty cell (Yosys and STA need it)."""
    missing = sorted(set(macros) - liberty_cells(path.read_text()))
    if missing:
        raise BlockError(f"{path.name} has no cell {', '.join(missing)} (characterize them first)")


def design_config(design: str) -> Path:
    """designs/<design>/config.mk, or a clear error naming the known designs."""
    path = DESIGNS_ROOT / design / "config.mk"
    if not path.is_file():
        known = sorted(p.parent.name for p in DESIGNS_ROOT.glob("*/config.mk"))
        raise BlockError(f"unknown design '{design}'; known: {', '.join(known) or 'none'}")
    return path


def place_density(util: float) -> float:
    """Global-placement target density for a core utilisation (fractions): util + 0.08."""
    return round(min(0.95, util + 0.08), 3)


#: the flow's one random seed (ORFS passes it to the detailed router as -or_seed)
OR_SEED = 1


def make_variables(design: str, config: str, util: float, variant: str, num_cores: int,
                   plan: TapPlan) -> dict[str, str]:
    """The make variables of one ORFS run (passed on the command line, so sub-makes see them)."""
    if not 0.05 <= util <= 0.95:
        raise BlockError(f"utilisation {util} is outside 0.05 .. 0.95")
    if config not in rules.CONFIGS:
        raise BlockError(f"unknown configuration '{config}'; known: {', '.join(sorted(rules.CONFIGS))}")
    ruleset = rules.config(config)
    return {
        "DESIGN_CONFIG": str(design_config(design)),
        "BS_CONFIG": config,
        "BS_VDDH": f"{ruleset.vddh:g}",
        "BS_VDDL": f"{ruleset.vddl:g}",
        "BS_LIB_TT": str(liberty(config, "tt")),
        "BS_LIB_SS": str(liberty(config, "ss")),
        "BS_TAP_EVERY": str(plan.every),
        "BS_TAP_SHIFT": str(plan.shift),
        "CORE_UTILIZATION": f"{util * 100:g}",
        "PLACE_DENSITY": f"{place_density(util):g}",
        "FLOW_VARIANT": variant,
        "NUM_CORES": str(num_cores),
        "OR_SEED": str(OR_SEED),
    }
