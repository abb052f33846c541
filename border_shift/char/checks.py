"""Checks on Liberty files (pure; the simulations they compare against are run elsewhere).

  * `compare_libraries`: committed vs regenerated, value by value at the printed precision;
  * `interpolate` / `resim_point` / `resim_failures`: a table read the way STA reads it (bilinear in
    the index values) against a fresh simulation between table points;
  * `energy_failures`: the switching energy that the load adds to every output arc against C V^2;
  * `damage_delay`, `scale_internal_power`: damaged copies the checks must catch.
"""
from __future__ import annotations

import bisect
import re
from typing import Dict, List, Optional, Sequence, Tuple

from .liberty import Group, parse_liberty, table_values

#: re-simulated delays must land within this fraction of the interpolated table value
RESIM_TOLERANCE = 0.10
#: the re-simulated point lies this fraction of the way from table point (i, j) to (i + 1, j + 1)
RESIM_FRACTION = 0.25
#: table point (slew index, load index) next to which the re-simulated point lies
RESIM_INDEX = (3, 3)
#: energy that the load adds to a full output cycle, from the smallest to the largest table load
#: (delta of internal rise + fall, plus delta C V^2), must lie within these multiples of delta C V^2:
#: the load's own energy is 1; a larger load slows the output, which lowers the short-circuit share
#: (down to 0.65 at 6 ns io input slews) or raises it a little. The load-independent part (short
#: circuit, a pseudo-NMOS stage's contention during a slow clock edge) is not the load's energy.
ENERGY_FACTOR = (0.5, 1.5)
#: and the whole cycle energy at the largest load (internal rise + fall + C V^2) within these multiples
#: of C V^2: at least the load's own energy (0.9: room for the measurement), at most 3 (a unit error
#: is 1000x; the largest seen is 2.3 x, io flip-flops and inverters at 6 ns input slews)
CYCLE_ENERGY_FACTOR = (0.9, 3.0)


# ---- structure ----------------------------------------------------------------------------------------
def cells(lib: Group) -> Dict[str, Group]:
    return {g.args[0]: g for g in lib.all("cell")}


def pins(cell: Group) -> Dict[str, Group]:
    return {g.args[0]: g for g in cell.all("pin")}


def pg_pins(cell: Group) -> Dict[str, Group]:
    return {g.args[0]: g for g in cell.all("pg_pin")}


def flatten(g: Group, path: str = "") -> List[Tuple[str, str]]:
    """(path, value) for every attribute of a group tree, in file order; repeated groups are numbered."""
    here = f"{path}/{g.kind}({','.join(g.args)})"
    out = [(f"{here}.{k}", v if isinstance(v, str) else "(" + ", ".join(v) + ")") for k, v in g.attrs]
    seen: Dict[str, int] = {}
    for sub in g.groups:
        key = f"{sub.kind}({','.join(sub.args)})"
        n = seen.get(key, 0)
        seen[key] = n + 1
        out += flatten(sub, f"{here}#{n}" if n else here)
    return out


def compare_libraries(committed: str, regenerated: str, limit: int = 20) -> List[str]:
    """Differences between two Liberty texts, attribute by attribute in file order (numbers compared as
    printed, comments ignored); empty when equal."""
    a, b = flatten(parse_liberty(committed)), flatten(parse_liberty(regenerated))
    diffs = []
    for (pa, va), (pb, vb) in zip(a, b):
        if pa != pb:
            diffs.append(f"structure differs: committed {pa}, regenerated {pb}")
            return diffs
        if va != vb:
            xa, xb = va.replace('"', "").split(","), vb.replace('"', "").split(",")
            k = next((n for n, (u, w) in enumerate(zip(xa, xb)) if u != w), min(len(xa), len(xb)))
            diffs.append(f"{pa} value {k}: committed {_short(xa[k] if k < len(xa) else '-')}, "
                         f"regenerated {_short(xb[k] if k < len(xb) else '-')}")
            if len(diffs) >= limit:
                return diffs
    if len(a) != len(b):
        diffs.append(f"committed has {len(a)} attributes, regenerated {len(b)}")
    return diffs


def _short(v: str) -> str:
    return v if len(v) < 80 else v[:77] + "..."


# ---- tables -----------------------------------------------------------------------------------------------
def interpolate(i1: Sequence[float], i2: Sequence[float], rows: Sequence[Sequence[float]], x: float,
                y: float) -> float:
    """Bilinear interpolation (linear in the index values, as STA does) inside the table."""
    if not (i1[0] <= x <= i1[-1] and i2[0] <= y <= i2[-1]):
        raise ValueError(f"({x}, {y}) outside the table")
    i = min(max(bisect.bisect_right(i1, x) - 1, 0), len(i1) - 2)
    j = min(max(bisect.bisect_right(i2, y) - 1, 0), len(i2) - 2)
    tx = (x - i1[i]) / (i1[i + 1] - i1[i])
    ty = (y - i2[j]) / (i2[j + 1] - i2[j])
    return ((1 - tx) * (1 - ty) * rows[i][j] + tx * (1 - ty) * rows[i + 1][j]
            + (1 - tx) * ty * rows[i][j + 1] + tx * ty * rows[i + 1][j + 1])


def resim_point(i1: Sequence[float], i2: Sequence[float]) -> Tuple[float, float]:
    """(slew ns, load pF) between table points: RESIM_FRACTION of the way from RESIM_INDEX to the next."""
    i, j = RESIM_INDEX
    return (i1[i] + RESIM_FRACTION * (i1[i + 1] - i1[i]), i2[j] + RESIM_FRACTION * (i2[j + 1] - i2[j]))


def arc_tables(timing: Group) -> Dict[str, Tuple[List[float], List[float], List[List[float]]]]:
    return {kind: table_values(timing.find(kind)) for kind in ("cell_rise", "cell_fall") if timing.find(kind)}


def resim_failures(expected: Dict[str, float], simulated: Dict[str, Optional[float]],
                   tolerance: float = RESIM_TOLERANCE) -> List[str]:
    """Failures where a re-simulated delay (ns) is missing or off by more than `tolerance`."""
    out = []
    for kind, want in expected.items():
        got = simulated.get(kind)
        if got is None:
            out.append(f"{kind}: not re-simulated")
        elif abs(got - want) > tolerance * abs(want):
            out.append(f"{kind}: table {want:.5g} ns, re-simulated {got:.5g} ns ({100 * (got / want - 1):+.1f} %)")
    return out


# ---- energy ------------------------------------------------------------------------------------------------
def energy_failures(lib: Group, vddh: float, factor: Tuple[float, float] = ENERGY_FACTOR,
                    cycle_factor: Tuple[float, float] = CYCLE_ENERGY_FACTOR) -> List[str]:
    """Every output arc with VPWR internal power, at every slew, E = rise_power + fall_power (pJ),
    C in pF: the cycle energy added by going from the smallest load C0 to the largest C1,
    (E(C1) - E(C0) + (C1 - C0) V^2) / ((C1 - C0) V^2), must lie within `factor`, and the whole
    cycle energy at C1, (E(C1) + C1 V^2) / (C1 V^2), within `cycle_factor`."""
    out = []
    for cname, cell in cells(lib).items():
        for pname, pin in pins(cell).items():
            for ip in pin.all("internal_power"):
                if ip.attr("related_pg_pin", "").strip('"') != "VPWR" or not ip.attr("related_pin"):
                    continue
                rise, fall = ip.find("rise_power"), ip.find("fall_power")
                if not rise or not fall:
                    continue
                i1, i2, r = table_values(rise)
                _, _, f = table_values(fall)
                dcv2, cv2 = (i2[-1] - i2[0]) * vddh ** 2, i2[-1] * vddh ** 2
                arc = f"{cname}/{pname} from {ip.attr('related_pin')}"
                for k in range(len(i1)):
                    added = (r[k][-1] + f[k][-1] - r[k][0] - f[k][0] + dcv2) / dcv2
                    if not factor[0] <= added <= factor[1]:
                        out.append(f"{arc} slew {i1[k]} ns: the load's cycle energy {added:.3g} x C V^2 from "
                                   f"{i2[0]} to {i2[-1]} pF (allowed {factor[0]}-{factor[1]})")
                    whole = (r[k][-1] + f[k][-1] + cv2) / cv2
                    if not cycle_factor[0] <= whole <= cycle_factor[1]:
                        out.append(f"{arc} slew {i1[k]} ns: cycle energy {whole:.3g} x C V^2 at {i2[-1]} pF "
                                   f"(allowed {cycle_factor[0]}-{cycle_factor[1]})")
    return out


# ---- damaged copies --------------------------------------------------------------------------------------------
def find_timing(cell: Group, output: str, related: str, when: Optional[str]) -> Optional[Group]:
    """The timing group of `output` with this related pin and `when` (None: unconditional)."""
    pin = pins(cell).get(output)
    for t in (pin.all("timing") if pin else []):
        w = t.attr("when")
        if t.attr("related_pin", "").strip('"') == related and (w.strip('"') if w else None) == when:
            return t
    return None


def damage_delay(text: str, cell: str, output: str, related: str, when: Optional[str], kind: str = "cell_rise",
                 index: Tuple[int, int] = RESIM_INDEX, factor: float = 0.5) -> str:
    """A copy of a Liberty text with one value of one delay table scaled (halved): table `kind` of the
    timing group of cell/output with this related pin and `when`, at [slew index][load index]."""
    start = text.index(f'cell ("{cell}")')
    pos = text.index(f'pin ("{output}")', start)
    while True:
        pos = text.index(f'related_pin : "{related}";', pos) + 1
        head = text[pos:text.index("(", text.index("cell_", pos))]
        found = re.search(r'when : "([^"]*)";', head)
        if (found.group(1) if found else None) == when:
            break
    t = text.index(f"{kind} (", pos)
    v = text.index("values (", t)
    end = text.index(");", v)
    rows = re.findall(r'"([^"]*)"', text[v:end])
    i, j = index
    nums = rows[i].split(", ")
    nums[j] = f"{float(nums[j]) * factor:.5g}"
    seg = text[v:end].replace(f'"{rows[i]}"', f'"{", ".join(nums)}"', 1)
    return text[:v] + seg + text[end:]


def scale_internal_power(text: str, factor: float) -> str:
    """A copy with every value of every output internal-power table multiplied by `factor` (a unit error)."""
    def scale_values(m):
        head, values = m.group(0).split("values", 1)
        values = re.sub(r'"([^"]*)"', lambda q: '"' + ", ".join(f"{float(x) * factor:.5g}"
                                                                for x in q.group(1).split(",")) + '"', values)
        return head + "values" + values
    return re.sub(r'(rise_power|fall_power) \("energy_7x7"\) \{.*?\}', scale_values, text, flags=re.S)
