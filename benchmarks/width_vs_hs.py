"""Cell widths against the kit's sky130_fd_sc_hs cells of the same function, which sit on the same
0.48 um site (3.33 um rows): our committed LEF beside the LEF of ORFS's sky130hs platform, read in
place under $FLOW_HOME (never copied).

Run: .venv/bin/python benchmarks/width_vs_hs.py     (writes reports/width_vs_hs.md)
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "reports" / "width_vs_hs.md"
HS_LEF = ("platforms", "sky130hs", "lef", "sky130_fd_sc_hs_merged.lef")
HS = "sky130_fd_sc_hs__"
#: our cell -> the hs cell of the same function and drive (flip-flops without reset: the plain D flip-flop)
COUNTERPART = {
    "bs_inv_1": "inv_1", "bs_inv_4": "inv_4", "bs_buf_2": "buf_2", "bs_buf_8": "buf_8",
    "bs_conb_1": "conb_1", "bs_decap_4": "decap_4", "bs_fill_1": "fill_1", "bs_fill_2": "fill_2",
    "bs_tap_1": "tapvpwrvgnd_1", "bs_dfrtp_1": "dfrtp_1", "bs_lcff_cpn_1": "dfxtp_1",
    "bs_lcff_cpn_2": "dfxtp_2", "bs_lcff_phl_1": "dfxtp_1", "bs_lcff_slls_1": "dfxtp_1",
}
_MACRO = re.compile(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", re.M | re.S)
_SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.M)


def macro_widths(lef_text: str) -> dict[str, float]:
    """{macro name: width um} of every MACRO of a LEF text."""
    out = {}
    for m in _MACRO.finditer(lef_text):
        size = _SIZE.search(m.group(2))
        if size:
            out[m.group(1)] = float(size.group(1))
    return out


def main() -> int:
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        print("width_vs_hs: FLOW_HOME is not set (ORFS's flow folder, which holds platforms/sky130hs)", file=sys.stderr)
        return 2
    hs_path = Path(flow).joinpath(*HS_LEF)
    if not hs_path.is_file():
        print(f"width_vs_hs: {hs_path} not found", file=sys.stderr)
        return 2
    hs = macro_widths(hs_path.read_text())
    ours = {cfg: {} for cfg in ("core-boundary", "io-boundary")}
    for cfg in ours:
        for lef in sorted((ROOT / "lef" / cfg).glob("*.lef")):
            ours[cfg].update(macro_widths(lef.read_text()))
    lines = ["# Cell widths against sky130_fd_sc_hs (same 0.48 um site)", "",
             "`.venv/bin/python benchmarks/width_vs_hs.py`: SIZE of our committed LEF (4.07 um rows) and of "
             f"`$FLOW_HOME/{'/'.join(HS_LEF)}` (3.33 um rows). Level shifters and DCVSL gates have no hs "
             "counterpart.", "",
             "| cell | hs cell | hs width (um) | core-boundary (um) | x hs | io-boundary (um) | x hs |",
             "|---|---|---|---|---|---|---|"]
    for cell in sorted(ours["core-boundary"]):
        kit = COUNTERPART.get(cell)
        kw = hs.get(HS + kit) if kit else None
        row = [cell, kit or "-", f"{kw:.2f}" if kw else "-"]
        for cfg in ours:
            w = ours[cfg].get(cell)
            row += [f"{w:.2f}" if w else "-", f"{w / kw:.2f}" if w and kw else "-"]
        lines.append("| " + " | ".join(row) + " |")
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"wrote {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
