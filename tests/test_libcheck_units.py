"""Pure parts of the independent Liberty checker (border_shift.libcheck): reader, benches, deck
text, judging on hand-made waveforms, damaged copies.  No tool runs here."""
import re
from pathlib import Path

import pytest

import libcheck_damage as dmg
from border_shift.libcheck import benches as B
from border_shift.libcheck import judge as J
from border_shift.libcheck import liberty as L
from border_shift.libcheck import plan as P
from border_shift.libcheck import settings as S
from border_shift.libcheck import run
from border_shift.libcheck.run import config_of, failure_lines, netlist_sha

ROOT = Path(__file__).resolve().parents[1]
MINI = ROOT / "tests" / "cases" / "libcheck" / "mini.lib"
CORE = ROOT / "lib" / "core-boundary" / "bs_core_boundary__tt_025C_1v80_lv1v25.lib"
IO = ROOT / "lib" / "io-boundary" / "bs_io_boundary__tt_025C_3v30_lv1v80.lib"
FLOPS = ("bs_dfrtp_1", "bs_lcff_cpn_1", "bs_lcff_cpn_2", "bs_lcff_phl_1", "bs_lcff_slls_1")


# ---- reader ----------------------------------------------------------------------------------
def test_reads_corner_thresholds_and_sequential_cells_of_the_committed_files():
    for path, vpwr, vddl in ((CORE, 1.8, 1.25), (IO, 3.3, 1.8)):
        lib = L.load(path)
        assert lib.section == "tt" and lib.temperature == 25
        assert lib.voltages["VPWR"] == vpwr and lib.voltages["VDDL"] == vddl
        assert sorted(lib.cells) == list(FLOPS)
        assert "bs_inv_1" in lib.other_cells
        assert lib.full_ramp(0.15) == pytest.approx(0.25)
        cpn = lib.cells["bs_lcff_cpn_1"]
        assert lib.swing(cpn.pins["CLK"]) == vddl and lib.swing(cpn.pins["D"]) == vddl
        dff = lib.cells["bs_dfrtp_1"]
        assert lib.swing(dff.pins["D"]) == vpwr and dff.clear == "!RESET_B"
    assert config_of(L.load(CORE)) == "core-boundary" and config_of(L.load(IO)) == "io-boundary"


def test_reads_a_hold_table_at_its_index():
    cpn = L.load(CORE).cells["bs_lcff_cpn_1"]
    hold = [t for t in cpn.pins["D"].timings if t.timing_type == "hold_rising"][0]
    tab = hold.tables["rise_constraint"]
    assert tab.index_1 == (0.01, 0.15, 1.5) and tab.index_2 == (0.01, 0.15, 1.5)
    row = re.search(r'"hold_rising";\s*rise_constraint[^{]*\{[^}]*?values \( \\\s*"[^"]*", \\\s*"([^"]*)"',
                    CORE.read_text().split('cell ("bs_lcff_cpn_1")')[1]).group(1)
    assert tab.at(1, 1) == float(row.split(",")[1])         # the text's middle row, middle column


def test_reads_both_pulse_width_forms_when_groups_and_pin_power():
    lib = L.load(MINI)
    assert list(lib.cells) == ["ff_kit"]
    cell = lib.cells["ff_kit"]
    clk = cell.pins["CLK"]
    mpw = [t for t in clk.timings if t.timing_type == "min_pulse_width"][0]
    assert mpw.tables["rise_constraint"].index_1 == (0.01, 0.15, 1.5)
    assert mpw.tables["fall_constraint"].index_1 == (0.01, 0.15, 1.5)  # from the template
    assert [mpw.tables["fall_constraint"].at(k) for k in range(3)] == [0.25, 0.35, 1.1]
    assert cell.pins["RESET_B"].mpw_scalar == {"low": 0.28}
    values = P._mpw_values(lib, clk)
    assert values["high"] == [(0.01, 0.2), (0.15, 0.3), (1.5, 0.9)]
    assert P._mpw_values(lib, cell.pins["RESET_B"])["low"] == [(0.01, 0.28)]
    (power,) = cell.pins["D"].powers
    assert power.pg_pin == "VPWR" and L.when_state(power.when) == {"CLK": 1, "Q": 0}
    clears = [t for t in cell.pins["Q"].timings if t.timing_type == "clear"]
    assert [t.when for t in clears] == ["CLK&D", None]
    setup = [t for t in cell.pins["D"].timings if t.timing_type == "setup_rising"][0]
    assert setup.tables["rise_constraint"].values == ((0.1, 0.2), (0.3, 0.4))


@pytest.mark.parametrize("text, message", [
    ('/* library section \'tt\' */\nlibrary (x) {\n  cell (a) {\n', "line 3: group cell (a) not closed"),
    ('/* library section \'tt\' */\nlibrary (x) {\n  nom_temperature : ;\n}\n', "line 3: attribute nom_temperature has no value"),
    ('/* library section \'tt\' */\nlibrary (x) {\n  a : "b;\n}\n', "line 3: unbalanced quote"),
    ('library (x) {\n  nom_temperature : 25;\n}\n', "names no model section"),
    ('/* library section \'tt\' */\ncell (x) {\n}\n', "line 2: expected 'library (...)'"),
])
def test_malformed_liberty_gives_one_line_errors(text, message):
    with pytest.raises(L.LibertyError) as exc:
        L.read_library(text)
    assert message in str(exc.value) and "\n" not in str(exc.value)


def test_a_table_of_the_wrong_size_is_an_error():
    text = MINI.read_text().replace('values ("0.3, 0.5", "0.35, 0.55", "0.6, 0.8");',
                                    'values ("0.3, 0.5", "0.35, 0.55", "0.6");', 1)
    with pytest.raises(L.LibertyError, match="values are not 3 rows of 2"):
        L.read_library(text)


def test_missing_file_and_bad_when():
    with pytest.raises(L.LibertyError, match="no such Liberty file"):
        L.load(ROOT / "nokit.lib")
    with pytest.raises(L.LibertyError, match="only conjunctions"):
        L.when_state("CLK|D")


# ---- benches -----------------------------------------------------------------------------------
def _cross50(wave: B.Wave):
    pts = B.pwl_points(wave)
    return [J.crossings([t for t, _ in pts], [v for _, v in pts], 0.5)]


def test_pwl_keeps_the_50_percent_times_of_a_pulse_narrower_than_its_ramps():
    wide = B.Wave(0).then(1.0, 0.5, 1).then(3.0, 0.5, 0)
    assert B.pwl_points(wide) == [(0, 0), (0.75, 0), (1.25, 1), (2.75, 1), (3.25, 0)]
    narrow = B.Wave(0).then(2.0, 2.5, 1).then(2.2, 2.5, 0)
    (xs,) = _cross50(narrow)
    assert [round(t, 9) for t, _ in xs] == [2.0, 2.2]
    assert max(v for _, v in B.pwl_points(narrow)) == pytest.approx(0.5 + 0.2 / 2 / 2.5)


def test_pwl_refuses_edges_that_do_not_change_or_overlap():
    with pytest.raises(B.BenchError, match="does not change"):
        B.pwl_points(B.Wave(0).then(1.0, 0.1, 0))
    with pytest.raises(B.BenchError, match="overlap"):
        B.pwl_points(B.Wave(0).then(2.0, 0.1, 1).then(1.0, 0.1, 0))
    with pytest.raises(B.BenchError, match="before the run starts"):
        B.pwl_points(B.Wave(0).then(0.1, 0.5, 1))


def _core_ctx(cell="bs_lcff_cpn_1"):
    lib = L.load(CORE)
    return lib, P.context(lib, lib.cells[cell], "core-boundary")


def test_setup_and_hold_benches_place_the_constrained_edge_at_the_value():
    lib, ctx = _core_ctx()
    tm = ctx.timing
    pt = B.ConstraintPoint(0.25, 0.25, B.constraint_offset(tm, 0.25, 0.25, 0.3, -0.1))
    args = (ctx.inputs, ctx.clk, ctx.data, ctx.clear, tm, pt)
    setup = B.data_bench(*args, 1, 0.0005, data_at=-0.27)
    T = setup.mark("edge")
    (clk_x,) = _cross50(setup.wave("CLK"))
    assert [t for t, d in clk_x if d > 0][-1] == pytest.approx(T)
    assert setup.wave("D").edges[-1][0] == pytest.approx(T - 0.27)
    assert setup.wave("D").start == 0 and setup.mark("before") >= tm.data_ready
    hold = B.data_bench(*args, 0, 0.0005, back_at=0.64)
    assert [e[0] - T for e in hold.wave("D").edges] == pytest.approx([-pt.offset, 0.64])
    ref = B.data_bench(*args, 0, 0.0005)
    assert len(ref.wave("D").edges) == 1 and ref.key != hold.key
    # the falling clock edge after the capture is in the run
    assert setup.mark("fall") < setup.tstop and hold.wave("CLK").edges[-1][2] == 0


def test_setup_and_hold_share_their_relaxed_reference():
    lib, ctx = _core_ctx()
    items = P.constraint_entries(lib, ctx)
    by_id = {e.id: e for e in items}
    setup = by_id["D:setup_rising:fall_constraint@0.15,0.15"]   # D falls: captures 0
    hold = by_id["D:hold_rising:rise_constraint@0.15,0.15"]     # D held at 0, rises at the hold time
    assert setup.windows["ref@0.0005pF"].key == hold.windows["ref@0.0005pF"].key
    assert setup.info["expect"] == hold.info["expect"] == 0
    assert len(P.unique_windows([setup, hold])) == 6


def test_entries_of_the_committed_flops():
    lib, ctx = _core_ctx("bs_dfrtp_1")
    items = P.entries(lib, ctx)
    kinds = {}
    for e in items:
        kinds[e.kind] = kinds.get(e.kind, 0) + 1
    # setup 18 + hold 18 + recovery 9; CLK high 3, low 3, RESET_B low 3; clear 2 tables x 3 points,
    # unconditional and each of the 4 `when` states; D-pin and RESET_B-pin power: (D 4 states +
    # RESET_B 2 states) x rise, fall at the middle slew
    assert kinds == {"constraint": 45, "mpw": 9, "clear": 6 * 5, "power": 12}
    clear = [e for e in items if e.id == "Q:clear:cell_fall@0.15,0.007"][0]
    q = lib.cells["bs_dfrtp_1"].pins["Q"]
    table = [t for t in q.timings if t.timing_type == "clear" and not t.when][0].tables["cell_fall"]
    assert clear.liberty == table.at(3, 3)
    assert sorted(clear.windows) == ["clk0d0", "clk0d1", "clk1d0", "clk1d1"]
    low = [e for e in items if e.id == "CLK:min_pulse_width:low@1.5"][0]
    assert len(low.windows) == 4  # both data values x both loads
    hold = [t for t in lib.cells["bs_dfrtp_1"].pins["D"].timings if t.timing_type == "hold_rising"][0]
    assert P.select(items, ["D:hold_rising:rise_constraint@0.15,0.15"])[0].liberty == \
        hold.tables["rise_constraint"].at(1, 1)
    assert len(P.select(items, ["RESET_B:*"])) == 9 + 3 + 4           # recovery, low pulse, pin power


def test_kit_style_pulse_widths_and_when_groups_become_entries():
    lib = L.load(MINI)
    ctx = P.context(lib, lib.cells["ff_kit"], "core-boundary")
    ids = {e.id: e for e in P.entries(lib, ctx)}
    assert ids["CLK:min_pulse_width:low@1.5"].liberty == 1.1
    assert ids["RESET_B:min_pulse_width:low@0.01"].liberty == 0.28
    # a 3 x 2 table has only its first diagonal point among the (first, middle, last) positions
    own = ids["Q:clear[CLK&D]:cell_fall@0.01,0.001"]
    assert list(own.windows) == ["clk1d1"] and own.liberty == 0.3
    assert len(ids["Q:clear:cell_fall@0.01,0.001"].windows) == 4
    power = ids["D:internal_power:VPWR[CLK&!Q]:rise_power@0.15"]
    assert list(power.windows) == ["clk1"] and power.liberty == 0.002
    w = power.windows["clk1"]
    assert w.wave("CLK").level_at(w.tstop) == 1 and w.wave("D").edges[-1][2] == 1


def test_clock_pulse_benches_have_the_width_between_50_percent_points():
    lib, ctx = _core_ctx()
    tm = ctx.timing
    for high in (True, False):
        w = B.clock_pulse_bench(ctx.inputs, ctx.clk, ctx.data, ctx.clear, tm, high, 0.2, 2.5, 1, 1.0, 1.9, 0.075)
        (xs,) = _cross50(w.wave("CLK"))
        T = w.mark("edge")
        last = [t for t, _ in xs][-2:]
        assert last == pytest.approx([T, T + 0.2] if high else [T - 0.2, T])
        assert w.wave("D").edges[-1][0] == pytest.approx(T + 1.9)
        assert w.wave("D").level_at(T) == 1 and w.wave("D").level_at(w.mark("before")) == 0


def test_deck_text_loads_models_once_and_runs_every_window():
    lib, ctx = _core_ctx()
    spec = B.DeckSpec("/x/cell.spice", "bs_lcff_cpn_1", ["VGND", "VPWR", "D", "CLK", "Q", "VDDL"], ctx.swings,
                      "Q", {"VGND": 0.0, "VPWR": 1.8, "VDDL": 1.25}, ".lib /pdk/sky130.lib.spice tt", 25, 0.02)
    e = P.select(P.constraint_entries(lib, ctx), ["D:setup_rising:rise_constraint@0.15,0.15"])[0]
    wins = list(e.windows.values())
    text = B.deck_text(spec, wins)
    assert text.count(".lib ") == 1 and ".temp 25" in text
    assert "xdut vgnd vpwr d clk q vddl bs_lcff_cpn_1" in text
    assert text.count("\ntran ") == len(wins) == 4
    assert text.count("alter @v_clk[pwl]") == 4 and text.count("alter c_load") == 4
    assert "tran 0.001n" in text and " 0 0.02n\n" in text
    assert "wrdata w3.txt v(clk) v(d) v(q) i(v_vddl) i(v_vpwr)" in text
    assert "1.25" in text.split("alter @v_clk[pwl]")[1].split("\n")[0]  # CLK swings to VDDL
    with pytest.raises(B.BenchError, match="neither an input"):
        B.deck_text(B.DeckSpec("/x", "c", ["VGND", "X"], ctx.swings, "Q", {"VGND": 0.0}, "", 25, 0.02), wins)


# ---- judging ---------------------------------------------------------------------------------
def _ramp_wave(points):
    return [p[0] for p in points], [p[1] for p in points]


def test_capture_switching_once_gives_clock_to_q():
    t, q = _ramp_wave([(0, 0.0), (2.0, 0.0), (2.2, 1.8), (5.0, 1.8)])
    cap = J.judge_capture(t, q, 1.8, before=1.0, edge=1.8, old=0, expect=1)
    assert cap.ok and cap.c2q == pytest.approx(0.3)


@pytest.mark.parametrize("points, old, expect, reason", [
    # Q switches, then returns
    ([(0, 0.0), (2.0, 0.0), (2.2, 1.8), (3.0, 1.8), (3.2, 0.0), (5.0, 0.0)], 0, 1, "returns to 0"),
    # Q returns late but ends high: still a failure
    ([(0, 0.0), (2.0, 0.0), (2.2, 1.8), (3.0, 1.8), (3.2, 0.0), (4.0, 0.0), (4.2, 1.8), (5.0, 1.8)], 0, 1,
     "returns to 0"),
    # a glitch that never crosses 50 %: Q never switches
    ([(0, 1.8), (2.0, 1.8), (2.1, 1.5), (2.3, 1.8), (5.0, 1.8)], 1, 0, "never switches"),
    # Q was never at its prepared value
    ([(0, 0.9), (5.0, 0.9)], 1, 0, "preparing capture failed"),
])
def test_capture_that_fails(points, old, expect, reason):
    t, q = _ramp_wave(points)
    cap = J.judge_capture(t, q, 1.8, before=1.0, edge=1.8, old=old, expect=expect)
    assert not cap.ok and reason in cap.reason


def test_q_that_must_stay_and_does_not():
    t, q = _ramp_wave([(0, 0.0), (2.0, 0.0), (2.1, 1.0), (2.2, 0.0), (5.0, 0.0)])
    cap = J.judge_capture(t, q, 1.8, before=1.0, edge=1.8, old=0, expect=0)
    assert not cap.ok and "must stay 0" in cap.reason
    t, q = _ramp_wave([(0, 0.0), (2.0, 0.0), (2.1, 0.5), (2.2, 0.0), (5.0, 0.0)])
    assert J.judge_capture(t, q, 1.8, before=1.0, edge=1.8, old=0, expect=0).ok


def test_q_not_settled_at_the_end_fails():
    t, q = _ramp_wave([(0, 0.0), (2.0, 0.0), (5.0, 1.2)])
    cap = J.judge_capture(t, q, 1.8, before=1.0, edge=1.8, old=0, expect=1)
    assert not cap.ok and "not settled" in cap.reason


def test_pushout_just_under_and_just_over_the_limit():
    ref = 0.5
    limit = (1 + S.PUSHOUT + S.PUSHOUT_TOL) * ref
    assert J.pushout_limit(ref) == pytest.approx(limit)
    assert J.judge_pushout(limit - 1e-4, ref)[0]
    assert not J.judge_pushout(limit + 1e-4, ref)[0]
    # tiny clock-to-Q: the absolute floor of 1 ps
    assert J.pushout_limit(0.02) == pytest.approx(1.1 * 0.02 + S.PUSHOUT_ABS_NS)


def test_delay_and_transition_of_a_linear_fall():
    t, v = _ramp_wave([(0, 1.8), (1.0, 1.8), (2.0, 0.0), (3.0, 0.0)])
    th = L.load(CORE).thresholds
    delay, trans = J.delay_and_transition(t, v, 1.8, 0.8, False, th, after=0.5)
    assert delay == pytest.approx(0.7) and trans == pytest.approx(0.6)


def test_supply_energy_less_static_current():
    # 1 mA static (source current -1 mA), plus a 1 mA x 1 ns pulse: 1 pC x 1.8 V = 1.8 pJ
    t = [0, 1, 2, 2.001, 3.0, 3.001, 5]
    i = [-1e-3, -1e-3, -1e-3, -2e-3, -2e-3, -1e-3, -1e-3]
    e = J.supply_energy(t, i, 1.8, 1.5, 4.0, (4.0, 5.0))
    assert e == pytest.approx(1.8, rel=2e-3)
    with pytest.raises(J.TraceError):
        J.supply_energy(t, i, 1.8, 1.5, 6.0, (4.0, 5.0))


def test_parse_wrdata():
    tr = J.parse_wrdata(" time v(q) i(v_vpwr)\n 0 0 -1e-6\n 1e-9 1.8 -2e-6\n 2e-9 1.8 -1e-6\n")
    assert tr.t == pytest.approx([0, 1, 2]) and tr.col("v(q)") == [0, 1.8, 1.8]
    with pytest.raises(J.TraceError):
        J.parse_wrdata("")
    with pytest.raises(J.TraceError, match="no column"):
        tr.col("v(d)")


def _clear_entry(liberty, when=None):
    w = B.Window((), 0.001, 5.0, (("before", 1.0), ("edge", 1.1)))
    roles = ["clk1d1"] if when else ["clk0d0", "clk1d0"]
    return P.Entry("c", "Q:clear:cell_fall@0.15,0.007", "clear", "(0.15, 0.007)", liberty,
                   {r: w for r in roles}, {"table": "cell_fall", "when": when})


def _fall_at(t50):
    return J.Trace([0, 1.0, t50 - 0.05, t50 + 0.05, 5.0],
                   {"v(q)": [1.8, 1.8, 1.8 - 0.0, 0.0, 0.0]})


def test_clear_arc_unconditional_must_cover_the_worst_state():
    th = L.load(CORE).thresholds
    traces = {"clk0d0": _fall_at(1.1 + 0.417), "clk1d0": _fall_at(1.1 + 0.704)}
    v = J.verdict(_clear_entry(0.417), traces, "Q", 1.8, th, {})
    assert not v.passed and "worst clk1d0 0.7040" in v.found
    assert J.verdict(_clear_entry(0.70), traces, "Q", 1.8, th, {}).passed
    assert not J.verdict(_clear_entry(0.704 * 1.2), traces, "Q", 1.8, th, {}).passed
    own = {"clk1d1": _fall_at(1.1 + 0.704)}
    assert J.verdict(_clear_entry(0.70, "CLK&D"), own, "Q", 1.8, th, {}).passed
    assert not J.verdict(_clear_entry(0.6, "CLK&D"), own, "Q", 1.8, th, {}).passed


def test_missing_waveform_or_no_bench_fails_the_entry():
    e = _clear_entry(0.4)
    v = J.verdict(e, {"clk0d0": "no file"}, "Q", 1.8, {}, {})
    assert not v.passed and "no waveform" in v.found
    missing = P.Entry("c", "D:internal_power:missing", "missing", "-", None, info={"no_bench": "no D-pin power"})
    assert J.verdict(missing, {}, "Q", 1.8, {}, {}).found == "no D-pin power"


# ---- damaged copies ----------------------------------------------------------------------------
def test_damage_scales_exactly_one_hold_value():
    text = CORE.read_text()
    out = dmg.scale_constraint(text, "bs_lcff_cpn_1", "D", "hold_rising", "rise_constraint", 1, 1, 0.89)
    a, b = L.read_library(text), L.read_library(out)
    for name in a.cells:
        for pin in a.cells[name].pins:
            for ta, tb in zip(a.cells[name].pins[pin].timings, b.cells[name].pins[pin].timings):
                for k in ta.tables:
                    if (name, pin, ta.timing_type, k) == ("bs_lcff_cpn_1", "D", "hold_rising", "rise_constraint"):
                        assert tb.tables[k].at(1, 1) == pytest.approx(0.89 * ta.tables[k].at(1, 1), rel=1e-4)
                        assert tb.tables[k].at(0, 1) == ta.tables[k].at(0, 1)
                    else:
                        assert ta.tables[k] == tb.tables[k]
    assert len(out.splitlines()) == len(text.splitlines())


def test_damage_mpw_clear_arc_and_swap():
    text = CORE.read_text()
    orig = L.read_library(text)
    half = L.read_library(dmg.scale_mpw(text, "bs_dfrtp_1", "CLK", "low", 0.5))
    widths = lambda lib: [t for t in lib.cells["bs_dfrtp_1"].pins["CLK"].timings
                          if t.timing_type == "min_pulse_width"][0].tables["fall_constraint"]
    assert widths(half).values == tuple(tuple(pytest.approx(0.5 * v, rel=1e-4) for v in row)
                                        for row in widths(orig).values)
    fast = L.read_library(dmg.scale_clear_arc(text, "bs_dfrtp_1", "Q", "RESET_B", "cell_fall", 0.6))
    clear = lambda lib: [t for t in lib.cells["bs_dfrtp_1"].pins["Q"].timings
                         if t.timing_type == "clear" and not t.when][0].tables["cell_fall"]
    assert clear(fast).at(3, 3) == pytest.approx(0.6 * clear(orig).at(3, 3), rel=1e-4)
    swapped = L.read_library(dmg.swap_setup_hold(text, "bs_lcff_cpn_1", "D"))
    get = lambda lib, tt: [t for t in lib.cells["bs_lcff_cpn_1"].pins["D"].timings if t.timing_type == tt][0]
    assert get(swapped, "setup_rising").tables == get(orig, "hold_rising").tables
    assert get(swapped, "hold_rising").tables == get(orig, "setup_rising").tables
    with pytest.raises(dmg.DamageError):
        dmg.scale_mpw(text, "nocell", "CLK", "low", 0.5)


def test_netlist_sha_is_read_from_the_cell_comment():
    text = CORE.read_text()
    comment = text[text.index('cell ("bs_dfrtp_1")'):].split("*/")[0]
    assert len(netlist_sha(text, "bs_dfrtp_1")) == 64 and netlist_sha(text, "bs_dfrtp_1") in comment
    assert netlist_sha(MINI.read_text(), "ff_kit") is None


# ---- combinational cells: input-pin internal power ---------------------------------------------------
COMB = ("bs_dcvsl_maj3_1", "bs_dcvsl_mux2_1", "bs_dcvsl_nand2_1", "bs_lsbufiso_1")


def _mini_comb():
    lib = L.load(MINI)
    return lib, P.comb_context(lib, lib.comb_cells["and_kit"], "core-boundary")


def test_liberty_functions_evaluate_like_python():
    cases = {"A&B": lambda a, b: a and b, "!(A B)": lambda a, b: not (a and b), "A|!B": lambda a, b: a or not b,
             "A^B": lambda a, b: a != b, "A'+B*0": lambda a, b: not a, "(A+B)'": lambda a, b: not (a or b)}
    for expr, ref in cases.items():
        for a in (0, 1):
            for b in (0, 1):
                assert L.eval_function(expr, {"A": a, "B": b}) == int(bool(ref(a, b))), (expr, a, b)
    for bad in ("A&", "A&(B", "A%B", "C"):
        with pytest.raises(L.LibertyError):
            L.eval_function(bad, {"A": 1, "B": 0})


def test_reads_combinational_cells_functions_and_pin_power():
    lib, ctx = _mini_comb()
    assert list(lib.comb_cells) == ["and_kit"] and "and_kit" in lib.other_cells   # bs_inv_1 has no output
    cell = lib.comb_cells["and_kit"]
    assert cell.inputs() == ("A", "A_N", "B") and cell.outputs() == ("X", "X_N")
    assert cell.pins["X"].function == "A&B" and cell.has_pin_power()
    vpwr, vddl = cell.pins["A"].powers
    assert (vpwr.pg_pin, vpwr.when, vddl.pg_pin) == ("VPWR", "!B", "VDDL")
    assert vpwr.tables["fall_power"].index_1 == (0.01, 0.15, 1.5)      # from the template
    assert ctx.complement == {"A": "A_N", "A_N": "A"}
    assert ctx.swings == {"A": 1.25, "A_N": 1.25, "B": 1.8} and ctx.out_swings == {"X": 1.8, "X_N": 1.8}
    assert ctx.load == 0.001                                            # X's lightest delay load
    assert P.complement_pairs(["A_N", "B", "C", "C_N"]) == {"C": "C_N", "C_N": "C"}


def test_combinational_power_entries_share_a_pairs_edge():
    lib, ctx = _mini_comb()
    ids = {e.id: e for e in P.entries(lib, ctx)}
    rise = ids["A:internal_power:VPWR[!B]:rise_power@0.15"]
    fall = ids["A:internal_power:VPWR[!B]:fall_power@0.15"]
    a_n = ids["A_N:internal_power:VPWR[!B]:fall_power@0.15"]
    assert (rise.liberty, fall.liberty, a_n.liberty) == (0.005, 0.008, 0.0051)   # middle of the index
    assert rise.info["share"] == a_n.info["share"] == 0.5 and "no_bench" not in rise.info
    assert list(rise.windows) == ["B0"] and rise.info["expect"] == {"B0": {"X": 0, "X_N": 1}}
    w = rise.windows["B0"]
    # A rises and A_N falls at the edge; A_N falling is the same edge, the same window
    assert w.wave("A").level_at(w.tstop) == 1 and w.wave("A_N").level_at(w.tstop) == 0
    assert w.wave("A").level_at(w.mark("before")) == 0 and w.wave("B").edges == ()
    assert a_n.windows["B0"].key == w.key and fall.windows["B0"].key != w.key
    assert len(P.unique_windows(list(ids.values()))) == 3       # A rise, A fall, B rise at A = 0
    assert ids["A:internal_power:VDDL[!B]:rise_power@0.15"].info["pg_pin"] == "VDDL"


def test_a_sensitizing_state_or_a_when_on_the_moving_pin_fails_the_entry():
    lib, ctx = _mini_comb()
    ids = {e.id: e for e in P.entries(lib, ctx)}
    bad = ids["B:internal_power:VPWR[A]:rise_power@0.15"]          # B moves X when A is high
    assert not bad.windows and "X = A&B moves from 0 to 1" in bad.info["no_bench"]
    assert not J.verdict(bad, {}, "X", 1.8, {}, {"VPWR": 1.8}).passed
    both = ids["B:internal_power:VPWR:rise_power@0.15"]            # no when: A low (benched) and A high
    assert list(both.windows) == ["A0"] and "state A1" in both.info["no_bench"]
    text = MINI.read_text().replace('when : "A";', 'when : "B";')
    lib2 = L.read_library(text)
    ctx2 = P.comb_context(lib2, lib2.comb_cells["and_kit"], "core-boundary")
    own = [e for e in P.entries(lib2, ctx2) if e.id.startswith("B:internal_power:VPWR[B]")]
    assert own and "sets the moving pin B" in own[0].info["no_bench"]
    with pytest.raises(L.LibertyError, match="not an input"):
        P.comb_side_states(ctx, "B", "nocell_pin")


def test_comb_power_bench_prepares_the_state_with_the_opposite_edge():
    lib, ctx = _mini_comb()
    tm = ctx.timing
    ramps = {"A": 0.3, "A_N": 0.5}
    w = B.comb_power_bench(ctx.inputs, tm, {"A": 1, "A_N": 0, "B": 0}, {"A": 0, "A_N": 1}, ramps, 0.002)
    T = w.mark("edge")
    half = 0.25                                                     # the longer ramp's half
    assert w.mark("before") == pytest.approx(T - half)
    assert T == pytest.approx(tm.lead + half + 2 * half + tm.power_settle)
    assert w.mark("ready") == pytest.approx(tm.lead + 2 * half)
    assert w.tstop == pytest.approx(T + half + tm.power_settle)
    assert w.mark("quiet") == pytest.approx(w.tstop - tm.power_settle / B.QUIET_PARTS)
    (xs,) = _cross50(w.wave("A"))
    assert [(round(t, 9), d) for t, d in xs] == [(round(tm.lead + half, 9), 1), (round(T, 9), -1)]
    assert w.wave("A").start == 0 and w.wave("A_N").start == 1 and w.wave("A_N").edges[-1][1] == 0.5
    assert w.load_pf == 0.002
    with pytest.raises(B.BenchError, match="no level"):
        B.comb_power_bench(ctx.inputs, tm, {"A": 1, "A_N": 0}, {"A": 0}, ramps, 0.0)
    with pytest.raises(B.BenchError, match="equals its new level"):
        B.comb_power_bench(ctx.inputs, tm, {"A": 0, "A_N": 1, "B": 0}, {"A": 0}, ramps, 0.0)
    with pytest.raises(B.BenchError, match="not an input"):
        B.comb_power_bench(ctx.inputs, tm, {"A": 1, "A_N": 0, "B": 0, "nocell": 0}, {"A": 0}, ramps, 0.0)


def test_deck_text_loads_and_writes_every_output():
    lib, ctx = _mini_comb()
    spec = B.DeckSpec("/x/and_kit.spice", "and_kit", ["A", "A_N", "B", "VGND", "VPWR", "VDDL", "X", "X_N"],
                      ctx.swings, "X", {"VGND": 0.0, "VPWR": 1.8, "VDDL": 1.25}, ".lib /pdk/sky130.lib.spice tt",
                      25, 0.02, more_outputs=("X_N",))
    wins = P.unique_windows(P.entries(lib, ctx))
    text = B.deck_text(spec, wins)
    assert "xdut a a_n b vgnd vpwr vddl x x_n and_kit" in text
    assert "\nc_load x 0 1f" in text and "\nc_load_x_n x_n 0 1f" in text
    assert text.count("alter c_load =") == text.count("alter c_load_x_n =") == len(wins) == 3
    assert "wrdata w0.txt v(a) v(a_n) v(b) v(x) v(x_n) i(v_vddl) i(v_vpwr)" in text
    assert "1.25" in text.split("alter @v_a[pwl]")[1].split("\n")[0]     # A swings to VDDL


def _comb_trace(w: B.Window, pulse_pc: float, static_a: float, x=None, x_n=None):
    """A trace of window w: VPWR delivers `static_a` A plus `pulse_pc` pC in 0.1 ns at the edge; X low,
    X_N at 1.8 V unless given as (time, volts) points."""
    T = w.mark("edge")
    amp = pulse_pc * 1e-12 / 0.1e-9
    pulse = [(0.0, 0.0), (T - 0.05, 0.0), (T - 0.049, amp), (T + 0.05, amp), (T + 0.051, 0.0), (w.tstop, 0.0)]
    waves = {"v(x)": x or [(0.0, 0.0), (w.tstop, 0.0)], "v(x_n)": x_n or [(0.0, 1.8), (w.tstop, 1.8)]}
    t = sorted({p[0] for pts in [pulse] + list(waves.values()) for p in pts})
    at = lambda pts, tt: J.value_at([p[0] for p in pts], [p[1] for p in pts], tt)
    cols = {name: [at(pts, tt) for tt in t] for name, pts in waves.items()}
    cols["i(v_vpwr)"] = [-static_a - at(pulse, tt) for tt in t]
    cols["i(v_vddl)"] = [0.0] * len(t)
    return J.Trace(t, cols)


def test_comb_power_judge_halves_a_pairs_energy_and_checks_the_outputs():
    lib, ctx = _mini_comb()
    e = {x.id: x for x in P.entries(lib, ctx)}["A:internal_power:VPWR[!B]:rise_power@0.15"]
    w = e.windows["B0"]
    rails = {"VPWR": 1.8, "VDDL": 1.25}
    # the pair's edge: 0.005 pJ / 1.8 V x 2 (shared by A and A_N) on top of 1 uA static
    pc = e.liberty / 1.8 * 2                                            # pJ / V = pC
    good = J.verdict(e, {"B0": _comb_trace(w, pc, 1e-6)}, "X", 1.8, {}, rails)
    assert good.passed and f"{e.liberty * 1e3:.3f} fJ" in good.found.split(" vs ")[0]
    off = J.verdict(e, {"B0": _comb_trace(w, 3 * pc, 1e-6)}, "X", 1.8, {}, rails)
    assert not off.passed and "(off)" in off.found
    # within the floor: 2 fJ at 1.8 V
    tiny = P.Entry(e.cell, e.id, e.kind, e.index, 0.0015, e.windows, e.info)
    assert J.verdict(tiny, {"B0": _comb_trace(w, 0.0, 1e-6)}, "X", 1.8, {}, rails).passed
    T = w.mark("edge")
    glitch = _comb_trace(w, pc, 1e-6, x=[(0.0, 0.0), (T, 0.0), (T + 0.02, 1.0), (T + 0.04, 0.0), (w.tstop, 0.0)])
    v = J.verdict(e, {"B0": glitch}, "X", 1.8, {}, rails)
    assert not v.passed and "output X crosses 50 %" in v.found
    wrong = _comb_trace(w, pc, 1e-6, x_n=[(0.0, 0.5), (w.tstop, 0.5)])
    v = J.verdict(e, {"B0": wrong}, "X", 1.8, {}, rails)
    assert not v.passed and "output X_N is 0.500 V before the edge" in v.found
    clean = _comb_trace(w, pc, 1e-6)
    gone = J.Trace(clean.t, {k: c for k, c in clean.cols.items() if k != "i(v_vpwr)"})
    assert "no column i(v_vpwr)" in J.verdict(e, {"B0": gone}, "X", 1.8, {}, {"VPWR": 1.8}).found


def test_checked_cells_of_the_committed_files():
    for path in (CORE, IO):
        lib = L.load(path)
        assert run.checkable_cells(lib) == list(FLOPS) + list(COMB)
        for name in COMB:
            ctx = P.comb_context(lib, lib.comb_cells[name], config_of(lib))
            items = P.entries(lib, ctx)
            groups = [pw for p in ctx.inputs for pw in ctx.cell.pins[p].powers]
            assert len(items) == 2 * len(groups)                      # rise and fall per group
            assert all(len(e.windows) == 1 and "no_bench" not in e.info for e in items)
            # a pin and its complement share every window: one per (true pin, state, sense)
            assert len(P.unique_windows(items)) == len({(e.id.split(":")[0].removesuffix("_N"),
                                                         e.id.split("[")[1].split("]")[0]) for e in items}) * 2
        iso = lib.comb_cells["bs_lsbufiso_1"]
        assert lib.swing(iso.pins["A"]) == lib.voltages["VDDL"] and lib.swing(iso.pins["SLEEP"]) == lib.voltages["VPWR"]


def test_damage_scales_and_swaps_one_pin_power_group():
    text = CORE.read_text()
    orig = L.read_library(text)
    get = lambda lib, pg: [p for p in lib.comb_cells["bs_lsbufiso_1"].pins["A"].powers if p.pg_pin == pg][0]
    doubled = L.read_library(dmg.scale_pin_power(text, "bs_lsbufiso_1", "A", "VPWR", "SLEEP", "fall_power", 2.0))
    assert get(doubled, "VPWR").tables["fall_power"].values == tuple(
        (pytest.approx(2 * v, rel=1e-4),) for (v,) in get(orig, "VPWR").tables["fall_power"].values)
    assert get(doubled, "VPWR").tables["rise_power"] == get(orig, "VPWR").tables["rise_power"]
    assert get(doubled, "VDDL").tables == get(orig, "VDDL").tables
    swapped = L.read_library(dmg.swap_pin_power(text, "bs_lsbufiso_1", "A", "VPWR", "SLEEP"))
    assert get(swapped, "VPWR").tables["rise_power"] == get(orig, "VPWR").tables["fall_power"]
    assert get(swapped, "VPWR").tables["fall_power"] == get(orig, "VPWR").tables["rise_power"]
    with pytest.raises(dmg.DamageError):
        dmg.swap_pin_power(text, "bs_lsbufiso_1", "A", "VPWR", "!SLEEP")
