"""LEF 5.8 writer for border-shift cells.

`lef_text(cell, rules)` is a standalone LEF of one cell (header, SITE, MACRO);
`library_lef(cells, rules)` declares the SITE once, before every MACRO, which
is what ORFS needs in SC_LEF (a SITE read after the macros is an error).

Conventions read from the cell (all coordinates um, 3 decimals):
- pins: every `<layer>.pin` rectangle holding a label (on `<layer>.label` or
  `<layer>.pin`) is a pin shape of the net named by the label; `.pin` rects
  touching a labelled one join its port.  A `nwell.label` with no `nwell.pin`
  under it takes the drawn nwell rect under it (VPB, as the kit hd LEF does).
- `cell.lef_class` (e.g. "CORE WELLTAP") if set, else by name
  (`tap_` -> CORE WELLTAP, `fill_`/`decap_` -> CORE SPACER), else CORE.
- USE: VPWR, VPB, VDDL -> POWER; VGND, VNB -> GROUND; else SIGNAL.
  DIRECTION: supplies INOUT; Y, X, HI, LO, Q, QN, Q_N, X_N, Z -> OUTPUT; else INPUT.
  `cell.pin_directions` / `cell.pin_uses` ({name: value}) override.
- SIZE: `cell.width` (um) if set, else the prBoundary rect, else the VGND rail.
- OBS: met1/met2 drawing not covered by pin shapes; li1 drawing not connected
  to a li1 pin shape (same-net li1 beside a pin is not an obstacle to its access).
"""
from __future__ import annotations

import difflib
from pathlib import Path

from .fileio import atomic_write_text
from .geometry import Cell, Rect, to_nm

SITE_NAME = "bs_site"
ROUTING_LAYERS = ("li1", "met1", "met2")
OUTPUT_NAMES = frozenset({"Y", "X", "HI", "LO", "Q", "QN", "Q_N", "X_N", "Z"})
POWER_NAMES = frozenset({"VPWR", "VPB", "VDDL"})
GROUND_NAMES = frozenset({"VGND", "VNB"})
RAIL_NAMES = frozenset({"VPWR", "VGND"})
PIN_NET_LAYERS = ("li1",)
"""Layers where drawing connected to a pin shape is left out of OBS: the flow does not route
li1 (MIN_ROUTING_LAYER met1), and an OBS abutting a pin would void its access points."""
_CLASS_BY_PREFIX = (("tap_", "CORE WELLTAP"), ("fill_", "CORE SPACER"), ("decap_", "CORE SPACER"))

LEF_DIR = Path(__file__).resolve().parent.parent / "lef"


def _um(nm: int) -> str:
    return f"{nm / 1000:.3f}"


# -- rectangle sets (nm) ------------------------------------------------------
def _touch(a: Rect, b: Rect) -> bool:
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def _subtract(rects: list[tuple[int, int, int, int]], holes: list[tuple[int, int, int, int]]):
    """Area of `rects` minus `holes`, as disjoint horizontal-band rects merged vertically (nm)."""
    if not rects:
        return []
    ys = sorted({v for r in rects + holes for v in (r[1], r[3])})
    bands = []  # (y0, y1, [(x0, x1)...])
    for y0, y1 in zip(ys, ys[1:]):
        cover = _intervals([(r[0], r[2]) for r in rects if r[1] <= y0 and r[3] >= y1])
        cut = _intervals([(r[0], r[2]) for r in holes if r[1] <= y0 and r[3] >= y1])
        segs = _minus(cover, cut)
        if bands and bands[-1][1] == y0 and bands[-1][2] == segs:
            bands[-1] = (bands[-1][0], y1, segs)
        else:
            bands.append((y0, y1, segs))
    columns: dict[tuple[int, int], list[list[int]]] = {}
    for b0, b1, segs in bands:  # merge vertically adjacent pieces of equal x span
        for x0, x1 in segs:
            runs = columns.setdefault((x0, x1), [])
            if runs and runs[-1][1] == b0:
                runs[-1][1] = b1
            else:
                runs.append([b0, b1])
    return [(x0, y0, x1, y1) for (x0, x1), runs in columns.items() for y0, y1 in runs]


def _intervals(spans):
    out = []
    for a, b in sorted(spans):
        if out and a <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], b))
        else:
            out.append((a, b))
    return out


def _minus(cover, cut):
    out = []
    for a, b in cover:
        pos = a
        for c, d in cut:
            if d <= pos or c >= b:
                continue
            if c > pos:
                out.append((pos, c))
            pos = max(pos, d)
        if pos < b:
            out.append((pos, b))
    return out


def _not_connected(drawn, pins):
    """Drawn rects not touching (transitively through drawn rects) any pin rect (nm)."""
    def touch(a, b):
        return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]
    net = [r for r in drawn if any(touch(r, p) for p in pins)]
    rest = [r for r in drawn if r not in net]
    grown = True
    while grown:
        grown = False
        for r in list(rest):
            if any(touch(r, n) for n in net):
                net.append(r)
                rest.remove(r)
                grown = True
    return rest


# -- pin and macro extraction -------------------------------------------------
def pin_shapes(cell: Cell) -> dict[str, list[list[Rect]]]:
    """Pin name -> ports, each a sorted list of `.pin` rects (nm), from labels in pin rects."""
    rects = cell.flat_rects()
    by_layer: dict[str, list[Rect]] = {}
    for r in rects:
        if r.layer.endswith(".pin"):
            by_layer.setdefault(r.layer[:-4], []).append(r)
    pins: dict[str, list[list[Rect]]] = {}
    claimed: dict[Rect, str] = {}
    for lab in sorted(cell.flat_labels(), key=lambda b: (b.text, b.layer, b.x, b.y)):
        base = lab.layer.rsplit(".", 1)[0]
        if not lab.layer.endswith((".label", ".pin")):
            continue
        seeds = [r for r in by_layer.get(base, []) if r.x0 <= lab.x <= r.x1 and r.y0 <= lab.y <= r.y1]
        if not seeds and base == "nwell":
            seeds = [Rect("nwell.pin", r.x0, r.y0, r.x1, r.y1) for r in rects
                     if r.layer == "nwell" and r.x0 <= lab.x <= r.x1 and r.y0 <= lab.y <= r.y1]
        if not seeds:
            raise ValueError(f"{cell.name}: label {lab.text!r} on {lab.layer} at "
                             f"({_um(lab.x)}, {_um(lab.y)}) lies on no {base}.pin shape")
        group = set(seeds)
        pool = by_layer.get(base, [])
        grown = True
        while grown:
            grown = False
            for r in pool:
                if r not in group and any(_touch(r, g) for g in group):
                    group.add(r)
                    grown = True
        for r in group:
            if claimed.setdefault(r, lab.text) != lab.text:
                raise ValueError(f"{cell.name}: pin shape {r} carries labels {claimed[r]!r} and {lab.text!r}")
        port = sorted(group)
        ports = pins.setdefault(lab.text, [])
        if port not in ports:
            ports.append(port)
    for name in pins:
        pins[name].sort()
    return pins


def lef_class(cell: Cell) -> str:
    """The MACRO CLASS of a cell (see module docstring)."""
    explicit = getattr(cell, "lef_class", None)
    if explicit:
        return explicit
    stem = cell.name.split("_", 1)[1] if cell.name.startswith("bs_") else cell.name
    for prefix, cls in _CLASS_BY_PREFIX:
        if stem.startswith(prefix):
            return cls
    return "CORE"


def pin_use(cell: Cell, name: str) -> str:
    override = (getattr(cell, "pin_uses", None) or {}).get(name)
    if override:
        return override
    if name in POWER_NAMES:
        return "POWER"
    if name in GROUND_NAMES:
        return "GROUND"
    return "SIGNAL"


def pin_direction(cell: Cell, name: str) -> str:
    override = (getattr(cell, "pin_directions", None) or {}).get(name)
    if override:
        return override
    if pin_use(cell, name) != "SIGNAL":
        return "INOUT"
    return "OUTPUT" if name in OUTPUT_NAMES else "INPUT"


def cell_size(cell: Cell, rules) -> tuple[int, int]:
    """(width, height) in nm: `cell.width`, else prBoundary, else the VGND met1 rail extent."""
    height = to_nm(rules.template.height)
    width = getattr(cell, "width", None)
    if width:
        return to_nm(width), height
    boundary = [r for r in cell.flat_rects() if r.layer == "prBoundary"]
    if boundary:
        x0, y0, x1, y1 = cell.bbox("prBoundary")
        if (x0, y0, y1) != (0, 0, height):
            raise ValueError(f"{cell.name}: prBoundary {(x0, y0, x1, y1)} nm is not 0,0..W,{height}")
        return x1, height
    rail = [r for port in pin_shapes(cell).get("VGND", []) for r in port if r.layer == "met1.pin"]
    if rail:
        return max(r.x1 for r in rail) - min(r.x0 for r in rail), height
    raise ValueError(f"{cell.name}: no width (no cell.width, prBoundary or VGND rail)")


def macro_text(cell: Cell, rules) -> str:
    """The MACRO ... END block of one cell."""
    width, height = cell_size(cell, rules)
    site = to_nm(rules.template.site)
    if width % site:
        raise ValueError(f"{cell.name}: width {_um(width)} um is not a multiple of the {_um(site)} um site")
    pins = pin_shapes(cell)
    out = [f"MACRO {cell.name}",
           f"  CLASS {lef_class(cell)} ;",
           f"  FOREIGN {cell.name} ;",
           "  ORIGIN 0.000 0.000 ;",
           f"  SIZE {_um(width)} BY {_um(height)} ;",
           "  SYMMETRY X Y ;",
           f"  SITE {SITE_NAME} ;"]
    for name in sorted(pins):
        out += [f"  PIN {name}",
                f"    DIRECTION {pin_direction(cell, name)} ;",
                f"    USE {pin_use(cell, name)} ;"]
        if name in RAIL_NAMES and all(r.layer == "met1.pin" for port in pins[name] for r in port):
            out.append("    SHAPE ABUTMENT ;")
        for port in pins[name]:
            out.append("    PORT")
            for lay in sorted({r.layer for r in port}):
                out.append(f"      LAYER {lay[:-4]} ;")
                out += [f"        RECT {_um(r.x0)} {_um(r.y0)} {_um(r.x1)} {_um(r.y1)} ;"
                        for r in port if r.layer == lay]
            out.append("    END")
        out.append(f"  END {name}")
    flat = cell.flat_rects()
    obs = []
    for lay in ROUTING_LAYERS:
        holes = [(r.x0, r.y0, r.x1, r.y1) for ports in pins.values() for port in ports
                 for r in port if r.layer == lay + ".pin"]
        drawn = [(r.x0, r.y0, r.x1, r.y1) for r in flat if r.layer == lay]
        if lay in PIN_NET_LAYERS:
            drawn = _not_connected(drawn, holes)
        left = sorted(_subtract(drawn, holes), key=lambda r: (r[1], r[0], r[3], r[2]))
        if left:
            obs.append(f"      LAYER {lay} ;")
            obs += [f"        RECT {_um(a)} {_um(b)} {_um(c)} {_um(d)} ;" for a, b, c, d in left]
    if obs:
        out += ["  OBS", *obs, "  END"]
    out.append(f"END {cell.name}")
    return "\n".join(out) + "\n"


def _header(rules) -> str:
    t = rules.template
    return ("VERSION 5.8 ;\n"
            'BUSBITCHARS "[]" ;\n'
            'DIVIDERCHAR "/" ;\n\n'
            f"SITE {SITE_NAME}\n"
            "  CLASS CORE ;\n"
            "  SYMMETRY Y ;\n"
            f"  SIZE {t.site:.3f} BY {t.height:.3f} ;\n"
            f"END {SITE_NAME}\n\n")


def lef_text(cell: Cell, rules) -> str:
    """A standalone LEF 5.8 file for one cell: header, SITE bs_site, the MACRO."""
    return _header(rules) + macro_text(cell, rules) + "\nEND LIBRARY\n"


def library_lef(cells, rules) -> str:
    """The library LEF (ORFS SC_LEF): SITE first, then every MACRO in name order."""
    body = "\n".join(macro_text(c, rules) for c in sorted(cells, key=lambda c: c.name))
    return _header(rules) + body + "\nEND LIBRARY\n"


# -- committed LEF ------------------------------------------------------------
def committed_path(cell_name: str, config: str, root: Path = LEF_DIR) -> Path:
    return Path(root) / config / f"{cell_name}.lef"


def diff_text(committed: str | None, regenerated: str, label: str) -> str | None:
    """Unified diff committed -> regenerated, or None when equal (pure)."""
    if committed == regenerated:
        return None
    if committed is None:
        return f"{label}: committed LEF is missing; regenerate with `python -m border_shift.lef --config ...`\n"
    return "".join(difflib.unified_diff(committed.splitlines(True), regenerated.splitlines(True),
                                        f"committed/{label}", f"regenerated/{label}"))


def check_committed(cell_name: str, config: str, root: Path = LEF_DIR) -> str | None:
    """Compare lef/<config>/<cell>.lef with freshly generated text; a diff, or None when equal."""
    from . import cells as registry
    from .rules import config as ruleset_of
    rules = ruleset_of(config)
    regenerated = lef_text(registry.build(cell_name, rules), rules)
    path = committed_path(cell_name, config, root)
    committed = path.read_text() if path.exists() else None
    return diff_text(committed, regenerated, f"{config}/{cell_name}.lef")


def write_committed(config: str, names=None, root: Path = LEF_DIR) -> list[Path]:
    """Regenerate lef/<config>/<cell>.lef for the named (default: all) cells."""
    from . import cells as registry
    from .rules import config as ruleset_of
    rules = ruleset_of(config)
    written = []
    for name in sorted(names or registry.CELLS):
        path = committed_path(name, config, root)
        atomic_write_text(path, lef_text(registry.build(name, rules), rules))
        written.append(path)
    return written


def main(argv=None) -> int:
    """`python -m border_shift.lef [--config C] [cells...]`: rewrite the committed LEF files."""
    import argparse
    from .rules import CONFIGS
    p = argparse.ArgumentParser(description=main.__doc__)
    p.add_argument("cells", nargs="*")
    p.add_argument("--config", action="append", choices=sorted(CONFIGS),
                   help="configuration (repeatable; default: all)")
    args = p.parse_args(argv)
    for cfg in args.config or sorted(CONFIGS):
        for path in write_committed(cfg, args.cells or None):
            print(path)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
