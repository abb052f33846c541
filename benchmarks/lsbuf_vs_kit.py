"""Our bs_lsbuf_dcvsl_1/_4 (core-boundary, extracted R+C) beside the kit's
sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 / _isowell_4 (the kit's own spice netlists, read in
place from $PDK_ROOT and included by the deck, never copied into the repo), on one bench:

  the same input driver (our extracted bs_inv_1 on VDDL = 1.25 V), the same 21 fF load, VDDH 1.8 V,
  tt and ss: rise/fall delay (A 50 % -> X 50 %), energy per transition from each supply, static
  (leakage) current from each supply in both input states, area from the LEF SIZE.

The kit's isowell_4 netlist leaves one of its two VGND rails as an internal net (see
`kit_rail_finding`); the bench simulates it as shipped and with that net tied to VGND (a subckt
derived at run time into build/, never committed).

Run: .venv/bin/python benchmarks/lsbuf_vs_kit.py     (writes reports/lsbuf_vs_kit.md)
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from border_shift import rules  # noqa: E402
from border_shift.signoff import shifting as S  # noqa: E402
from border_shift.signoff.tools import pdk_file  # noqa: E402

CONFIG = "core-boundary"
CORNERS = ("tt", "ss")
OURS = ("bs_lsbuf_dcvsl_1", "bs_lsbuf_dcvsl_4")
KIT_TAP1 = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"
KIT_ISO4 = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
KIT_ISO4_TIED = KIT_ISO4 + "__vgnd_tied"
BUF = {(0,): {"X": 0}, (1,): {"X": 1}}


def kit_paths():
    spice = pdk_file("libs.ref", S.KIT_LIB, "spice", f"{S.KIT_LIB}.spice")
    lef = pdk_file("libs.ref", S.KIT_LIB, "lef", f"{S.KIT_LIB}.lef")
    return spice, lef


def kit_rail_finding(spice_text: str) -> dict:
    """What the kit netlist of isowell_4 does with its ground: the internal nets, and for the net
    that stands in for the second VGND rail, the devices on it (name, terminal roles)."""
    blk = S.kit_subckt(spice_text, KIT_ISO4)
    nets = S.subckt_nets(blk)
    pins = blk.splitlines()[0].split()[2:]
    rows = {}
    for line in blk.splitlines():
        w = line.split()
        if w and w[0][0] in "Xx":
            rows[w[0]] = w[1:5] + [w[5]]
    # an internal net carrying nfet sources/drains of both the input stage and the output stage,
    # and never a gate: a rail under another name
    cand = [n for n in S.internal_only_nets(blk)
            if all(rows[d][1] != n and "nfet" in rows[d][4] for d in nets[n]) and len(nets[n]) >= 6]
    vgnd_devs = nets.get("VGND", [])
    return {"pins": pins, "candidates": cand,
            "devices": {n: [(d, rows[d]) for d in nets[n]] for n in cand},
            "vgnd_devices": [(d, rows[d]) for d in vgnd_devs]}


def build_jobs(work: Path):
    """Extract our cells and the driver, derive the tied kit subckt; return (driver, duts, includes)."""
    spice, _ = kit_paths()
    text = spice.read_text()
    finding = kit_rail_finding(text)
    if len(finding["candidates"]) != 1:
        raise SystemExit(f"expected one floating ground net in {KIT_ISO4}, found {finding['candidates']}")
    net = finding["candidates"][0]
    tied = work / "kit_isowell_4_vgnd_tied.spice"
    tied.write_text(f"* derived at run time from {spice} (net {net} -> VGND); not committed\n"
                    + S.tie_net(S.kit_subckt(text, KIT_ISO4), net, "VGND", KIT_ISO4_TIED) + "\n")
    driver, ours = S.registry_duts(CONFIG, work / "ours", names=list(OURS))
    duts = list(ours)
    for cell, label in ((KIT_TAP1, "kit_isowell_tap_1"), (KIT_ISO4, "kit_isowell_4_as_shipped"),
                        (KIT_ISO4_TIED, "kit_isowell_4_vgnd_tied")):
        src = tied.read_text() if cell == KIT_ISO4_TIED else text
        pins = S.kit_subckt(src, cell).splitlines()[0].split()[2:]
        duts.append(S.Dut(cell, pins, ["A"], ["X"], BUF, label))
    includes = [driver.netlist] + [d.netlist for d in ours] + [spice, tied]
    return driver, duts, includes, finding


def run(work: Path):
    r = rules.config(CONFIG)
    driver, duts, includes, finding = build_jobs(work)
    jobs = []
    for corner in CORNERS:
        jobs.append((S.swing_deck(duts, driver, includes, CONFIG, corner, r.vddh, r.vddl, loads=(S.LOAD_FF,)),
                     work / corner, "swing"))
        jobs.append((S.static_deck(duts, driver, includes, CONFIG, corner, r.vddh, r.vddl), work / corner, "static"))
    outs = S.run_benches(jobs)
    results = {}
    for ci, corner in enumerate(CORNERS):
        res = S.parse_bench(outs[2 * ci])
        res.update(S.parse_bench(outs[2 * ci + 1]))
        results[corner] = res
    return duts, results, finding


def areas(duts):
    _, kit_lef = kit_paths()
    kit_text = kit_lef.read_text()
    out = {}
    for d in duts:
        if d.cell.startswith("bs_"):
            text = (ROOT / "lef" / CONFIG / f"{d.cell}.lef").read_text()
            w, h = S.lef_size(text, d.cell)
        else:
            w, h = S.lef_size(kit_text, KIT_ISO4 if d.cell == KIT_ISO4_TIED else d.cell)
        out[d.label] = (w, h)
    return out


def _f(x, scale=1.0, fmt="{:.1f}"):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else fmt.format(x * scale)


def report(duts, results, finding, elapsed: float) -> str:
    r = rules.config(CONFIG)
    sizes = areas(duts)
    spice, lef = kit_paths()
    lines = ["# bs_lsbuf_dcvsl vs the kit's lpflow_lsbuf_lh_isowell (core-boundary)", "",
             "Generated by `.venv/bin/python benchmarks/lsbuf_vs_kit.py`; do not edit by hand.", "",
             f"Bench (one for all cells): input A driven by our extracted `bs_inv_1` powered from VDDL = {r.vddl} V "
             f"(the kit's LOWLVPWR = our VDDL), VDDH = VPWR = {r.vddh} V, {S.LOAD_FF:g} fF on X, "
             f"A steps 0 -> 1 -> 0 with {S.HOLD_PS[CONFIG]} ps per step. Our cells: Magic R+C extraction of the "
             f"generated layout. Kit cells: `{spice.relative_to(spice.parents[4])}` from $PDK_ROOT, included by the deck "
             "as it lies (no parasitics in it: the kit spice is a schematic-level netlist, which favours the kit).",
             "",
             "* delay: A (VDDL/2) -> X (VDDH/2); rise = X rising.",
             "* energy per transition: charge drawn through each supply pin during the step times its voltage, "
             "mean of the rising and the falling step (= half a full cycle; includes charging the 21 fF). "
             "`VDDL drv` is what the input inverter draws from VDDL to drive A (our DCVSL sinks its input "
             "current through A, the kit's input stage draws from its LOWLVPWR pin).",
             "* leakage: operating point with A held at 0 and at 1, current into each supply pin of the cell.",
             f"* area: LEF SIZE (ours `lef/{CONFIG}/<cell>.lef`, the kit's `{lef.name}`). The kit cells are "
             "double height (2 x 2.72 um rows); ours are one 4.07 um row.", ""]
    head = ("| cell | corner | area um2 (W x H) | t_rise ps | t_fall ps | X high V | X low V | E VDDH fJ | "
            "E VDDL pin fJ | E VDDL drv fJ | leak VDDH A=0 / A=1 pA | leak VDDL A=0 / A=1 pA |")
    lines += [head, "|" + "---|" * (head.count("|") - 1)]
    for d in duts:
        w, h = sizes[d.label]
        for corner in CORNERS:
            res = results[corner]
            tr = res.get(f"{d.label}/{S.load_name(S.LOAD_FF)}", S.BenchResult())
            st = res.get(f"{d.label}/static", S.BenchResult())
            dl = {}
            for (k, _), (direction, t) in tr.delays.items():
                dl[direction] = t
            e_h = S.transition_energy(tr, "VPWR", r.vddh)["mean"]
            e_l = S.transition_energy(tr, "VDDL", r.vddl)["mean"]
            e_d = S.transition_energy(tr, "VDDL_DRV", r.vddl)["mean"]
            hi = tr.levels.get((1,), {}).get("X")
            lo = tr.levels.get((0,), {}).get("X")
            lk = {s: [st.istatic.get((a,), {}).get(s) for a in (0, 1)] for s in ("VPWR", "VDDL")}
            t_r = "no edge" if dl.get("rise", 0) < 0 else _f(dl.get("rise"), 1e12)
            t_f = "no edge" if dl.get("fall", 0) < 0 else _f(dl.get("fall"), 1e12)
            lines.append(f"| {d.label} | {corner} | {w * h:.2f} ({w:.2f} x {h:.2f}) | {t_r} | {t_f} | "
                         f"{_f(hi, 1, '{:.3f}')} | {_f(lo, 1, '{:.3f}')} | {_f(e_h, 1e15, '{:.2f}')} | "
                         f"{_f(e_l, 1e15, '{:.2f}')} | {_f(e_d, 1e15, '{:.2f}')} | "
                         f"{_f(lk['VPWR'][0], 1e12, '{:.1f}')} / {_f(lk['VPWR'][1], 1e12, '{:.1f}')} | "
                         f"{_f(lk['VDDL'][0], 1e12, '{:.1f}')} / {_f(lk['VDDL'][1], 1e12, '{:.1f}')} |")
    net = finding["candidates"][0]
    devs = finding["devices"][net]
    lines += ["", f"## The kit's `{KIT_ISO4}` netlist ties a ground rail to an internal net", "",
              f"Its subckt has the pins `{' '.join(finding['pins'])}`. The cell is double height with two VGND "
              "rails (its LEF gives pin VGND two PORTs: met1 at y = -0.24..0.24 and y = 5.20..5.68, joined only "
              f"by abutment). In the spice netlist only one of them is the VGND pin; the other is the internal net "
              f"`{net}`, which is a source/drain of {len(devs)} nfets and no gate:", ""]
    for dname, row in devs:
        d_, g_, s_, b_, model = row
        lines.append(f"* `{dname}`: d `{d_}` g `{g_}` s `{s_}` b `{b_}` ({model}, "
                     f"{'input' if g_ == 'A' else 'output' if s_ == 'X' or d_ == 'X' else 'inner'} stage)")
    vg = finding["vgnd_devices"]
    lines += ["", f"The VGND pin reaches only {len(vg)} nfets (" + ", ".join(f"`{d}`" for d, _ in vg) + "), "
              "the cross-coupled middle stage. So, as shipped, the input inverter's nfet, the four A-driven "
              f"pull-downs and the four output pull-downs all return to `{net}`, which nothing ties to ground: "
              "the simulated cell cannot pull X low (row `kit_isowell_4_as_shipped`). Magic extraction of the "
              "kit's own GDS (both rails labelled VGND) puts all these sources on VGND; so does the companion "
              f"`{KIT_TAP1}`, where the same devices go to VGND.", "",
              f"How the bench handles it: the kit netlist is included in place and simulated unchanged (row "
              f"`kit_isowell_4_as_shipped`); beside it, `{KIT_ISO4_TIED}` is the same subckt text with "
              f"`{net}` renamed to `VGND` (what the LEF's must-join VGND ports mean), derived at run time into "
              "build/ and never committed (row `kit_isowell_4_vgnd_tied`). The comparison uses the tied row.", "",
              "## Units of the kit netlist", "",
              "The kit spice writes `w=650000u l=150000u`; the combined model lib sets `.option scale=1.0u`, so "
              "650000u = 0.65 (m) scaled by 1e-6 is 0.65 um, the same as our unitless Magic `w=0.65`. Checked: "
              "`@m.x1.x0.msky130_fd_pr__nfet_01v8[w]` of a kit inv_1 instance reads 6.5e-07 m, and the kit inv_1 "
              "at tt, 1.8 V, 5 fF gives tphl 33 ps / tplh 61 ps (ours, extracted: 41 / 63 ps), where a wrong "
              "scale would be off by 1e6.", "",
              f"Runtime: {elapsed:.0f} s ({len(CORNERS) * 2} ngspice decks in parallel, plus extraction).", ""]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", type=Path, default=ROOT / "build" / "lsbuf_vs_kit")
    ap.add_argument("--out", type=Path, default=ROOT / "reports" / "lsbuf_vs_kit.md")
    args = ap.parse_args(argv)
    args.work.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    duts, results, finding = run(args.work.resolve())
    text = report(duts, results, finding, time.monotonic() - t0)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text)


if __name__ == "__main__":
    main()
