"""Flip-flop constraints, pulse widths and state-dependent arcs of two Liberty files side by side.

    python benchmarks/liberty_before_after.py OLD.lib NEW.lib [--out reports/x.md]

OLD may be a git revision's file (`git show REV:lib/... > old.lib`). Per sequential cell: every setup,
hold, recovery and removal table (rise and fall) at its middle index point and its largest entry,
the minimum pulse widths (old scalar attributes or kit-style `min_pulse_width` groups, per slew), and
the clear/preset arcs' cell_fall/cell_rise at the middle (slew, load) point, unconditional and per `when`.
Times in ns.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from border_shift.char.liberty import parse_liberty, table_values


def _flops(lib):
    return {c.args[0]: c for c in lib.all("cell") if c.find("ff")}


def _entries(cell) -> dict:
    """{row label: text} of one cell's constraint, pulse-width and asynchronous-arc numbers."""
    out = {}
    for pin in cell.all("pin"):
        name = pin.args[0]
        for kind in ("high", "low"):
            v = pin.attr(f"min_pulse_width_{kind}")
            if v is not None:
                out[f"min_pulse_width {name} {kind}"] = f"{float(v):.3f} (every slew)"
        for t in pin.all("timing"):
            ttype = t.attr("timing_type", "").strip('"')
            related = t.attr("related_pin", "").strip('"')
            when = (t.attr("when") or "").strip('"')
            for g in t.groups:
                i1, i2, rows = table_values(g)
                if ttype == "min_pulse_width":
                    level = "high" if g.kind == "rise_constraint" else "low"
                    values = rows[0] if len(rows) == 1 else [r[0] for r in rows]
                    out[f"min_pulse_width {name} {level}"] = ", ".join(
                        f"{v:.3f} @{s:g}" for s, v in zip(i1, values))
                elif ttype.split("_")[0] in ("setup", "hold", "recovery", "removal"):
                    out[f"{ttype} {name} {g.kind.split('_')[0]}"] = (i1, i2, rows)
                elif ttype in ("clear", "preset") and g.kind.startswith("cell_"):
                    mid = rows[len(i1) // 2][len(i2) // 2]
                    out[f"{ttype} {related}->{name} {g.kind}{' when ' + when if when else ''}"] = f"{mid:.3f}"
    return out


def _text(entry) -> str:
    """A constraint table as its middle value (and maximum); anything else as it is."""
    if entry is None:
        return "-"
    if isinstance(entry, tuple):
        i1, i2, rows = entry
        return f"{rows[len(i1) // 2][len(i2) // 2]:.3f} (max {max(max(r) for r in rows):.3f})"
    return entry


def _change(old, new) -> str:
    """Largest change of a constraint table between two files, with its (related, constrained) slews."""
    if not (isinstance(old, tuple) and isinstance(new, tuple)) or old[:2] != new[:2]:
        return ""
    i1, i2, _ = new
    diffs = [(b - a, (i1[i], i2[j])) for i, (ra, rb) in enumerate(zip(old[2], new[2]))
             for j, (a, b) in enumerate(zip(ra, rb))]
    d, at = max(diffs, key=lambda x: abs(x[0]))
    return f"{d:+.3f} at ({at[0]:g}, {at[1]:g})"


def report(old_text: str, new_text: str, title: str) -> str:
    old, new = _flops(parse_liberty(old_text)), _flops(parse_liberty(new_text))
    lines = [f"## {title}", "",
             "Constraints: value at the middle index point (max over the table) and the largest change of any",
             "entry with its (clock, data) slews; pulse widths per slew; asynchronous arcs at the middle",
             "(slew, load) point. ns.", ""]
    for cell in sorted(set(old) | set(new)):
        a = _entries(old[cell]) if cell in old else {}
        b = _entries(new[cell]) if cell in new else {}
        lines += [f"### {cell}", "", "| entry | before | after | largest change |", "|---|---|---|---|"]
        lines += [f"| {k} | {_text(a.get(k))} | {_text(b.get(k))} | {_change(a.get(k), b.get(k))} |"
                  for k in sorted(set(a) | set(b))]
        lines.append("")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("old")
    ap.add_argument("new")
    ap.add_argument("--title", default="before / after")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    text = report(Path(a.old).read_text(), Path(a.new).read_text(), a.title)
    if a.out:
        Path(a.out).write_text(text + "\n")
    else:
        sys.stdout.write(text + "\n")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
