"""Characterization sign-off (issue 5): the committed Liberty files against a fresh characterization,
OpenSTA, re-simulation between table points, energy sanity, and the Verilog models.

The CI corners (tt, ss) of both configurations are regenerated once per test run (`regenerated`, shared
by the xdist workers through a lock) with every core; every check has a damaged copy it must catch.
"""
import fcntl
import os
from pathlib import Path

import pytest

from border_shift import rules
from border_shift.cells import CELLS
from border_shift.char import checks as C, corners, decks as D, run as R, settings as S, sta
from border_shift.char.liberty import parse_liberty
from border_shift.char.spec import evaluate, parse_specify
from border_shift.signoff import seqsim
from border_shift.signoff.tools import allowed_cores
from border_shift.signoff.verilog_model import truth_table
from border_shift.signoff.views import port_directions, views

pytestmark = pytest.mark.tools
ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib"
REGEN = ROOT / "build" / "char-ci"
LIBS = [(cfg, key) for cfg in rules.CONFIGS for key in corners.CI_CORNERS]


def lib_file(root: Path, config: str, key: str) -> Path:
    return corners.lib_path(root, config, corners.corner(config, key))


@pytest.fixture(scope="session")
def regenerated() -> Path:
    """lib/ regenerated (tt, ss, both configs) into build/char-ci/lib, once per test run."""
    REGEN.mkdir(parents=True, exist_ok=True)
    run_id = os.environ.get("PYTEST_XDIST_TESTRUNUID") or f"pid{os.getpid()}"
    marker = REGEN / "done"
    with open(REGEN / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        state = marker.read_text().split("\n", 1) if marker.exists() else ["", ""]
        if state[0] != run_id:
            marker.unlink(missing_ok=True)
            try:
                for cfg in rules.CONFIGS:
                    R.characterize(cfg, corners.CI_CORNERS, sorted(CELLS), REGEN / "lib", REGEN / "work",
                                   allowed_cores(), log=lambda m: None)
                state = [run_id, "ok"]
            except Exception as exc:      # recorded so the other workers report it instead of re-running
                state = [run_id, f"failed: {exc}"]
            marker.write_text("\n".join(state))
    assert state[1] == "ok", state[1]
    return REGEN / "lib"


@pytest.mark.parametrize("config,key", LIBS)
def test_committed_equals_regenerated(config, key, regenerated):
    committed, fresh = lib_file(LIB, config, key), lib_file(regenerated, config, key)
    assert committed.is_file(), f"{committed} is not committed; run border-shift char --corners {key}"
    diffs = C.compare_libraries(committed.read_text(), fresh.read_text())
    assert not diffs, "\n".join(diffs)


@pytest.mark.parametrize("config,key", LIBS)
def test_sta_reads_and_times_every_cell(config, key, tmp_path):
    path = lib_file(LIB, config, key)
    lib = parse_liberty(path.read_text())
    cells = sta.timed_cells(lib)
    log = sta.run_sta(path, cells, tmp_path)
    assert sta.read_warnings(log) == []
    found = sta.paths_found(log)
    untimed = {c.args[0] for c in lib.all("cell")} - set(cells)
    assert untimed == {n for n in CELLS if not views(n, config).inputs}      # tie and physical cells only
    assert found and all(found.values()), {k: v for k, v in found.items() if not v}
    assert set(found) == {f"u_{c}/{p}" for c, pins in cells.items() for p, (d, _) in pins.items() if d == "output"}


def test_sta_warns_on_a_damaged_library(tmp_path):
    text = lib_file(LIB, "core-boundary", "tt").read_text()
    start = text.index("values ( \\", text.index('cell ("bs_inv_1")'))
    first = text.index('"', start)
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:first + 1] + text[text.index(",", first) + 2:])      # one value fewer in a row
    log = sta.run_sta(bad, {}, tmp_path)
    assert sta.read_warnings(log)


@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    """Extracted cells by (config, name), made once for the re-simulations."""
    work = tmp_path_factory.mktemp("char_resim")
    cache = {}

    def get(config, name):
        if (config, name) not in cache:
            cache[(config, name)] = R.prepare_cell(name, config, work)
        return cache[(config, name)], work
    return get


TIMED = [(cfg, key, n) for cfg, key in LIBS for n in sorted(CELLS) if views(n, cfg).inputs]


@pytest.mark.parametrize("config,key,name", TIMED)
def test_resimulation_between_table_points(config, key, name, prepared):
    prep, work = prepared(config, name)
    arc = R.resim_arc(prep.spec)
    text = lib_file(LIB, config, key).read_text()
    timing = C.find_timing(C.cells(parse_liberty(text))[name], arc.output, arc.related, arc.when)
    assert timing is not None, f"no timing group for {arc}"
    tables = C.arc_tables(timing)
    slew, load = C.resim_point(*tables["cell_rise"][:2])
    simulated = R.resimulate(prep, corners.corner(config, key), slew, load, work)
    expected = {k: C.interpolate(*v, slew, load) for k, v in tables.items()}
    assert C.resim_failures(expected, simulated) == []
    damaged = parse_liberty(C.damage_delay(text, name, arc.output, arc.related, arc.when))
    dt = C.arc_tables(C.find_timing(C.cells(damaged)[name], arc.output, arc.related, arc.when))
    assert C.resim_failures({k: C.interpolate(*v, slew, load) for k, v in dt.items()}, simulated)


@pytest.mark.parametrize("config,key", LIBS)
def test_switching_energy_against_cv2(config, key):
    text = lib_file(LIB, config, key).read_text()
    vddh = corners.corner(config, key).vddh
    assert C.energy_failures(parse_liberty(text), vddh) == []
    assert C.energy_failures(parse_liberty(C.scale_internal_power(text, 1000.0)), vddh)


def verilog_arcs(text: str):
    """(pin, related, timing_type) of every specify path and check of a model."""
    sp = parse_specify(text)
    out = set()
    for p in sp.paths:
        if not p.edge:
            kind = "combinational"
        elif p.data in ("1'b0", "1'b1"):
            kind = "clear" if p.data == "1'b0" else "preset"
        else:
            kind = "rising_edge" if p.edge == "posedge" else "falling_edge"
        out |= {(o, p.related, kind) for o in p.outputs}
    for c in sp.checks:
        out.add((c.pin, c.related, f"{c.kind}_{'rising' if c.related_edge == 'posedge' else 'falling'}"))
    return out


def liberty_arcs(cell):
    return {(name, t.attr("related_pin").strip('"'), t.attr("timing_type").strip('"'))
            for name, pin in C.pins(cell).items() for t in pin.all("timing")}


@pytest.mark.parametrize("config", list(rules.CONFIGS))
def test_verilog_models_and_liberty_agree(config, tmp_path):
    """Pins (signal and supply, with directions), function (combinational: Icarus truth table on every
    valid vector; flip-flops: the ff group run on the clocked sequence of the sign-off against Icarus)
    and arcs (specify paths and checks) of every cell."""
    lib = parse_liberty(lib_file(LIB, config, "tt").read_text())
    cells = C.cells(lib)
    assert set(cells) == set(CELLS)
    for name, cell in cells.items():
        v = views(name, config)
        text = v.verilog_path.read_text()
        ports = port_directions(text)
        pins = {p: g.attr("direction").strip('"') for p, g in C.pins(cell).items()}
        assert pins == {p: d for p, d in ports.items() if p not in C.pg_pins(cell)}, name
        assert set(C.pg_pins(cell)) == {p for p in ports if p not in pins} == \
            {p for p in v.subckt.pins if p not in pins}, name
        assert liberty_arcs(cell) == verilog_arcs(text), name
        functions = {p: g.attr("function").strip('"') for p, g in C.pins(cell).items() if g.attr("function")}
        if cell.find("ff"):
            check_flop(name, cell, v, tmp_path)
            continue
        table = truth_table(v.verilog_path, name, list(v.inputs), list(v.outputs), tmp_path)
        pairs = [(p, f"{p}_N") for p in v.inputs if f"{p}_N" in v.inputs]
        for vec, outs in table.items():
            vals = dict(zip(v.inputs, vec))
            if any(vals[p] == vals[q] for p, q in pairs):
                continue                      # a differential cell is defined for complementary pairs only
            for out, want in outs.items():
                assert evaluate(functions[out], vals) == want, (name, out, vals)


def check_flop(name, cell, v, workdir):
    ff = cell.find("ff")
    clock = ff.attr("clocked_on").strip('"')
    next_state = ff.attr("next_state").strip('"')
    clear = (ff.attr("clear") or "").strip('"')
    preset = (ff.attr("preset") or "").strip('"')
    out = next(p for p, g in C.pins(cell).items() if g.attr("function"))
    assert C.pins(cell)[out].attr("function").strip('"') == "IQ"
    stim = seqsim.make_stimulus(list(v.inputs), clock)
    expected = seqsim.expected_sequence(v.verilog_path, name, list(v.inputs), list(v.outputs), stim, workdir, clock)
    q = None
    for k, cyc in enumerate(stim):
        vals = {**cyc, clock: 1}
        for _ in (0, 1):                      # controls act at the start of the cycle, then the clock edge
            if clear and evaluate(clear, vals):
                q = 0
            elif preset and evaluate(preset, vals):
                q = 1
            elif _ == 1:
                q = evaluate(next_state, vals)
        if expected[k][out] in (0, 1):
            assert q == expected[k][out], (name, k, cyc)


def test_expanded_model_section_equals_lib(tmp_path):
    """The corner's models loaded from the expanded section give the same delay as `.lib <corner>`."""
    prep = R.prepare_cell("bs_inv_1", "core-boundary", tmp_path)
    c = corners.corner("core-boundary", "tt")
    lib = R.pdk_file(*corners.COMBINED_LIB)
    delays = []
    for models in (corners.model_lines(lib.read_text(), lib.parent, "tt"), [f".lib {lib} tt"]):
        env = D.Env(prep.spec, str(prep.netlist), prep.netlist_pins, c, models)
        d = env.deck("model check")
        b = D.arc_bench(d, env, "", D.arc_groups(prep.spec)[0], [0.06], {"Y": [7.0]}, 2.0)
        res = R.simulate(d, R.Ngspice(), tmp_path / f"m{len(delays)}", "m")
        delays.append(D.reduce_arc_bench(b, env, D.arc_groups(prep.spec)[0], 1, {"Y": [7.0]}, res)["Y"].delay)
    assert delays[0] == delays[1]


def test_settled_transient_leakage_equals_operating_point(tmp_path):
    """The flip-flop leakage method (a long Gear transient) agrees with the operating point on bs_inv_1."""
    prep = R.prepare_cell("bs_inv_1", "core-boundary", tmp_path)
    c = corners.corner("core-boundary", "tt")
    lib = R.pdk_file(*corners.COMBINED_LIB)
    env = D.Env(prep.spec, str(prep.netlist), prep.netlist_pins, c,
                corners.model_lines(lib.read_text(), lib.parent, "tt"))
    states = D.leakage_states(prep.spec)
    got = []
    for transient, options in ((False, S.SPICE_OPTIONS), (True, S.LEAKAGE_OPTIONS)):
        d = env.deck("leakage", options)
        b = D.leakage_bench(d, env, "", states, transient=transient)
        got.append(D.reduce_leakage(b, env, R.simulate(d, R.Ngspice(), tmp_path / str(transient), "l")))
    for (_, op), (_, tr) in zip(*got):
        assert tr["VPWR"] == pytest.approx(op["VPWR"], rel=0.02)


def test_extraction_is_reproducible(tmp_path):
    """Two extractions from different work folders give the same netlist (Magic orders and sums its
    parasitics by heap address unless run as signoff.extract._extract does)."""
    first = R.prepare_cell("bs_dcvsl_xor2_1", "core-boundary", tmp_path / "a")
    second = R.prepare_cell("bs_dcvsl_xor2_1", "core-boundary", tmp_path / "b" / "deeper_folder")
    assert first.netlist.read_text() == second.netlist.read_text()
