"""No-simulator unit tests of `border-shift dq`: stimulus, cycle plans, deck builders, parsers,
results and the table, against hand-written cases (tests/cases/dq/) and hand-computed numbers."""
from pathlib import Path

import pytest

from border_shift import cli, dq
from border_shift.signoff import shifting, sim

CASES = Path(__file__).parent / "cases" / "dq"
INV = shifting.Driver("bs_inv_1", ["VGND", "VPWR", "VPB", "VNB", "Y", "A"], Path("/x/inv.spice"))
FF = dq.DqCell("ff", ["VGND", "VPWR", "D", "CLK", "Q", "VDDL"], Path("/x/ff.spice"))
DFFR = dq.DqCell("dffr", ["CLK", "D", "RESET_B", "Q", "VGND", "VPWR"], Path("/x/dffr.spice"), {"RESET_B": 1})
#: the power pattern of the hand-written run_ok.log
DATA = [0, 0, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 1, 1, 1]


def case_lines(name):
    """Lines of a hand-written case, comment lines (`*`) dropped."""
    return [l for l in (CASES / name).read_text().splitlines() if l and not l.startswith("*")]


# ---- stimulus ----------------------------------------------------------------------------------
def test_pseudorandom_data_has_the_papers_activity():
    bits = dq.pseudorandom_data()
    assert len(bits) == 16 and bits[0] == 0
    assert sum(a != b for a, b in zip(bits, bits[1:])) == 3          # 3 / 16 = 18.75 %
    assert bits == dq.pseudorandom_data()                            # seeded: the same every run
    assert dq.pseudorandom_data(seed=1) != bits or dq.pseudorandom_data(seed=2) != bits
    with pytest.raises(dq.DqError):
        dq.pseudorandom_data(4, 4)


def test_coarse_and_fine_offsets():
    assert dq.coarse_offsets(300, -100, 100) == [300, 200, 100, 0, -100]
    pts = dq.parse_output((CASES / "run_ok.log").read_text())[0]
    # captured: 300 rise and 300 fall -> +-100 ps around 300 every 50 ps, 300 itself already done
    assert dq.fine_offsets(pts, 100, 50, 1.8) == [400, 350, 250, 200]
    assert dq.fine_offsets([p for p in pts if p.offset_ps == -100], 100, 50, 1.8) == []


def test_sweep_steps_of_each_config_and_unknown_config():
    for config in ("core-boundary", "io-boundary"):
        first, last, coarse, fine = dq.sweep_steps(config)
        assert first > 0 > last and coarse > fine > 0
        assert first < dq.PERIOD_PS[config] // 2 and -last < dq.PERIOD_PS[config] // 2 - dq.EDGE_PS
    with pytest.raises(dq.DqError, match="no dq sweep"):
        dq.sweep_steps("noconfig")


# ---- cycle plans -------------------------------------------------------------------------------
def test_plan_of_sweep_points_only():
    plan = dq.plan_cycles([300, -100], 4000, power=False)
    assert plan.power is None
    assert [c.d for c in plan.cycles] == [0, 1, 0, 0, 1, 0, 0]
    assert plan.points == [(300, 1), (-100, 4)]
    assert dq.data_edges(plan) == [(5700, 1), (9700, 0), (18100, 1), (22100, 0)]


def test_plan_with_power_window_and_guard():
    plan = dq.plan_cycles([300, -100], 4000, power=True, data=DATA)
    assert plan.power == (1, 16)
    assert [c.d for c in plan.cycles[:18]] == [0] + DATA + [0]      # warm-up, pattern, guard (ends at 1)
    assert plan.points == [(300, 18), (-100, 21)]
    # power cycles change D at the start of the cycle, half a period before the edge
    assert dq.data_edges(plan)[:3] == [(4 * 4000, 1), (9 * 4000, 0), (14 * 4000, 1)]
    assert len(dq.plan_cycles([], 4000, power=True, data=[0, 1, 0]).cycles) == 4   # no guard after 0


@pytest.mark.parametrize("offset", [-(2000 - 50), -2000, 2001])
def test_plan_refuses_offsets_outside_the_cycle(offset):
    with pytest.raises(dq.DqError, match="outside"):
        dq.plan_cycles([offset], 4000, power=False)


def test_plan_refuses_a_power_pattern_not_starting_at_0():
    with pytest.raises(dq.DqError, match="start at 0"):
        dq.plan_cycles([], 4000, power=True, data=[1, 0])


# ---- the bench -----------------------------------------------------------------------------------
def test_bench_of_a_level_converting_flop_matches_the_hand_written_one():
    plan = dq.plan_cycles([300], 4000, power=False)
    assert dq.bench_lines(FF, INV, plan, 1.8, 1.25) == case_lines("bench_core.spice")


def test_bench_of_a_vddh_flop_with_reset_matches_the_hand_written_one():
    plan = dq.plan_cycles([], 4000, power=True, data=[0, 1, 1, 0])
    lines = dq.bench_lines(DFFR, INV, plan, 1.8, 1.25)
    want = case_lines("bench_vddh_reset.spice")
    assert lines[:len(want)] == want
    assert len(lines) == len(want) + dq.FANOUT_INVS == len(want) + 14


def test_loads_are_separate_instances_without_m():
    lines = dq.bench_lines(FF, INV, dq.plan_cycles([300], 4000, power=False), 1.8, 1.25)
    loads = [l for l in lines if l.startswith("Xld")]
    assert len(loads) == 14 and not any("m=" in l for l in lines)
    assert all(l.split()[6] == "q" and l.split()[2] == "vload" for l in loads)   # A on Q, VPWR on vload


def test_cell_pins_are_checked():
    with pytest.raises(dq.DqError, match="not a D flip-flop"):
        dq.DqCell("inv", ["A", "Y", "VGND", "VPWR"], Path("/x"))
    with pytest.raises(dq.DqError, match="neither"):
        dq.DqCell("dffr", ["CLK", "D", "RESET_B", "Q", "VGND", "VPWR"], Path("/x"))   # RESET_B not tied
    assert FF.level_converting and not DFFR.level_converting


def test_measurements_of_one_point_and_the_power_window():
    plan = dq.plan_cycles([300], 4000, power=True, data=[0, 1, 1, 0])
    m = dq.measure_lines(FF, plan, 1.8, 1.25, "ff.c0")
    # the point sits at cycle 5 (after warm-up + 4 data cycles): its rising D from 20 ns
    assert "meas tran p0rd when v(d)=0.625 rise=1 td=20000p" in m
    assert "meas tran p0rq when v(q)=0.9 rise=1 td=22000p" in m        # Q: after the clock edge
    assert "meas tran p0rs find v(q) at=22000p" in m
    assert "meas tran p0re find v(q) at=23980p" in m
    assert "meas tran p0fq when v(q)=0.9 fall=1 td=26000p" in m
    assert "meas tran q_vam_vpwr integ i(vam_vpwr) from=4000p to=20000p" in m
    assert "meas tran q_vam_drv integ i(vam_drv) from=4000p to=20000p" in m
    assert "echo QCYC ff.c0 4 $&qc4" in m and not any("qc5 " in l for l in m)
    vddh_only = dq.measure_lines(DFFR, plan, 1.8, 1.25, "d.c0")
    assert "meas tran p0rd when v(d)=0.9 rise=1 td=20000p" in vddh_only    # swing VDDH
    assert not any("vam_vddl" in l for l in vddh_only)


def test_deck_frame():
    plan = dq.plan_cycles([300], 4000, power=False)
    deck = dq.make_deck(FF, INV, plan, "ss", 1.8, 1.25, "ff.f0", pdk_root="/pdk")
    lines = deck.splitlines()
    assert lines[1] == ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice ss"
    assert lines[2:4] == [".include /x/inv.spice", ".include /x/ff.spice"]
    assert ".option rshunt=1e12" in lines and ".option method=gear" in lines
    assert f"tran {dq.TRAN_STEP_PS}p 16000p" in lines                     # 4 cycles of 4 ns
    assert lines[-4:] == ["echo DQ_DONE", "quit", ".endc", ".end"]
    with pytest.raises(dq.DqError):
        dq.make_deck(FF, INV, plan, "tt", 1.8, 1.25, "f f")


def test_spiceinit_pins_ngspice_to_one_thread():
    assert "set num_threads=1" in sim.SPICEINIT.splitlines()


# ---- jobs ----------------------------------------------------------------------------------------
def test_split_offsets_balances_cycles():
    parts = dq.split_offsets(list(range(10)), 2, 18)
    assert sorted(parts[0] + parts[1]) == list(range(10))
    assert len(parts[0]) * 3 + 18 <= len(parts[1]) * 3 + 3                # deck 0 carries the power run
    assert dq.split_offsets([1, 2], 5, 0) == [[1], [2]]


def test_make_jobs_labels_and_power_on_the_first_deck_only():
    jobs = dq.make_jobs(FF, INV, [300, 200, 100, 0], 2, 4000, "tt", 1.8, 1.25, DATA, "c", pdk_root="/pdk")
    assert [j.label for j in jobs] == ["ff.c0", "ff.c1"]
    assert jobs[0].plan.power and not jobs[1].plan.power
    assert sorted(s for j in jobs for s, _ in j.plan.points) == [0, 100, 200, 300]
    assert dq.make_jobs(FF, INV, [], 2, 4000, "tt", 1.8, 1.25, tag="f") == []


# ---- parsing and results ---------------------------------------------------------------------------
def test_parse_hand_written_output():
    points, charge, qcyc = dq.parse_output((CASES / "run_ok.log").read_text())
    assert [(p.offset_ps, p.direction) for p in points] == [(300, "rise"), (300, "fall"), (-100, "rise"),
                                                            (-100, "fall")]
    assert charge == {"VPWR": 1e-12, "VDDL": 0.0, "DRIVERS": 2e-13}
    assert sorted(qcyc) == list(range(17)) and qcyc[4] == 1.799


@pytest.mark.parametrize("name", ["run_failed_meas.log", "run_short_line.log"])
def test_parse_refuses_broken_lines(name):
    with pytest.raises(dq.DqError):
        dq.parse_output((CASES / name).read_text())


def test_point_delay_accepts_only_captured_edges():
    points = dq.parse_output((CASES / "run_ok.log").read_text())[0]
    got = [dq.point_delay(p, 1.8) for p in points]
    assert got[0] == pytest.approx((300, 800)) and got[1] == pytest.approx((300, 900))
    assert got[2] is None and got[3] is None
    q_before_d = dq.Point(0, "rise", 2e-9, 2e-9, 1e-9, 0.0, 1.8)
    assert dq.point_delay(q_before_d, 1.8) is None
    not_settled = dq.Point(0, "rise", 1e-9, 2e-9, 3e-9, 0.0, 1.2)      # Q crossed 0.9 V, ended below 90 %
    assert dq.point_delay(not_settled, 1.8) is None
    assert dq.point_delay(dq.Point(0, "rise", 1e-9, 2e-9, 3e-9, 0.0, 1.7), 1.8) == pytest.approx((1000, 2000))


def test_power_from_charge():
    p = dq.power_uw({"VPWR": 1e-12, "DRIVERS": 2e-13}, {"VPWR": 1.8, "DRIVERS": 1.25}, 16, 4000)
    assert p == pytest.approx({"VPWR": 28.125, "DRIVERS": 3.90625})
    with pytest.raises(dq.DqError, match="VDDL"):
        dq.power_uw({"VPWR": 1e-12}, {"VPWR": 1.8, "VDDL": 1.25}, 16, 4000)


def _summary(qcyc_override=None):
    text = (CASES / "run_ok.log").read_text()
    if qcyc_override:
        text = text.replace(*qcyc_override)
    plan = dq.plan_cycles([300, -100], 4000, power=True, data=DATA)
    expected = [{"Q": "x"}] + [{"Q": d} for d in DATA]        # warm-up: the model is x until an edge
    return dq.summarise(FF, [text], [plan], expected, 1.8, 1.25, (CASES / "ff_rc.spice").read_text())


def test_summarise_hand_written_run():
    r = _summary()
    assert (r.transistors, r.clocked) == (6, 3)
    assert r.curves == {"rise": [pytest.approx((300, 800))], "fall": [pytest.approx((300, 900))]}
    assert r.failed_points == 2 and r.q_fails == []
    assert r.power_uw == pytest.approx({"VPWR": 28.125, "VDDL": 0.0, "DRIVERS": 3.90625})
    assert r.delay_ps == pytest.approx(850)
    assert r.pdp_fj == pytest.approx(32.03125 * 0.850)


def test_summarise_catches_q_against_the_model():
    r = _summary(("QCYC ff.c0 6 1.799", "QCYC ff.c0 6 0.9"))
    assert r.q_fails and "cycle 6" in r.q_fails[0]


def test_summarise_refuses_missing_results():
    plan = dq.plan_cycles([300, -100, 500], 4000, power=True, data=DATA)
    with pytest.raises(dq.DqError, match="sweep results"):
        dq.summarise(FF, [(CASES / "run_ok.log").read_text()], [plan], [], 1.8, 1.25, "")


# ---- table ---------------------------------------------------------------------------------------
def result(cell, power, delay):
    return dq.CellResult(cell, 23, 10, {"rise": [(0.0, delay)], "fall": [(0.0, delay)]}, {"VPWR": power,
                         "DRIVERS": 0.0}, [])


def test_gains_against_the_papers_own_numbers():
    g = dq.gains(result("c", 7.61, 541), result("p", 8.29, 643))
    assert g["power"] == pytest.approx(100 * (1 - 7.61 / 8.29))       # 8.2 %
    assert g["delay"] == pytest.approx(100 * (1 - 541 / 643))         # 15.9 % (the paper prints 15.6)
    assert g["pdp"] == pytest.approx(100 * (1 - 7.61 * 541 / (8.29 * 643)))


def test_table_cells_side_by_side_with_the_paper():
    cpn, phl = result("bs_lcff_cpn_1", 7.61, 541), result("bs_lcff_phl_1", 8.29, 643)
    text = dq.table_text([phl, cpn], "core-boundary", "tt")
    head = [l for l in text.splitlines() if l.startswith("| |")][0]
    assert head.split("|")[2:6] == [" bs_lcff_phl_1 ", " bs_lcff_cpn_1 ", " paper PHL ", " paper CPN-LCFF "]
    assert "| clocked transistors | 10 | 10 | 14 | 10 |" in text
    assert "| D-to-Q, mean of rise/fall (ps) | 643 | 541 | 643 | 541 |" in text
    assert "250 MHz" in text and "18.75 %" in text
    assert "power 8.2 % lower (paper: 8.2 % lower)" in text
    worse = dq.table_text([result("bs_lcff_cpn_1", 10, 700), phl], "core-boundary", "tt")
    assert f"delay {100 * (700 / 643 - 1):.1f} % higher (paper: 15.6 % lower)" in worse
    alone = dq.table_text([cpn], "io-boundary", "tt")
    assert "vs" not in alone and "50 MHz" in alone


def test_table_shows_a_missing_direction_as_dash():
    r = dq.CellResult("x", 1, 1, {"rise": [(0.0, 100.0)], "fall": []}, {"VPWR": 1.0, "DRIVERS": 0.0}, [])
    assert r.delay_ps is None and r.pdp_fj is None
    assert "| PDP (fJ) | - |" in dq.table_text([r], "core-boundary", "tt")


def test_plot_is_a_png(tmp_path):
    out = dq.plot_png([result("a", 1, 500), result("b", 1, 600)], tmp_path / "p.png", "t")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert not list(tmp_path.glob(".*tmp*"))
    with pytest.raises(dq.DqError):
        dq.plot_png([dq.CellResult("x", 1, 1, {"rise": [], "fall": []}, {}, [])], tmp_path / "q.png", "t")


# ---- command-line errors (no tool runs: they come before extraction) -----------------------------------
@pytest.mark.parametrize("argv,message", [
    (["dq", "bs_nonesuch_1"], "unknown cell bs_nonesuch_1"),
    (["dq", "bs_inv_1"], "bs_inv_1: not a D flip-flop"),
])
def test_cli_errors(argv, message, capsys, tmp_path):
    assert cli.main(argv + ["--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert message in err and "bs_lcff_cpn_1" in err


@pytest.mark.parametrize("argv", [["dq", "bs_lcff_cpn_1", "--config", "noconfig"], ["dq", "bs_lcff_cpn_1", "--corner", "nocorner"],
                                  ["dq"]])
def test_cli_refuses_unknown_config_corner_or_no_cell(argv, capsys):
    with pytest.raises(SystemExit) as exc:
        cli.main(argv)
    assert exc.value.code == 2
    assert "invalid choice" in capsys.readouterr().err or argv == ["dq"]


def test_run_refuses_unknown_corner():
    with pytest.raises(dq.DqError, match="unknown corner"):
        dq.run(["bs_lcff_cpn_1"], "core-boundary", "nocorner")
