"""The per-cell sign-off: DRC (Magic, KLayout) between taps, LVS against the
hand-written CDL, extracted (R+C) simulation at tt and ss against the Verilog model, no kit cell."""
from pathlib import Path

import pytest

from border_shift import rules
from border_shift.arrays import TAP_CELL, tapped
from border_shift.cells import CELLS, build
from border_shift.signoff import schematic_sim, seqsim, sim
from border_shift.signoff.extract import extract_lvs, extract_rc
from border_shift.signoff.kitxor import kit_match
from border_shift.signoff.klayout_drc import run_klayout_drc
from border_shift.signoff.lvs import run_netgen_lvs
from border_shift.signoff.magic_drc import run_magic_drc
from border_shift.signoff.verilog_model import truth_table
from border_shift.signoff.views import views

pytestmark = pytest.mark.tools
CASES = [(name, cfg) for cfg in rules.CONFIGS for name in sorted(CELLS)]
CORNERS = ("tt", "ss")

GATE_CAP_FF_PER_UM2 = {"core-boundary": 8.5, "io-boundary": 3.0}
"""Thin-oxide gate capacitance per area (fF/um2): tox 4.1 nm (01v8), 11.5 nm (g5v0d10v5)."""
DECAP_TOLERANCE = (0.5, 2.0)
"""Accepted decap capacitance as a multiple of (CDL gate area x GATE_CAP_FF_PER_UM2); the upper
bound leaves room for gate overlap, fringe and junction capacitance, which the area term omits."""


def tapped_gds(name, config, workdir: Path) -> tuple[Path, str]:
    ruleset = rules.config(config)
    tap = build(TAP_CELL, ruleset)
    top = tapped(tap if name == TAP_CELL else build(name, ruleset), tap)
    return top.write_gds(workdir / f"{top.name}.gds"), top.name


@pytest.mark.parametrize("name,config", CASES)
def test_magic_drc_between_taps(name, config, tmp_path, record):
    gds, top = tapped_gds(name, config, tmp_path)
    result = run_magic_drc(gds, top, tmp_path)
    record(name, config, "magic_drc", result.clean, result.summary())
    assert result.clean, result.summary()


@pytest.mark.parametrize("name,config", CASES)
def test_klayout_drc_between_taps(name, config, tmp_path, record):
    gds, top = tapped_gds(name, config, tmp_path)
    result = run_klayout_drc(gds, top, tmp_path)
    record(name, config, "klayout_drc", result.clean, result.summary())
    assert result.clean, result.summary()


@pytest.mark.parametrize("name,config", CASES)
def test_lvs_against_cdl(name, config, tmp_path, record):
    cell = build(name, rules.config(config))
    netlist = extract_lvs(cell.write_gds(tmp_path / f"{name}.gds"), name, tmp_path)
    result = run_netgen_lvs(netlist, name, views(name, config).cdl_path, tmp_path)
    record(name, config, "lvs", result.match, result.reason)
    assert result.match, result.reason


WITH_DEVICES = [(n, c) for n, c in CASES if views(n, c).subckt.devices]


def test_cells_without_devices_are_fill_and_tap():
    """The CDL-vs-extraction check below covers every cell with devices; the rest (compared by port nets
    in LVS) must be physical cells without function."""
    rest = {(n, c) for n, c in CASES} - set(WITH_DEVICES)
    assert rest and all(not views(n, c).inputs and not views(n, c).outputs for n, c in rest), rest


@pytest.mark.parametrize("name,config", WITH_DEVICES)
def test_cdl_simulates_like_its_extraction(name, config, tmp_path):
    """The committed CDL, ngspice reading it as is, against the R+C and devices-only extractions in the
    same bench at tt: every delay and transition (decap: capacitance, tie: output resistance) within
    schematic_sim.MARGIN of what the layout's devices give (reports/cdl_vs_extraction.md)."""
    comparison = schematic_sim.compare_cell(name, config, tmp_path)
    assert comparison.figures
    assert comparison.failures() == []


@pytest.mark.parametrize("name,config", CASES)
def test_not_a_kit_cell(name, config, tmp_path):
    cell = build(name, rules.config(config))
    assert kit_match(cell.write_gds(tmp_path / f"{name}.gds"), name, tmp_path) == []


def extracted_jobs(config, workdir: Path, names=None):
    """Extract every cell (R+C) and pair it with its views: [(views, CellJob)]."""
    ruleset = rules.config(config)
    out = []
    for name in names or sorted(CELLS):
        v = views(name, config)
        gds = build(name, ruleset).write_gds(workdir / f"{name}.gds")
        # Magic's extresist crashes on a cell without devices; those have no parasitics to add.
        netlist = (extract_rc if v.subckt.devices else extract_lvs)(gds, name, workdir)
        pins = sim.subckt_pins(netlist.read_text(), name)
        table = {}
        if v.kind == "logic" and not _sequential(v):
            table = truth_table(v.verilog_path, name, list(v.inputs), list(v.outputs), workdir / "iverilog")
            # differential cells (pins P / P_N) are defined only for complementary pairs
            table = sim.complementary_vectors(table, list(v.inputs))
        out.append((v, sim.CellJob(netlist, name, pins, table, list(v.inputs) if v.inputs else None)))
    return out


def _sequential(v) -> bool:
    return seqsim.is_sequential(v.verilog_path.read_text())


def sequence_failures(jobs, config, corner, workdir: Path) -> dict[str, list[str]]:
    """Clocked-sequence check of the sequential cells (seqsim): Icarus gives Q per cycle, the extracted
    cell is sampled before each next edge and must not move Q before its own clock edge
    (`check_before_edge`); VDDL cells get CLK and data at VDDL swing."""
    ruleset = rules.config(config)
    out = {}
    for swing_vddl in (False, True):
        group = [(v, j) for v, j in jobs if ("VDDL" in j.pins_order) == swing_vddl]
        if not group:
            continue
        seq_jobs = [seqsim.seq_job_for(j.netlist, v.name, j.pins_order, list(v.inputs), list(v.outputs),
                                       v.verilog_path, workdir / "seq_iverilog") for v, j in group]
        vddl = ruleset.vddl if swing_vddl else None
        text = seqsim.run_sequence(seq_jobs, corner, ruleset.vddh, workdir, vddl=vddl,
                                   input_swing=vddl, name=f"seq_vddl{int(swing_vddl)}")
        levels, pre = seqsim.parse_seq_levels(text), seqsim.parse_pre_edge(text)
        for sj in seq_jobs:
            out[sj.cell] = (seqsim.check_sequence(levels.get(sj.cell, {}), sj.expected, ruleset.vddh)
                            + seqsim.check_before_edge(pre.get(sj.cell, {}), sj.expected, sj.stimulus,
                                                       ruleset.vddh, sj.clock))
    return out


def simulate_library(config, corner, workdir: Path) -> dict[str, list[str]]:
    """Failures per cell after simulating every extracted cell of `config` at `corner`."""
    ruleset = rules.config(config)
    jobs = extracted_jobs(config, workdir)
    failures = {v.name: [] for v, _ in jobs}
    logic = [j for v, j in jobs if v.kind == "logic" and not _sequential(v)]
    failures.update(sequence_failures([(v, j) for v, j in jobs if _sequential(v)], config, corner, workdir))
    # level-converting cells (a VDDL pin) and differential (DCVSL, P / P_N inputs) cells get VDDL-swing inputs
    shifting = [j for j in logic if "VDDL" in j.pins_order or sim.differential_pairs(j.input_pins())]
    plain = [j for j in logic if j not in shifting]
    out = sim.run_deck(sim.make_truth_table_deck_multi(plain, corner, ruleset.vddh), workdir, f"tt_{corner}")
    if shifting:
        out += sim.run_deck(sim.make_truth_table_deck_multi(shifting, corner, ruleset.vddh, vddl=ruleset.vddl,
                                                            input_swing=ruleset.vddl),
                            workdir, f"tt_vddl_{corner}")
    levels = sim.parse_levels(out)
    for job in logic:
        failures[job.cell] += sim.check_truth_table(levels.get(job.cell, {}), job.table, ruleset.vddh)
    static = [j for v, j in jobs if v.kind in ("tie", "passive")]
    dc = sim.parse_dc(sim.run_deck(sim.make_dc_deck_multi(static, corner, ruleset.vddh, vddl=ruleset.vddl),
                                   workdir, f"dc_{corner}"))
    for v, job in jobs:
        if v.kind == "tie":
            levels = dc.get(job.cell, {}).get("levels", {})
            expected = truth_table(v.verilog_path, v.name, [], list(v.outputs), workdir / "iverilog")
            failures[v.name] += sim.check_truth_table({(): levels}, expected, ruleset.vddh)
        if v.kind in ("tie", "passive"):
            failures[v.name] += sim.check_leakage(dc.get(job.cell, {}).get("ileak", {}))
    decaps = [(v, j) for v, j in jobs if v.kind == "decap"]
    if decaps:
        out = sim.run_deck(sim.make_decap_deck_multi([j for _, j in decaps], corner, ruleset.vddh),
                           workdir, f"decap_{corner}")
        caps, leak = sim.parse_decap(out), sim.parse_leakage(out)
        for v, job in decaps:
            gate_area = sum(d.total_w * d.l for d in v.subckt.devices)
            nominal = gate_area * GATE_CAP_FF_PER_UM2[config]
            failures[v.name] += sim.check_decap(caps.get(job.cell), nominal * DECAP_TOLERANCE[0],
                                                nominal * DECAP_TOLERANCE[1])
            failures[v.name] += sim.check_leakage(leak.get(job.cell, {}))
    return failures


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("config", list(rules.CONFIGS))
def test_extracted_simulation(config, corner, tmp_path, record):
    failures = simulate_library(config, corner, tmp_path)
    for name, fails in failures.items():
        record(name, config, corner, not fails, "; ".join(fails))
    bad = {n: f for n, f in failures.items() if f}
    assert not bad, bad
