"""Unit tests of characterization (border_shift.char) without any simulator: cell descriptions from
hand-written Verilog, corners and the model section, deck text, measurements on hand-made waveforms,
searches, reducers, the Liberty writer and reader, and the checks with their damaged copies."""
import struct
from pathlib import Path

import pytest

from border_shift.char import checks as C
from border_shift.char import corners, decks as D, measure as M, settings as S, sta
from border_shift.char.liberty import CellResult, PinPower, TimingArc, library_text, num, parse_liberty, table_values
from border_shift.char.run import ArcState, search_list, state_arcs, states_differ
from border_shift.char.spec import (CellSpec, Check, CombArc, Flop, SpecError, Specify, combinational_arcs, complement_pairs,
                                    drive_multiple, evaluate, flop_from_specify, flop_next, function_expr,
                                    input_levels, parse_specify, reduced_table, vddh_domain_pins)

CASES = Path(__file__).parent / "cases" / "char"
MUX = {(a0, a1, s): {"X": a1 if s else a0} for a0 in (0, 1) for a1 in (0, 1) for s in (0, 1)}


# ---- cell description ---------------------------------------------------------------------------------
def test_parse_specify_flop():
    sp = parse_specify((CASES / "t_dffr.v").read_text())
    assert [(p.edge, p.related, p.outputs, p.data) for p in sp.paths] == [
        ("posedge", "CLK", ("Q",), "D"), ("negedge", "RN", ("Q",), "1'b0"), ("posedge", "SET", ("Q",), "1'b1")]
    assert [(c.kind, c.pin, c.pin_edge, c.related, c.related_edge) for c in sp.checks] == [
        ("setup", "D", None, "CLK", "posedge"), ("hold", "D", None, "CLK", "posedge"),
        ("recovery", "RN", "posedge", "CLK", "posedge"), ("removal", "RN", "posedge", "CLK", "posedge")]
    f = flop_from_specify(sp, ["Q"])
    assert (f.clock, f.clock_edge, f.next_state, f.clear, f.clear_level, f.preset, f.preset_level) == \
        ("CLK", "posedge", "D", "RN", 0, "SET", 1)
    assert flop_next(f, 1, {"D": 0, "RN": 0, "SET": 0}, False) == 0
    assert flop_next(f, 0, {"D": 0, "RN": 1, "SET": 1}, False) == 1
    assert flop_next(f, 0, {"D": 1, "RN": 1, "SET": 0}, True) == 1


def test_parse_specify_gate_and_domains():
    text = (CASES / "t_gate.v").read_text()
    sp = parse_specify(text)
    assert [(p.related, p.outputs) for p in sp.paths] == [("A", ("X", "X_N")), ("A_N", ("X", "X_N")), ("EN", ("X",))]
    assert vddh_domain_pins(text) == ["EN"]
    assert complement_pairs(["A", "A_N", "EN"]) == {"A": "A_N", "A_N": "A"}
    assert input_levels(["A", "A_N", "EN"], ["VGND", "VPWR"], ["EN"]) == {"A": "VDDL", "A_N": "VDDL", "EN": "VDDH"}
    assert input_levels(["A"], ["VGND", "VPWR"], []) == {"A": "VDDH"}
    with pytest.raises(SpecError):
        parse_specify("specify (A => ) = 1; endspecify")
    both = parse_specify("specify $setuphold(posedge CLK, D, 0.1, 0.1); $width(posedge CLK, 0.2); "
                         "$recrem(posedge RN, posedge CLK, 0.1, 0.1); endspecify").checks
    assert [(c.kind, c.pin, c.related) for c in both] == [("setup", "D", "CLK"), ("hold", "D", "CLK"),
                                                         ("recovery", "RN", "CLK"), ("removal", "RN", "CLK")]
    with pytest.raises(SpecError, match="cannot read specify statement"):
        parse_specify("specify $skew(posedge A, posedge B, 1); endspecify")


def test_combinational_arcs_mux():
    paths = parse_specify("specify (A0 => X) = 1; (S => X) = 1; endspecify").paths
    arcs = combinational_arcs(MUX, ["A0", "A1", "S"], paths)
    assert [(a.related, a.sense, a.side, a.conditional) for a in arcs] == [
        ("A0", "positive_unate", (("A1", 0), ("S", 0)), True), ("A0", "positive_unate", (("A1", 1), ("S", 0)), True),
        ("S", "positive_unate", (("A0", 0), ("A1", 1)), True), ("S", "negative_unate", (("A0", 1), ("A1", 0)), True)]
    buf = {(a0, a1): {"X": a0} for a0 in (0, 1) for a1 in (0, 1)}
    with pytest.raises(SpecError, match="does not depend"):
        combinational_arcs(buf, ["A0", "A1"], parse_specify("specify (A1 => X) = 1; endspecify").paths)


def test_function_expr_matches_tables():
    inputs = ["A0", "A1", "S"]
    f = function_expr(MUX, inputs, "X")
    for vec, out in MUX.items():
        assert evaluate(f, dict(zip(inputs, vec))) == out["X"]
    xor = {(a, b): {"X": a ^ b} for a in (0, 1) for b in (0, 1)}
    f = function_expr(xor, ["A", "B"], "X")
    assert all(evaluate(f, {"A": a, "B": b}) == a ^ b for a, b in xor)
    assert function_expr({(): {"HI": 1}}, [], "HI") == "1"
    assert function_expr({(): {"LO": 0}}, [], "LO") == "0"
    # undefined ('x') vectors are don't-cares: !A with A=1 undefined may simplify to "1"
    assert function_expr({(0,): {"Y": 1}, (1,): {"Y": "x"}}, ["A"], "Y") == "1"


def test_reduced_table_of_differential_gate():
    full = {}
    for a in (0, 1):
        for an in (0, 1):
            full[(a, an)] = {"X": a if a != an else "x"}
    red = reduced_table(full, ["A", "A_N"], {"A": "A_N", "A_N": "A"}, ["A"])
    assert red == {(0,): {"X": 0}, (1,): {"X": 1}}
    bad = dict(full)
    bad[(1, 0)] = {"X": "x"}
    with pytest.raises(SpecError):
        reduced_table(bad, ["A", "A_N"], {"A": "A_N", "A_N": "A"}, ["A"])


def test_drive_multiple():
    assert drive_multiple((2.6, 4.0), (0.65, 1.0)) == 4
    assert drive_multiple((1.3, 1.5), (0.65, 1.0)) == 1      # NOR: series PMOS counts once
    assert drive_multiple((0.42, 0.42), (0.65, 1.0)) == 1
    with pytest.raises(SpecError):
        drive_multiple((1, 1), (0, 1))


# ---- corners and models ----------------------------------------------------------------------------------
def test_corner_names():
    assert corners.corner("core-boundary", "tt").name == "tt_025C_1v80_lv1v25"
    assert corners.corner("io-boundary", "ss").name == "ss_025C_3v30_lv1v80"
    assert corners.corner("core-boundary", "tt_n40C").name == "tt_n040C_1v80_lv1v25"
    assert corners.corner("io-boundary", "tt_lvlow").name == "tt_025C_3v30_lv1v65"
    c = corners.corner("core-boundary", "ss")
    assert corners.lib_name("core-boundary", c) == "bs_core_boundary__ss_025C_1v80_lv1v25"
    assert corners.lib_path(Path("lib"), "io-boundary", c) == \
        Path("lib/io-boundary/bs_io_boundary__ss_025C_1v80_lv1v25.lib")
    with pytest.raises(corners.CornerError, match="unknown corner"):
        corners.corner("core-boundary", "nocorner")
    assert corners.corner_keys("tt, ss,tt") == ["tt", "ss"]
    with pytest.raises(corners.CornerError):
        corners.corner_keys(" , ")


def test_model_lines_expand_one_section():
    text = (CASES / "fake_combined.lib.spice").read_text()
    lines = corners.model_lines(text, Path("/pdk/combined"), "tt")
    assert lines == [".param mc_mm_switch=0", ".param corner_factor=1",
                     ".include /pdk/combined/continuous/parameters_fet_tt.spice",
                     ".include /pdk/combined/corners/tt.spice"]
    assert corners.model_lines(text, Path("/p"), "ss")[-1] == ".include /p/continuous/parameters_fet_ss.spice"
    with pytest.raises(corners.CornerError, match="not found"):
        corners.model_lines(text, Path("/p"), "ff")
    with pytest.raises(corners.CornerError, match="unknown model corner"):
        corners.model_lines(text, Path("/p"), "nocorner")


# ---- decks -----------------------------------------------------------------------------------------------
def inv_spec(config="core-boundary") -> CellSpec:
    return CellSpec("t_inv", config, "combinational", ["A", "Y"], ["A"], ["Y"], ["VGND", "VNB", "VPB", "VPWR"],
                    ["A", "Y", "VGND", "VNB", "VPB", "VPWR"], {"A": "VDDH"}, {}, {"Y": 1},
                    table={(0,): {"Y": 1}, (1,): {"Y": 0}},
                    comb_arcs=[CombArc("A", "Y", "negative_unate", ())], functions={"Y": "!A"})


def flop_spec() -> CellSpec:
    return CellSpec("t_ff", "core-boundary", "sequential", ["CLK", "D", "RN", "Q"], ["CLK", "D", "RN"], ["Q"],
                    ["VGND", "VPWR", "VDDL"], ["CLK", "D", "RN", "Q", "VGND", "VPWR", "VDDL"],
                    {"CLK": "VDDL", "D": "VDDL", "RN": "VDDH"}, {}, {"Q": 1},
                    flop=Flop("CLK", "posedge", "D", "Q", clear="RN", clear_level=0), functions={"Q": "IQ"})


def env_of(spec, key="tt"):
    return D.Env(spec, "/cells/t.spice", spec.netlist_pins, corners.corner(spec.config, key), [".lib models tt"])


def test_edges_and_pwl():
    w = D.edges(0, [(1.0, 1, 0.06), (2.0, 0, 0.06)], 1.8)
    assert w == [(0.0, 0.0), (0.95, 0.0), (1.05, 1.8), (1.95, 1.8), (2.05, 0.0)]
    assert D.pwl(w) == "PWL(0n 0 0.95n 0 1.05n 1.8 1.95n 1.8 2.05n 0)"
    with pytest.raises(D.DeckError, match="overlaps"):
        D.edges(0, [(1.0, 1, 0.6), (1.2, 0, 0.6)], 1.8)
    assert S.full_ramp_ns(0.6) == pytest.approx(1.0)


def test_deck_text_alters_every_point():
    env = env_of(inv_spec())
    d = env.deck("test")
    b = D.arc_bench(d, env, "A0.", D.arc_groups(env.spec)[0], [0.01, 0.1], {"Y": [1.0, 2.0]}, 2.0)
    text = d.text("run")
    assert len(d.points) == 4 and text.count("\ntran ") == 4 and text.count("write run_") == 4
    assert "Xx A Y 0 0 x_vpwr x_vpwr t_inv".replace("A Y", "x_a x_y") in text
    assert "Vx_vpwr x_vpwr 0 DC 1.8" in text and ".temp 25" in text and S.SPICE_OPTIONS in text
    assert "alter cx_l_y = 2f" in text and "alter @vx_i_a[pwl] = [ 0n 0 0.05n 0" in text
    assert "tran 0.081n 4.05n" in text                       # step = run length / STEPS_PER_RUN
    plain = [l for l in text.splitlines() if l.startswith("alter @vx_i_a")]
    d.ramp_step_ns = 0.05                                    # a search deck: points along every ramp
    dense = [l for l in d.text("run").splitlines() if l.startswith("alter @vx_i_a")]
    assert dense[0] == plain[0] and len(dense[2].split()) == len(plain[2].split()) + 2 * 2 * 3  # 0.167 ns ramps
    assert D.densify([(0.0, 0.0), (1.0, 0.0), (2.0, 1.0)], 0.3) == [
        (0.0, 0.0), (1.0, 0.0), (1.25, 0.25), (1.5, 0.5), (1.75, 0.75), (2.0, 1.0)]
    assert ".save v(x_y)" in text and ".save i(vx_vpwr)" in text
    assert ("A0.k1_1.Y.0.end", 0.0) in b.settle_checks and ("A0.k1_1.Y.1.end", 1.8) in b.settle_checks
    assert set(d.keys) >= {"A0.k0_0.Y.0.delay", "A0.k0_0.Y.1.trans", "A0.k0_0.0.Q.vpwr", "A0.k0_0.0.I.vpwr"}
    with pytest.raises(D.DeckError, match="shorter"):
        D.arc_bench(env.deck("x"), env, "", D.arc_groups(env.spec)[0], [1.5], {"Y": [1.0]}, 2.0)


def test_start_point_complement_and_errors():
    spec = inv_spec()
    spec.inputs, spec.pins = ["A", "A_N"], ["A", "A_N", "Y"]
    spec.netlist_pins = ["A", "A_N", "Y", "VGND", "VPWR"]
    spec.complement = {"A": "A_N", "A_N": "A"}
    spec.input_level = {"A": "VDDL", "A_N": "VDDL"}
    env = env_of(spec)
    d = env.deck("t")
    D.start_point(d, env, "p", {"A": D.edges(0, [(1, 1, 0.06)], 1.25)}, {}, {"Y": 1}, 3)
    assert d.points[0].sources["A_N"] == [(0.0, 1.25), (0.95, 1.25), (1.05, 0.0)]
    D.start_point(d, env, "q", {}, {"A": 1}, {}, 3)
    assert d.points[1].sources == {"A": [(0.0, 1.25)], "A_N": [(0.0, 0.0)]}
    spec.complement = {}
    with pytest.raises(D.DeckError, match="no stimulus"):
        D.start_point(d, env, "r", {}, {"A": 1}, {}, 3)
    spec.netlist_pins = ["A", "A_N", "Y", "VGND", "BULK"]
    env = env_of(spec)
    with pytest.raises(D.DeckError, match="neither a supply"):
        D.start_point(env.deck("t"), env, "r", {}, {"A": 1, "A_N": 0}, {}, 3)


def test_reduce_arc_bench_energy_bookkeeping():
    env = env_of(inv_spec())
    d = env.deck("t")
    group = D.arc_groups(env.spec)[0]
    b = D.arc_bench(d, env, "", group, [0.01], {"Y": [10.0]}, 2.0)
    # input rises (edge 0): Y falls; input falls (edge 1): Y rises and the rail delivers C V^2 more
    res = {"k0_0.Y.0.delay": 20e-12, "k0_0.Y.0.trans": 15e-12, "k0_0.Y.1.delay": 30e-12,
           "k0_0.Y.1.trans": 25e-12, "k0_0.0.Q.vpwr": -5e-15, "k0_0.0.I.vpwr": -1e-9,
           "k0_0.1.Q.vpwr": -(10e-15 * 1.8 + 8e-15), "k0_0.1.I.vpwr": -1e-9}
    t = D.reduce_arc_bench(b, env, group, 1, {"Y": [10.0]}, res)["Y"]
    assert t.delay == {"rise": [[30e-12]], "fall": [[20e-12]]}
    leak = 1e-9 * (2.0 - D.END_GAP_NS) * 1e-9
    assert t.energy["fall"]["vpwr"][0][0] == pytest.approx(1.8 * (5e-15 - leak))
    assert t.energy["rise"]["vpwr"][0][0] == pytest.approx(1.8 * (18e-15 + 8e-15 - leak) - 10e-15 * 1.8 ** 2)


def test_flop_benches_and_leakage_states():
    spec = flop_spec()
    env = env_of(spec)
    states = D.leakage_states(spec)
    assert len(states) == 12                               # 8 vectors, Q free only while RN = 1
    assert all(s.q == 0 for s in states if dict(s.inputs)["RN"] == 0)
    d = env.deck("t", S.LEAKAGE_OPTIONS)
    b = D.leakage_bench(d, env, "L.", states)
    assert "method=gear" in d.text() and len(b.settle_checks) == 12
    res = {f"L.s{n}.I.{r}": -1e-12 for n in range(12) for r in ("vpwr", "vddl")}
    leak = D.reduce_leakage(b, env, res)
    assert leak[0][1] == {"VPWR": pytest.approx(1.8e-12), "VDDL": pytest.approx(1.25e-12)}
    d = env.deck("t")
    D.clock_bench(d, env, "C.", [0.01], [1.0], 2.0)
    clk = d.points[0].sources["CLK"]
    assert max(v for _, v in clk) == 1.25 and d.points[0].sources["RN"] == [(0.0, 1.8)]
    assert D.flop_idle_levels(spec) == {"RN": 1}


def test_search_bench_expectations():
    spec = flop_spec()
    env = env_of(spec)
    d = env.deck("t")
    s_setup = D.Search("setup", "D", 1, 0.01, 0.01, 1.0, "setup")
    s_hold = D.Search("hold", "D", 1, 0.01, 0.01, 75.0, "hold")
    s_rec = D.Search("recovery", "RN", 1, 0.01, 0.01, 1.0, "rec")
    s_rem = D.Search("removal", "RN", 1, 0.01, 0.01, 1.0, "rem")
    s_w = D.Search("width_async", "RN", 1, 0.01, 0.01, 1.0, "w")
    s_low = D.Search("width_clock_off", "CLK", 0, 0.15, 0.01, 1.0, "low pulse capturing 0")
    b = D.search_bench(d, env, "", [(s_setup, 0.5), (s_hold, 0.2), (s_rec, 0.3), (s_rem, 0.3), (s_w, 1.0),
                                    (s_low, 0.4)], 10)
    out = D.Outcome
    assert b.meta["expected"] == {"t0": out(1, 1), "t1": out(0, 1), "t2": out(1, 1), "t3": out(0, 0),
                                  "t4": out(0, 1), "t5": out(0, 1)}
    d_wave = d.points[0].sources["D"]
    assert d_wave[1][0] == pytest.approx(40 - 0.5 - S.full_ramp_ns(0.01) / 2)   # D 50 % at tc - x
    assert "t0.tcq" in d.points[0].measures and "t4.tcq" not in d.points[4].measures
    assert d.points[1].loads_ff == {"Q": 75.0}                   # each search has its own load
    clk = d.points[0].sources["CLK"]
    assert clk[-1][1] == 0.0 and clk[-2][0] > 40                 # the inactive edge after the capture
    low = d.points[5]
    assert low.sources["D"][0][1] == 1.25 and low.sources["D"][-1][1] == 0.0   # Q = 1 first, then D = 0
    assert isinstance(low.measures["t5.cross"], M.Crossings)
    assert s_low.narrowest_ns() == pytest.approx(S.full_ramp_ns(0.15) * 1.001)
    assert s_w.narrowest_ns() == pytest.approx(S.full_ramp_ns(0.01) * 1.001)


def test_search_list_covers_polarities_and_slews():
    spec = flop_spec()
    spec.specify = Specify((), (Check("setup", "D", None, "CLK", "posedge"), Check("hold", "D", None, "CLK", "posedge"),
                                Check("recovery", "RN", "posedge", "CLK", "posedge")))
    slews = S.SLEWS_NS["core-boundary"]
    found = search_list(spec, slews, 75.0)
    assert {s.load_ff for s in found} == {75.0} and all(s.label.endswith("load75") for s in found)
    # setup, hold: 2 values x 9; recovery: 9; clock pulses: 3 slews x 2 levels x 2 data; clear pulse: 3 slews
    assert len(found) == 18 + 18 + 9 + 12 + 3
    assert {(s.kind, s.value) for s in found if s.kind == "width_async"} == {("width_async", 1)}   # RN idles high
    widths = [s for s in found if s.kind == "width_clock_off"]
    assert {s.value for s in widths} == {0, 1} and {s.clock_slew for s in widths} == {0.01, 0.15, 1.5}


def test_right_data_and_pushout():
    s = D.Search("setup", "D", 1, 0.01, 0.01, 1.0, "setup")
    once = D.Outcome(1, 1)
    ok = {"p.end": 1.8, "p.tcq": 1.05e-10, "p.cross": 1.0}
    assert D.pushout(s, ok, "p", once, 1.8, 1e-10) == pytest.approx(1 / 1.1 - 1 / 1.05)
    assert D.pushout(s, {**ok, "p.end": 0.0}, "p", once, 1.8, 1e-10) == pytest.approx(1 / 1.1)
    # Q moved, came back and moved again: it ends right but did not stay, so the data is wrong
    assert D.pushout(s, {**ok, "p.cross": 3.0}, "p", once, 1.8, 1e-10) == pytest.approx(1 / 1.1)
    w = D.Search("width_clock_on", "CLK", 1, 0.01, 0.01, 1.0, "w")
    assert D.pushout(w, {"p.end": 0.0, "p.cross": 0.0}, "p", once, 1.8, None) is None
    assert D.pushout(w, {"p.end": 1.8, "p.cross": 1.0}, "p", once, 1.8, None) == -1.0
    rem = D.Search("removal", "RN", 1, 0.01, 0.01, 1.0, "rem")
    assert D.pushout(rem, {"p.end": 0.0, "p.cross": 2.0}, "p", D.Outcome(0, 0), 1.8, None) is None


def test_pushout_and_bracket_converge():
    # a synthetic flop: tcq = 100 ps + 10 ps^2 / (x - 0.1 ns); fails below 0.1 ns; limit where tcq = 110 ps -> x = 1.1 ns
    def g(x):
        if x <= 0.1:
            return 1 / 1.1
        return 1 / 1.1 - 0.1 / (0.1 + 0.01 / (x - 0.1))
    b = D.update(D.Bracket(-3.0, 6.0, None, g(6.0)), -3.0, g(-3.0))
    rounds = 0
    while not b.done(0.002):
        x = D.next_trial(b)
        assert b.lo < x < b.hi
        b = D.update(b, x, g(x))
        rounds += 1
    assert D.passes(g(b.hi)) and b.hi == pytest.approx(1.1, abs=0.003) and rounds < 20


def test_state_arcs_take_the_worst_state():
    fast = ArcState("!CLK", {"fall": [[1e-10, 2e-10]]}, {"fall": [[5e-11, 6e-11]]}, {"VPWR": {"fall": [[1e-15, 1e-15]]}})
    slow = ArcState("CLK", {"fall": [[1.7e-10, 1.9e-10]]}, {"fall": [[5e-11, 7e-11]]}, {"VPWR": {"fall": [[2e-15, 2e-15]]}})
    arcs = state_arcs("Q", "RN", "clear", "positive_unate", [fast, slow])
    top = arcs[0]
    assert top.when is None and top.power is None and top.timed
    assert top.delay == {"fall": [[1.7e-10, 2e-10]]} and top.transition == {"fall": [[5e-11, 7e-11]]}
    assert [(a.when, a.timed) for a in arcs[1:]] == [("!CLK", True), ("CLK", True)]
    # states within the tolerance: power per state only, no per-state timing groups
    near = ArcState("CLK", {"fall": [[1.01e-10, 2e-10]]}, {"fall": [[5e-11, 6e-11]]}, {"VPWR": {"fall": [[2e-15, 2e-15]]}})
    assert not states_differ([fast, near]) and states_differ([fast, slow])
    arcs = state_arcs("Q", "RN", "clear", "positive_unate", [fast, near])
    assert [(a.when, a.timed, a.power is not None) for a in arcs] == [(None, True, False), ("!CLK", False, True),
                                                                      ("CLK", False, True)]
    single = ArcState(None, {"fall": [[1e-10]]}, {"fall": [[1e-11]]}, None)
    assert len(state_arcs("Y", "A", "combinational", "negative_unate", [single])) == 1


def test_pin_power_states_and_bench():
    spec = flop_spec()
    states = D.pin_power_states(spec)
    assert [(s.pin, s.when("Q")) for s in states] == [
        ("D", "!CLK&!Q"), ("D", "!CLK&Q"), ("D", "CLK&!Q"), ("D", "CLK&Q"), ("RN", "!CLK&!Q"), ("RN", "CLK&!Q")]
    env = env_of(spec)
    d = env.deck("t")
    b = D.pin_power_bench(d, env, "I.", states, [0.01], 2.0)
    data_high_q = d.points[3].sources                            # D with CLK high and Q = 1: D falls first
    assert data_high_q["D"][0][1] == 1.25 and data_high_q["D"][2][1] == 0.0
    assert data_high_q["CLK"][-1][1] == 1.25                     # the clock stays high
    assert ("I.s3_0.Q.end", 1.8) in b.settle_checks
    res = {}
    for n in range(len(states)):
        for k in ("first", "second"):
            res[f"I.s{n}_0.{k}.Q.vpwr"], res[f"I.s{n}_0.{k}.I.vpwr"] = -1e-14, 0.0
            res[f"I.s{n}_0.{k}.Q.vddl"], res[f"I.s{n}_0.{k}.I.vddl"] = -2e-14 if k == "first" else -1e-14, 0.0
        res[f"I.s{n}_0.Q.before"] = res[f"I.s{n}_0.Q.end"] = 0.0
    power = D.reduce_pin_power(b, env, res)
    when, pg, tabs = power["D"][0]
    assert (when, pg) == ("!CLK&!Q", "VPWR") and tabs["rise"] == [pytest.approx(1.8e-14)]
    vddl = [t for w, g, t in power["D"] if g == "VDDL" and w == "!CLK&Q"][0]
    assert vddl["fall"] == [pytest.approx(2.5e-14)] and vddl["rise"] == [pytest.approx(1.25e-14)]
    res["I.s0_0.Q.end"] = 1.8
    with pytest.raises(D.DeckError, match="moved"):
        D.reduce_pin_power(b, env, res)


def test_pin_power_states_of_a_differential_gate():
    nand = {(a, b): {"X": 1 - (a & b)} for a in (0, 1) for b in (0, 1)}
    arcs = combinational_arcs(nand, ["A", "B"], parse_specify("specify (A => X) = 1; (B => X) = 1; endspecify").paths)
    spec = CellSpec("t_nand", "core-boundary", "combinational", ["A", "A_N", "B", "B_N", "X"], ["A", "A_N", "B", "B_N"],
                    ["X"], ["VGND", "VPWR"], ["A", "A_N", "B", "B_N", "X", "VGND", "VPWR"],
                    {p: "VDDL" for p in ("A", "A_N", "B", "B_N")}, complement_pairs(["A", "A_N", "B", "B_N"]),
                    {"X": 1}, comb_arcs=arcs)
    states = D.pin_power_states(spec)
    assert [(s.pin, s.when(None)) for s in states] == [("A", "!B"), ("B", "!A")]
    env = env_of(spec)
    b = D.pin_power_bench(env.deck("t"), env, "I.", states, [0.01], 2.0)
    res = {f"I.s{n}_0.{k}.I.vpwr": 0.0 for n in range(2) for k in ("first", "second")}
    res.update({f"I.s{n}_0.first.Q.vpwr": -1e-14 for n in range(2)})      # the pin's rise
    res.update({f"I.s{n}_0.second.Q.vpwr": -3e-14 for n in range(2)})     # the pin's fall
    res.update({f"I.s{n}_0.X.{w}": 1.8 for n in range(2) for w in ("before", "end")})
    power = D.reduce_pin_power(b, env, res)
    assert set(power) == {"A", "A_N", "B", "B_N"}
    a, a_n = power["A"][0][2], power["A_N"][0][2]
    assert a["rise"] == [pytest.approx(0.9e-14)] and a["fall"] == [pytest.approx(2.7e-14)]   # shared equally
    assert a_n["rise"] == a["fall"] and a_n["fall"] == a["rise"]          # A_N rises when A falls
    d = env.deck("t")
    D.pin_power_bench(d, env, "I.", states[:1], [0.01], 2.0)
    assert [v for _, v in d.points[0].sources["A"]][1:] == [0.0, 1.25, 1.25, 0.0, 0.0, 1.25, 1.25, 0.0]  # warm-up toggle


# ---- measurements --------------------------------------------------------------------------------------------
def test_measure_primitives():
    t = [0.0, 1.0, 2.0, 3.0]
    y = [0.0, 0.0, 2.0, 2.0]
    assert M.value_at(t, y, 1.5) == 1.0 and M.value_at(t, y, 4.0) is None
    assert M.crossing(t, y, 1.0, True, 0.0) == pytest.approx(1.5)
    assert M.crossing(t, y, 1.0, False, 0.0) is None
    assert M.crossing(t, y, 1.0, True, 1.6) is None              # already above at 'after'
    assert M.integral(t, y, 0.0, 3.0) == pytest.approx(3.0)
    assert M.integral(t, y, 1.5, 2.5) == pytest.approx(0.75 + 1.0)
    # a smooth edge sampled coarsely: the cubic crossing is much closer than a straight line
    import math
    ts = [k * 0.3 for k in range(12)]
    ys = [math.tanh(v - 1.7) for v in ts]
    exact = 1.7 + math.atanh(0.6)
    assert abs(M.crossing(ts, ys, 0.6, True, 0.0) - exact) < 0.01
    waves = {"time": [0.0, 1e-9, 2e-9, 3e-9], "v(a)": [0.0, 0.5, 1.0, 1.0], "v(b)": [0.0, 0.0, 0.5, 1.0]}
    d = M.evaluate(M.Between(M.Cross("v(a)", 0.5, True, 0), M.Cross("v(b)", 0.5, True, 0)), waves)
    assert d == pytest.approx(1e-9)
    assert M.evaluate(M.Average("v(a)", 2.0, 3.0), waves) == pytest.approx(1.0)
    with pytest.raises(M.RawError, match="not saved"):
        M.evaluate(M.At("v(c)", 1.0), waves)


def _raw(names, rows):
    head = ["Title: t", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(rows)}", "Variables:"] + [f"\t{k}\t{n}\tvoltage" for k, n in enumerate(names)]
    data = b"".join(struct.pack(f"{len(names)}d", *r) for r in rows)
    return ("\n".join(head) + "\nBinary:\n").encode() + data


def test_read_raw():
    data = _raw(["time", "v(X_A)", "i(vx)"], [(0.0, 1.0, -1e-6), (1e-9, 0.5, 2e-6)])
    w = M.read_raw(data)
    assert w == {"time": [0.0, 1e-9], "v(x_a)": [1.0, 0.5], "i(vx)": [-1e-6, 2e-6]}
    with pytest.raises(M.RawError, match="truncated"):
        M.read_raw(data[:-8])
    with pytest.raises(M.RawError, match="Binary"):
        M.read_raw(b"Title: t\nValues:\n")


def test_parse_results_from_ngspice_output():
    res = D.parse_results((CASES / "ngspice_results.txt").read_text())
    assert res == {"L.s0.I.vpwr": -1.913e-12, "L.s1.I.vpwr": None, "L.s2.I.vpwr": 2.5e-10}
    assert D.missing_keys(["L.s0.I.vpwr", "L.s1.I.vpwr", "L.s9"], res) == ["L.s1.I.vpwr", "L.s9"]
    assert D.unsettled({"a": 1.79, "b": 1.0}, [("a", 1.8), ("b", 1.8), ("c", 0.0)], 1.8) == ["b", "c"]


# ---- Liberty -----------------------------------------------------------------------------------------------------
def test_liberty_reader_on_hand_written_file():
    lib = parse_liberty((CASES / "small.lib").read_text())
    assert lib.kind == "library" and lib.args == ["small"]
    assert [v for k, v in lib.attrs if k == "voltage_map"] == [("VPWR", "1.8"), ("VGND", "0")]
    cell = C.cells(lib)["inv"]
    assert cell.attr("area") == "5.8608"
    i1, i2, rows = table_values(C.pins(cell)["Y"].all("timing")[0].find("cell_rise"))
    assert (i1, i2, rows) == ([0.01, 0.1], [0.001, 0.01], [[0.02, 0.12], [0.04, 0.14]])
    assert C.interpolate(i1, i2, rows, 0.055, 0.0055) == pytest.approx(0.08)
    with pytest.raises(ValueError):
        C.interpolate(i1, i2, rows, 0.2, 0.005)


def test_num_format():
    assert num(-0.0) == "0" and num(-1e-20 * 0) == "0" and num(0.0236961) == "0.023696" and num(1.5) == "1.5"


def _inv_result(spec):
    g = [[1e-11 * (1 + i + j) for j in range(2)] for i in range(2)]
    e = [[1e-15 * (1 + i) for j in range(2)] for i in range(2)]
    r = CellResult(spec, 5.86, "abc", [0.01, 0.1], {"Y": [1.0, 10.0]})
    r.pin_caps = {"A": (3e-15, 3.2e-15)}
    r.leakage = [(D.State((("A", 0),)), {"VPWR": 1e-9}), (D.State((("A", 1),)), {"VPWR": 3e-9})]
    r.arcs = [TimingArc("Y", "A", "combinational", "negative_unate", None, {"rise": g, "fall": g},
                        {"rise": g, "fall": g}, {"VPWR": {"rise": e, "fall": e}})]
    return r


def test_library_text_round_trip():
    spec = inv_spec()
    header = {"versions": {"ngspice": "ngspice-45", "magic": "magic 8"}, "pdk": {}}
    c = corners.corner("core-boundary", "tt")
    text = library_text("core-boundary", c, [_inv_result(spec)], header)
    lib = parse_liberty(text)
    cell = C.cells(lib)["t_inv"]
    assert cell.attr("cell_leakage_power") == "2"                      # mean of 1 and 3 nW
    assert C.pg_pins(cell)["VPWR"].attr("related_bias_pin") == "VPB"
    assert C.pg_pins(cell)["VGND"].attr("related_bias_pin") == "VNB"
    y = C.pins(cell)["Y"]
    assert y.attr("function") == "!A" and y.attr("max_capacitance") == "0.01"
    assert y.attr("power_down_function") == "!VPWR + VGND"
    i1, i2, rows = table_values(y.all("timing")[0].find("cell_rise"))
    assert i2 == [0.001, 0.01] and rows[1][1] == pytest.approx(0.03)
    ip = y.all("internal_power")[0]
    assert table_values(ip.find("rise_power"))[2][1][0] == pytest.approx(0.002)     # pJ
    assert C.pins(cell)["A"].attr("capacitance") == "0.0031"
    assert ("VDDL", "1.25") in [v for k, v in lib.attrs if k == "voltage_map"]
    assert C.compare_libraries(text, text) == []


def test_level_shifter_attributes():
    spec = inv_spec()
    spec.supplies = ["VGND", "VNB", "VPB", "VPWR", "VDDL"]
    spec.input_level = {"A": "VDDL"}
    header = {"versions": {"ngspice": "n", "magic": "m"}, "pdk": {}}
    text = library_text("core-boundary", corners.corner("core-boundary", "tt"), [_inv_result(spec)], header)
    cell = C.cells(parse_liberty(text))["t_inv"]
    assert cell.attr("is_level_shifter") == "true" and cell.attr("level_shifter_type") == "LH"
    a = C.pins(cell)["A"]
    assert a.attr("level_shifter_data_pin") == "true" and a.attr("input_signal_level") == "VDDL"
    assert a.attr("related_power_pin") == "VDDL" and a.attr("input_voltage_range") == ("1.15", "1.8")
    assert C.pins(cell)["Y"].attr("power_down_function") == "!VDDL + !VPWR + VGND"
    assert C.pg_pins(cell)["VPWR"].attr("std_cell_main_rail") == "true"
    assert C.pg_pins(cell)["VDDL"].attr("std_cell_main_rail") == "false"


# ---- checks and their damaged copies -------------------------------------------------------------------------------
def _lib_text():
    header = {"versions": {"ngspice": "n", "magic": "m"}, "pdk": {}}
    return library_text("core-boundary", corners.corner("core-boundary", "tt"), [_inv_result(inv_spec())], header)


def test_damaged_delay_fails_the_resim_check():
    text = _lib_text()
    cell = C.cells(parse_liberty(text))["t_inv"]
    t = C.find_timing(cell, "Y", "A", None)
    i1, i2, rows = table_values(t.find("cell_rise"))
    x, y = 0.0325, 0.00325
    good = {"cell_rise": C.interpolate(i1, i2, rows, x, y)}
    assert C.resim_failures(good, {"cell_rise": good["cell_rise"] * 1.05}) == []
    bad = parse_liberty(C.damage_delay(text, "t_inv", "Y", "A", None, index=(0, 0)))
    tb = C.find_timing(C.cells(bad)["t_inv"], "Y", "A", None)
    damaged = {"cell_rise": C.interpolate(*table_values(tb.find("cell_rise")), x, y)}
    assert C.resim_failures(damaged, {"cell_rise": good["cell_rise"]})
    assert C.resim_failures(good, {"cell_rise": None}) == ["cell_rise: not re-simulated"]
    assert len(C.compare_libraries(text, C.damage_delay(text, "t_inv", "Y", "A", None, index=(0, 0)))) == 1


def test_resim_point_lies_between_table_points():
    i1, i2 = [0.01, 0.025, 0.06, 0.15, 0.35], [1, 2, 3, 4, 5]
    x, y = C.resim_point(i1, i2)
    assert 0.15 < x < 0.35 and 4 < y < 5 and x == pytest.approx(0.2)


def test_energy_check_and_unit_error():
    text = _lib_text()
    assert C.energy_failures(parse_liberty(text), 1.8) == []       # 2 fJ internal at 10 fF: 1.06 x C V^2
    assert C.energy_failures(parse_liberty(C.scale_internal_power(text, 1000)), 1.8)
    assert C.energy_failures(parse_liberty(C.scale_internal_power(text, -100)), 1.8)


# ---- OpenSTA scripts and logs -------------------------------------------------------------------------------------
def test_sta_netlist_script_and_logs():
    cells = {"inv": {"A": ("input", False), "Y": ("output", False)},
             "ff": {"CLK": ("input", True), "D": ("input", False), "Q": ("output", False)}}
    v = sta.netlist_text(cells)
    assert "module top (clk, inv__A, inv__Y, ff__D, ff__Q);" in v
    assert "ff u_ff (.CLK(clk), .D(ff__D), .Q(ff__Q));" in v
    script = sta.script_text(Path("/l.lib"), Path("/n.v"), cells)
    assert "report_checks -through [get_pins u_ff/Q]" in script and script.index("STA_READ_DONE") < \
        script.index("read_verilog")
    assert sta.paths_found((CASES / "sta_report.log").read_text()) == {"u_inv/Y": True, "u_tie/HI": False}
    assert sta.read_warnings((CASES / "sta_report.log").read_text()) == []
    assert len(sta.read_warnings((CASES / "sta_warn.log").read_text())) == 1
    lib = parse_liberty((CASES / "small.lib").read_text())
    assert sta.timed_cells(lib) == {"inv": {"A": ("input", False), "Y": ("output", False)}}


# ---- the command's errors ----------------------------------------------------------------------------------------
def test_char_refuses_bad_input(tmp_path, capsys, monkeypatch):
    from border_shift.cli import main
    out = ["--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")]
    with pytest.raises(SystemExit) as exc:
        main(["char", "--cells", "bs_nope"] + out)
    assert "unknown cell bs_nope" in str(exc.value)
    with pytest.raises(SystemExit):
        main(["char", "bs_inv_1", "--config", "noconfig"] + out)
    assert "invalid choice: 'noconfig'" in capsys.readouterr().err
    assert main(["char", "bs_inv_1", "--corners", "tt,nocorner"] + out) == 2
    assert "unknown corner 'nocorner'" in capsys.readouterr().err
    monkeypatch.setenv("PATH", str(tmp_path))                 # no ngspice (nor anything else) on PATH
    with pytest.raises(SystemExit) as exc:
        main(["char", "bs_inv_1", "--corners", "tt"] + out)
    assert "required tool 'ngspice' not found" in str(exc.value)
    assert not (tmp_path / "lib").exists()


def test_left_out_reason_has_no_paths():
    from border_shift.char.run import left_out_reason
    msg = ("bs_x tt: setup D rise clk6 pin0 fails even at 6.0 ns (/work/a/build/search_r0); widen settings.X\n"
           "second line")
    assert left_out_reason(msg) == "bs_x tt: setup D rise clk6 pin0 fails even at 6.0 ns; widen settings.X"
