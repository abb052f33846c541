"""The hand-written CDL simulated in the same bench as the cell's Magic extraction.

A CDL that netgen matches can still mean another circuit to a simulator (`w` of one finger with
`nf`, which ngspice reads as the total width of all fingers).  Here every cell's CDL, included by
ngspice exactly as committed, goes through the same bench as two Magic extractions of its layout:

  * `extraction`: the R+C extraction that characterization uses (wiring R and C, junctions);
  * `devices`:    the LVS extraction: the same devices with their drain/source areas and perimeters
                  (ad/as/pd/ps), no wiring;
  * `cdl`:        the committed CDL: devices only, no junctions, no wiring.

Each figure is one that parasitics can only raise: the delay and the output transition of every arc
(char.decks benches at one slew and load), the decap's VPWR-VGND capacitance, the tie cell's output
resistance.  The CDL is
therefore the fastest of the three.  The check, per figure::

    wiring = extraction / devices      what the extraction's wiring adds (measured, reported)
    ratio  = extraction / cdl          must lie in [MARGIN.low x wiring, MARGIN.high x wiring]

that is, devices / cdl in [MARGIN.low, MARGIN.high]; see MARGIN for the numbers and why.  Fill and
tap have no devices: nothing to simulate.

Building (the deck functions, pure) is split from running (`simulate`) and checking (`Figure`,
`check_figures`, pure).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

from ..char import corners
from ..char import decks as D
from ..char import settings as S
from ..char.run import CharError, Ngspice, prepare_cell, run_with_window, when_condition
from ..char.spec import CellSpec
from . import sim
from .extract import extract_lvs
from .tools import SignoffError, pdk_file
from .views import views


@dataclass(frozen=True)
class Margin:
    """Accepted range of figure(devices-only extraction) / figure(CDL)."""
    low: float
    high: float


#: devices / cdl, i.e. extraction / cdl over the wiring factor.  low: the CDL may be slower only by
#: the measurement's own resolution (delays within 0.8 % of a 2 ps-step run, docs/characterization.md):
#: 0.98.  high: what the drain and source junctions that the CDL does not list add (ad/as/pd/ps:
#: about 1 fF/um2 of area and 0.1-0.3 fF/um of perimeter, against about 8.5 fF/um2 of thin gate oxide).
#: They weigh most on the internal nodes of stacks and pulse chains, which drive only gates: measured
#: 1.011-1.258 on delays and 1.012-1.183 on transitions over the 30 timed cell views (bs_lcff_cpn_1 core
#: the highest), 1.000 on decap and tie (reports/cdl_vs_extraction.md), so 1.35.
MARGIN = Margin(0.98, 1.35)
#: bench point of the delays: the middle table slew and the middle table load (7 fF x the output's drive)
BENCH_SLEW_INDEX = S.MID_SLEW_INDEX
BENCH_LOAD_INDEX = 3
#: the tie cell's outputs are held this fraction of VDDH off their rail to measure their resistance
TIE_DROOP_FRAC = 0.1
#: netlists simulated per cell, in this order
NETLISTS = ("extraction", "devices", "cdl")


class SchematicSimError(SignoffError):
    """The CDL or an extraction could not be simulated, or a figure was not measured."""


@dataclass(frozen=True)
class Figure:
    """One figure (s, F or ohm) of a cell from the three netlists."""
    name: str
    extraction: float
    devices: float
    cdl: float

    @property
    def ratio(self) -> float:
        """extraction / cdl."""
        return self.extraction / self.cdl

    @property
    def wiring(self) -> float:
        """extraction / devices: what the extraction's wiring adds."""
        return self.extraction / self.devices

    @property
    def device_ratio(self) -> float:
        """devices / cdl = ratio / wiring."""
        return self.devices / self.cdl


def figures(values: Dict[str, Dict[str, float]]) -> List[Figure]:
    """{netlist: {figure: value}} of the three netlists -> Figures; the netlists must agree on the names
    and every value must be positive."""
    names = {k: set(v) for k, v in values.items()}
    if set(values) != set(NETLISTS) or len({frozenset(n) for n in names.values()}) != 1:
        raise SchematicSimError(f"figures differ between netlists: {names}")
    bad = sorted({f"{k}: {n}" for k, v in values.items() for n, x in v.items() if not x or x <= 0})
    if bad:
        raise SchematicSimError(f"figure not positive: {bad}")
    return [Figure(n, *(values[k][n] for k in NETLISTS)) for n in sorted(values["cdl"])]


def check_figures(found: Sequence[Figure], margin: Margin = MARGIN) -> List[str]:
    """One line per figure whose devices/cdl ratio lies outside the margin (empty = pass)."""
    out = []
    for f in found:
        lo, hi = margin.low * f.wiring, margin.high * f.wiring
        if f.device_ratio < margin.low:
            out.append(f"{f.name}: extraction/CDL {f.ratio:.3f} < {lo:.3f} (= {margin.low} x wiring {f.wiring:.3f}): "
                       f"the CDL is slower than the layout's devices (a device narrower in the CDL?)")
        elif f.device_ratio > margin.high:
            out.append(f"{f.name}: extraction/CDL {f.ratio:.3f} > {hi:.3f} (= {margin.high} x wiring {f.wiring:.3f}): "
                       f"the CDL is faster than junctions can explain (a device wider in the CDL?)")
    return out


_UNBINNED = re.compile(r"^\s*m\.x\w*\.(\w+)\.m\S+ .*\n(?:.*\n)?could not find a valid modelname", re.M)


def unbinned_device(log: str) -> Optional[str]:
    """The device (as named in the netlist, lower case) that ngspice found no model bin for, or None."""
    m = _UNBINNED.search(log)
    return m.group(1) if m else None


# ---- delays ----------------------------------------------------------------------------------------
def bench_point(spec: CellSpec) -> Tuple[float, Dict[str, float]]:
    """(input slew ns, {output: load fF}) of the delay bench."""
    slew = S.SLEWS_NS[spec.config][BENCH_SLEW_INDEX]
    return slew, {o: S.loads_ff(spec.config, spec.drive[o])[BENCH_LOAD_INDEX] for o in spec.outputs}


def delay_deck(env: D.Env, window_ns: float) -> Tuple[D.Deck, Dict[object, D.Bench]]:
    """One deck with every delay arc of the cell at the bench point: each combinational arc group, or a
    flip-flop's clock-to-Q and its asynchronous controls in every clock/data state."""
    spec = env.spec
    if spec.kind not in ("combinational", "sequential"):
        raise SchematicSimError(f"{spec.name}: a {spec.kind} cell has no delay")
    slew, loads = bench_point(spec)
    d = env.deck("CDL vs extraction")
    benches: Dict[object, D.Bench] = {}
    if spec.kind == "combinational":
        for g, group in enumerate(D.arc_groups(spec)):
            benches[("arc", g)] = D.arc_bench(d, env, f"A{g}.", group, [slew],
                                              {o: [c] for o, c in loads.items()}, window_ns)
    else:
        f = spec.flop
        benches["clock"] = D.clock_bench(d, env, "C.", [slew], [loads[f.output]], window_ns)
        benches.update(D.async_benches(d, env, [slew], [loads[f.output]], window_ns))
    return d, benches


def delays(env: D.Env, benches: Dict[object, D.Bench], results) -> Dict[str, float]:
    """{arc: delay or transition (s)} from a delay deck's results: 'A->Y fall', 'A->Y fall transition',
    'A->X rise when !B', 'CLK->Q rise', ..."""
    spec = env.spec
    _, loads = bench_point(spec)
    out: Dict[str, float] = {}
    if spec.kind == "combinational":
        for g, group in enumerate(D.arc_groups(spec)):
            tables = D.reduce_arc_bench(benches[("arc", g)], env, group, 1, {o: [c] for o, c in loads.items()},
                                        results)
            for a in group.arcs:
                cond = f" when {when_condition(a.side)}" if a.side else ""
                for dr in ("rise", "fall"):
                    out[f"{a.related}->{a.output} {dr}{cond}"] = tables[a.output].delay[dr][0][0]
                    out[f"{a.related}->{a.output} {dr}{cond} transition"] = tables[a.output].transition[dr][0][0]
        return out
    f = spec.flop
    clock = D.reduce_clock_bench(benches["clock"], env, 1, [loads[f.output]], results)
    for dr in ("rise", "fall"):
        out[f"{f.clock}->{f.output} {dr}"] = clock.delay[dr][0][0]
        out[f"{f.clock}->{f.output} {dr} transition"] = clock.transition[dr][0][0]
    for key, bench in benches.items():
        if isinstance(key, tuple) and key[0] == "async":
            t = D.reduce_async_bench(bench, env, 1, [loads[f.output]], results)
            arc = f"{key[1]}->{f.output} {'rise' if t.q_rise else 'fall'} when {when_condition(key[2])}"
            out[arc] = t.delay[0][0]
            out[f"{arc} transition"] = t.transition[0][0]
    return out


# ---- tie cell: output resistance -------------------------------------------------------------------
def tie_deck(netlist: Path, spec: CellSpec, corner_lines: Sequence[str], temp_c: float, vddh: float) -> str:
    """Operating point with each tie output held TIE_DROOP_FRAC x VDDH off the rail it ties to; prints
    `R <pin> <ohm>` (the droop over the current the output delivers)."""
    pins = sim.subckt_pins(Path(netlist).read_text(), spec.name)
    levels = spec.table.get(())
    if not levels:
        raise SchematicSimError(f"{spec.name}: no tie levels in its model")
    nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    lines = [f"* {spec.name}: tie output resistance", *corner_lines, f".include {Path(netlist).resolve()}",
             f".temp {temp_c:g}", f"Vvpwr vpwr 0 DC {vddh:g}"]
    inst = []
    control = [".control", "op"]
    for p in pins:
        if p in nodes:
            inst.append(nodes[p])
        elif p in levels:
            inst.append(f"o_{p.lower()}")
            droop = TIE_DROOP_FRAC * vddh
            held = vddh - droop if levels[p] else droop
            lines.append(f"Vo_{p.lower()} o_{p.lower()} 0 DC {held:g}")
            control += [f"let r_{p.lower()} = {droop:g} / abs(i(Vo_{p.lower()}))", f"echo R {p} $&r_{p.lower()}"]
        else:
            raise SchematicSimError(f"{spec.name}: pin {p} is neither a supply nor a tie output")
    lines.append(f"Xcell {' '.join(inst)} {spec.name}")
    return "\n".join(lines + control + ["quit", ".endc", ".end", ""])


def tie_resistances(output: str) -> Dict[str, float]:
    """{pin: ohm} from a tie deck's `R <pin> <ohm>` lines (char.decks.parse_results); a line without a
    number is an error."""
    values = D.parse_results(output)
    missing = sorted(k for k, v in values.items() if v is None)
    if missing:
        raise SchematicSimError(f"no value for {missing} in the tie deck's output")
    return values


# ---- running -----------------------------------------------------------------------------------------
def simulate(spec: CellSpec, netlist: Path, corner, models: Sequence[str], folder: Path, runner,
             name: str) -> Dict[str, float]:
    """The figures of `spec` with `netlist` (the CDL or an extraction) standing for the cell:
    delays and transitions (s) of a timed cell, capacitance (F) of a decap, output resistances (ohm)
    of a tie cell."""
    netlist = Path(netlist).resolve()
    folder = Path(folder)
    if spec.kind in ("combinational", "sequential"):
        env = D.Env(spec, str(netlist), sim.subckt_pins(netlist.read_text(), spec.name), corner, models)
        holder: Dict[str, dict] = {}

        def build(window):
            d, benches = delay_deck(env, window)
            holder["benches"] = benches
            return d, list(benches.values())

        _, res = run_with_window(build, S.WINDOW_NS[spec.config], runner, folder, name, corner.vddh)
        return delays(env, holder["benches"], res)
    if spec.kind == "tie":
        out = runner.run(tie_deck(netlist, spec, models, corner.temp_c, corner.vddh), folder, name)
        return {f"{p} output resistance": r for p, r in tie_resistances(out).items()}
    job = sim.CellJob(netlist, spec.name, sim.subckt_pins(netlist.read_text(), spec.name))
    text = sim.make_decap_deck_multi([job], corner.process, corner.vddh)
    cap = sim.parse_decap(runner.run(text, folder, name)).get(spec.name)
    if cap is None:
        raise SchematicSimError(f"{spec.name}: capacitance not measured ({folder / name}.spice)")
    return {"VPWR-VGND capacitance": cap * 1e-15}


@dataclass
class CellBench:
    """What the three simulations of one cell view share: its spec, the netlists, corner, models, folder."""
    spec: CellSpec
    netlists: Dict[str, Path]
    corner: corners.Corner
    models: List[str]
    folder: Path

    def run(self, runner, which: str, netlist: Optional[Path] = None) -> Dict[str, float]:
        """The figures with netlist `which` (or `netlist` in its place), in run folder `which`."""
        path = netlist or self.netlists[which]
        try:
            return simulate(self.spec, path, self.corner, self.models, self.folder / which, runner, which)
        except CharError as exc:
            device = unbinned_device(str(exc))
            if device is None:
                raise
            raise SchematicSimError(f"{path}: ngspice has no model for device {device}: its width per finger "
                                    f"lies outside every bin of the kit's models (w of one finger with nf?)") from None


def cell_bench(name: str, config: str, workdir: Path) -> Optional[CellBench]:
    """Build and extract `name` (R+C and devices-only) at tt beside its committed CDL; None for a cell
    without devices (fill, tap)."""
    v = views(name, config)
    if not v.subckt.devices:
        return None
    prep = prepare_cell(name, config, workdir)
    folder = Path(workdir) / config / "cdl_vs_extraction" / name
    folder.mkdir(parents=True, exist_ok=True)
    c = corners.corner(config, "tt")
    lib = pdk_file(*corners.COMBINED_LIB)
    netlists = {"extraction": prep.netlist, "devices": extract_lvs(prep.gds, name, folder), "cdl": v.cdl_path}
    return CellBench(prep.spec, netlists, c, corners.model_lines(lib.read_text(), lib.parent, c.process), folder)


@dataclass
class Comparison:
    """The figures of one cell view, or why it has none."""
    cell: str
    config: str
    figures: List[Figure]
    note: Optional[str] = None

    def failures(self, margin: Margin = MARGIN) -> List[str]:
        return check_figures(self.figures, margin)


def compare_cell(name: str, config: str, workdir: Path, runner=None, cdl: Optional[Path] = None) -> Comparison:
    """The figures of `name` from its R+C extraction, its devices-only extraction and its CDL (the
    committed one, or `cdl`), all at tt in the same bench."""
    bench = cell_bench(name, config, workdir)
    if bench is None:
        return Comparison(name, config, [], "no devices (fill, tap): nothing to simulate")
    runner = runner or Ngspice()
    values = {k: bench.run(runner, k) for k in ("extraction", "devices")}
    values["cdl"] = bench.run(runner, "cdl", cdl)
    return Comparison(name, config, figures(values))
