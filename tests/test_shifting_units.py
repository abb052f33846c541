"""No-tool unit tests of the level-shifting proof benches: deck builders, parsers and checks."""
import math
from pathlib import Path

import pytest

from border_shift.signoff import shifting as S

DRV = S.Driver("bs_inv_1", ["VGND", "VPWR", "VPB", "VNB", "Y", "A"], Path("/x/inv.spice"))
BUF = {(0,): {"X": 0}, (1,): {"X": 1}}


def buf(label="b", pins=("A", "X", "VGND", "VNB", "VPB", "VPWR", "VDDL")):
    return S.Dut("cellb", list(pins), ["A"], ["X"], BUF, label, Path("/x/b.spice"))


def nand_diff():
    table = {(a, b): {"X": int(not (a and b))} for a in (0, 1) for b in (0, 1)}
    return S.Dut("nd", ["A", "A_N", "B", "B_N", "X", "VGND", "VNB", "VPB", "VPWR", "VDDL"],
                 ["A", "A_N", "B", "B_N"], ["X"], table, "nd")


def iso():
    table = {(a, s): {"X": int(a and not s)} for a in (0, 1) for s in (0, 1)}
    return S.Dut("iso", ["A", "SLEEP", "X", "VGND", "VNB", "VPB", "VPWR", "VDDL"], ["A", "SLEEP"], ["X"], table)


# ---- vectors, tables, cell classes --------------------------------------------------------
@pytest.mark.parametrize("n", [0, 1, 2, 3])
def test_gray_covers_all_and_steps_one_bit(n):
    g = S.gray_vectors(n)
    assert len(set(g)) == 2 ** n
    c = S.cyclic_gray(n)
    assert c[0] == c[-1] and len(c) == 2 ** n + 1
    for a, b in zip(c, c[1:]):
        assert sum(x != y for x, y in zip(a, b)) == (1 if n else 0)


def test_table_over_independent_keeps_complementary_vectors():
    full = {}
    for a in (0, 1):
        for an in (0, 1):
            full[(a, an)] = {"X": a}
    t = S.table_over_independent(full, ["A", "A_N"], ["A"])
    assert t == {(0,): {"X": 0}, (1,): {"X": 1}}


def test_level_converting_by_vddl_or_differential_pair():
    assert S.is_level_converting(["A", "X", "VGND", "VPWR", "VDDL"], ["A"])
    assert S.is_level_converting(["A", "A_N", "X", "VGND", "VPWR"], ["A", "A_N"])
    assert not S.is_level_converting(["A", "Y", "VGND", "VPWR"], ["A"])
    assert not S.is_level_converting(["A_N", "B", "Y", "VGND", "VPWR"], ["A_N", "B"])


def test_dut_pins_are_validated():
    with pytest.raises(S.BenchError):
        S.Dut("c", ["A", "VGND"], ["A"], ["X"], BUF)
    with pytest.raises(S.BenchError):
        S.Dut("c", ["A", "X", "Q", "VGND"], ["A"], ["X"], BUF)
    assert nand_diff().complements == {"A_N": "A", "B_N": "B"}
    assert nand_diff().independent == ["A", "B"]


# ---- deck builders ------------------------------------------------------------------------
def test_transition_block_drives_ammeters_loads_and_delays():
    b = S.transition_block("p", buf(), DRV, 21.0, 2000, 1.8)
    text = "\n".join(b.lines)
    # DUT supplies behind ammeters with + on the shared rail (positive = into the cell)
    assert "Vp_am_vpwr vpwr p_vpwr 0" in text and "Vp_am_vddl vddl p_vddl 0" in text
    assert "Xp p_a p_x 0 0 p_vpwr p_vpwr p_vddl cellb" in text
    # the driver is the inverter on VDDL (behind its own ammeter p_dl); its input pattern is the
    # inverse of A (0 1 0 -> 1 0 1)
    assert "Vp_am_dl vddl p_dl 0" in text
    assert "Xp_drv_a 0 p_dl p_dl 0 p_a p_din_a bs_inv_1" in text
    assert "Bp_din_a p_din_a 0 V = V(p_dl) * V(p_pat_a)" in text
    assert "PWL(0 1 2000p 1 2050p 0 4000p 0 4050p 1)" in text
    assert "Cp_ld_x p_x 0 21f" in text
    assert b.tstop_ps == 3 * 2000
    ctl = "\n".join(b.measures)
    assert ctl.count("echo DELAY") == 2          # rise at step 1, fall at step 2
    assert "val=$&vhalf_l td=2000p rise=1 targ v(p_x) val=0.9 td=2000p rise=1" in ctl
    assert "td=4000p fall=1 targ v(p_x) val=0.9 td=4000p fall=1" in ctl
    assert len(b.delay_vars) == 2 and len(b.ok_terms) == 3


def test_fanout_load_is_14_inverters_on_vddh():
    b = S.transition_block("p", buf(), DRV, ("inv", 14), 2000, 1.8)
    loads = [l for l in b.lines if l.startswith("Xp_ld_")]
    assert len(loads) == 14 and "m=" not in "".join(loads)
    assert loads[13] == "Xp_ld_x_13 0 vpwr vpwr 0 p_lo_x_13 p_x bs_inv_1"
    assert S.load_name(("inv", 14)) == "14inv" and S.load_name(21.0) == "c21f"


def test_differential_inputs_get_complement_drivers_and_sleep_is_vddh():
    text = "\n".join(S.transition_block("p", nand_diff(), DRV, 21.0, 1000, 1.8).lines)
    for pin in ("a", "a_n", "b", "b_n"):
        assert f"Xp_drv_{pin} 0 p_dl p_dl 0 p_{pin} p_din_{pin} bs_inv_1" in text
    pa = [l for l in text.splitlines() if l.startswith("Vp_pat_a ")][0]
    pan = [l for l in text.splitlines() if l.startswith("Vp_pat_a_n ")][0]
    assert pa.split("PWL")[1] != pan.split("PWL")[1]
    t2 = "\n".join(S.transition_block("p", iso(), DRV, 21.0, 1000, 1.8).lines)
    assert "Xp_drv_sleep 0 vpwr vpwr 0 p_sleep p_din_sleep bs_inv_1" in t2
    assert "V = V(vpwr) * V(p_pat_sleep)" in t2


def test_missing_table_vectors_are_an_error():
    d = S.Dut("c", ["A", "X", "VGND", "VPWR", "VDDL"], ["A"], ["X"], {(0,): {"X": 0}})
    with pytest.raises(S.BenchError):
        S.transition_block("p", d, DRV, 21.0, 1000, 1.8)


def test_static_blocks_one_copy_per_state():
    blocks = S.static_blocks("s", nand_diff(), DRV, "nd/static")
    assert len(blocks) == 4 and all(not b.measures and b.tstop_ps == 0 for b in blocks)
    ctl = "\n".join(blocks[0].op_measures)
    assert "let ss0_si_vpwr = i(vss0_am_vpwr)" in ctl and "echo ISTATIC nd/static 00 VPWR" in ctl


def test_sequencing_block_ramps_its_own_vddl_with_sleep_high():
    b = S.sequencing_block("q", iso(), DRV, 1, 1.8, 1.25, 2000, 1000, 4000)
    assert "from=5000p to=7000p" in "\n".join(b.measures)          # second half of the off phase
    text = "\n".join(b.lines)
    assert "Vq_src q_vddlsrc 0 PWL(0 1.25 2000p 1.25 3000p 0 7000p 0 8000p 1.25 10000p 1.25)" in text
    assert "Vq_am_vddl q_vddlsrc q_vddl 0" in text
    assert "Xq_drv_a 0 q_vddlsrc q_vddlsrc 0 q_a q_din_a bs_inv_1" in text
    assert "PWL(0 0)" in [l for l in b.lines if l.startswith("Vq_pat_sleep")][0]  # inverter input 0 -> SLEEP 1
    ctl = "\n".join(b.measures)
    for w in ("on_before", "off", "on_after", "ramps"):
        assert f"ivpwr_max_{w}" in ctl
    for w in ("on_before", "off", "on_after"):
        assert f"ivpwr_min_{w}" in ctl
    assert b.tstop_ps == 10000


def test_make_deck_plain_and_sweep():
    blocks = [S.transition_block("p", buf(), DRV, 21.0, 1000, 1.8)]
    deck = S.make_deck(blocks, "ss", 1.8, 1.25, [Path("/x/inv.spice"), Path("/x/inv.spice"), Path("/x/b.spice")],
                       "t", pdk_root="/pdk")
    assert deck.count(".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice ss") == 1
    assert deck.count(".include /x/inv.spice") == 1
    assert "scale" not in deck and "Vvddl vddl 0 DC 1.25" in deck and ".option method=gear" in deck and "let vhalf_l = 0.625" in deck
    sw = S.make_deck(blocks, "tt", 1.8, 1.25, [], "t", sweep=(1.25, 0.4, 0.05), pdk_root="/pdk")
    assert "alter vvddl dc = $&vl" in sw and "while vl > 0.375" in sw and "break" in sw
    assert 'set nom_p_d1_0 = "$&p_d1_0"' in sw
    for d in (deck, sw):                                    # bounded time step (see TRAN_MAX_STEP_PS)
        assert f"tran {S.TRAN_STEP_PS}p 3000p 0 {S.TRAN_MAX_STEP_PS}p" in d
    with pytest.raises(S.BenchError):
        S.make_deck([S.static_block("s", buf(), DRV, (0,))], "tt", 1.8, 1.25, [], "t", sweep=(1, 0.5, 0.1),
                    pdk_root="/pdk")
    with pytest.raises(S.BenchError):
        S.make_deck([], "tt", 1.8, 1.25, [], "t", pdk_root="/pdk")


def test_benches_run_without_klu(tmp_path, monkeypatch):
    """The shifting benches keep the sign-off start-up settings except KLU (io DCVSL decks crawled)."""
    assert "klu" not in S.SPICEINIT and "set ngbehavior=hsa" in S.SPICEINIT
    calls = []
    monkeypatch.setattr(S.sim, "require_tool", lambda name: "ngspice")
    monkeypatch.setattr(S.sim, "run_job", lambda *a, **k: calls.append(k) or "VDDL 1.25\n")
    S.run_bench("* deck\n", tmp_path, "b")
    assert (tmp_path / ".spiceinit").read_text() == S.SPICEINIT
    assert calls[0]["env"] == {"OMP_NUM_THREADS": "1"}


def test_static_deck_has_convergence_options():
    deck = S.static_deck([buf()], DRV, [], "core-boundary", "tt", 1.8, 1.25, pdk_root="/pdk")
    assert ".option gminsteps=100 itl1=300" in deck and "\nop\n" in deck and "tran" not in deck


# ---- parsers and checks -------------------------------------------------------------------
OUT = """
VDDL 1.25
LEVEL b 0 X 1e-6
LEVEL b 1 X 1.79
ISTATIC b 0 VPWR 3e-10
ISTATIC b 1 VPWR 2e-11
ISTATIC b 0 VDDL -0
CHARGE b 1 VPWR 2e-14
DELAY b 1 X rise 3e-10
DELAY b 2 X fall 2e-10
SEQ i X_max 1e-4
Error: measure  p_d3_0  (TRIG) : out of interval
"""


def test_parse_bench():
    r = S.parse_bench(OUT)["b"]
    assert r.levels == {(0,): {"X": 1e-6}, (1,): {"X": 1.79}}
    assert r.istatic[(0,)]["VPWR"] == 3e-10 and r.charge[1]["VPWR"] == 2e-14
    assert r.delays[(1, "X")] == ("rise", 3e-10)
    assert S.delays(r) == {"rise": 3e-10, "fall": 2e-10}
    assert S.worst_static(r) == 3e-10
    assert S.parse_bench(OUT)["i"].seq == {"X_max": 1e-4}
    assert math.isnan(S.parse_bench("LEVEL b 0 X").get("b").levels[(0,)]["X"])  # value never computed
    with pytest.raises(S.BenchError):
        S.parse_bench("LEVEL b 0")
    with pytest.raises(S.BenchError):
        S.parse_bench("ISTATIC b 0 VPWR $&x_failed")


def test_fatal_lines_ignore_failed_measurements_only():
    assert S.fatal_lines(OUT) == []
    assert S.fatal_lines(" meas tran d0 when v(a)=2 cross=1 failed!") == []
    assert S.fatal_lines("Error: unknown subckt: xyz") != []
    assert S.fatal_lines("Error: &c00_l0_0: no such variable.") != []


def test_check_swing_thresholds():
    r = S.parse_bench(OUT)["b"]
    assert S.check_swing(r, BUF, 1.8) == []              # 1.79 >= 1.71, 1e-6 <= 0.09
    r.levels[(1,)]["X"] = 1.70
    assert "high 1.700 V < 1.710 V" in S.check_swing(r, BUF, 1.8)[0]
    r.levels[(0,)]["X"] = 0.1
    assert len(S.check_swing(r, BUF, 1.8)) == 2
    assert S.check_swing(S.BenchResult(), BUF, 1.8)  # nothing simulated


def test_check_contention():
    r = S.parse_bench(OUT)["b"]
    assert S.check_contention(r, 5e-9) == []
    assert "state (0,)" in S.check_contention(r, 1e-10)[0]
    assert S.check_contention(S.BenchResult(), 1e-9) == ["no settled current measured"]


def test_check_sequencing():
    good = S.BenchResult(seq={"X_max": 1e-4, "X_min": -1e-4, "ivpwr_max_on_before": 1e-10,
                              "ivpwr_max_off": 3e-9, "ivpwr_max_on_after": 2e-10, "ivpwr_max_ramps": 1e-6,
                              "ivpwr_min_on_before": 1e-11, "ivpwr_min_off": -1e-10, "ivpwr_min_on_after": 0.0})
    assert S.check_sequencing(good, "X", 0, 1.8, 5e-9) == []
    assert "off" in S.check_sequencing(good, "X", 0, 1.8, 1e-9)[0]
    reverse = S.BenchResult(seq=dict(good.seq, ivpwr_min_off=-7e-9))   # current out of VPWR counts too
    assert "off" in S.check_sequencing(reverse, "X", 0, 1.8, 5e-9)[0]
    glitch = S.BenchResult(seq=dict(good.seq, X_max=0.2))
    assert "rose to 0.200 V" in S.check_sequencing(glitch, "X", 0, 1.8, 5e-9)[0]
    partial = S.BenchResult(seq={"X_max": 0.0, "X_min": 0.0})
    assert S.check_sequencing(partial, "X", 0, 1.8, 5e-9) == ["VDDH current not measured in every phase"]
    assert S.iso_value(iso(), "X") == 0


def _point(rise, fall, high=1.79):
    r = S.BenchResult(levels={(0,): {"X": 0.0}, (1,): {"X": high}})
    r.delays = {(1, "X"): ("rise", rise), (2, "X"): ("fall", fall)}
    return r


def test_min_vddl_is_last_contiguous_converting_point():
    sweep = {1.25: {"b": _point(3e-10, 2e-10)}, 1.2: {"b": _point(4e-10, 2e-10)},
             1.15: {"b": _point(6e-10, 3e-10)}, 1.1: {"b": _point(6.1e-10, 3e-10)},
             1.05: {"b": _point(5e-10, 2e-10)}}
    assert S.min_vddl(sweep, "b", BUF, 1.8, 1.25) == 1.15      # 6.1e-10 > 2 x 3e-10 stops at 1.1
    sweep[1.2]["b"] = _point(-1, 2e-10)                          # an edge that never came
    assert S.min_vddl(sweep, "b", BUF, 1.8, 1.25) == 1.25
    sweep[1.2]["b"] = _point(3e-10, 2e-10, high=1.5)             # no full swing
    assert S.min_vddl(sweep, "b", BUF, 1.8, 1.25) == 1.25
    sweep[1.25]["b"] = _point(3e-10, 2e-10, high=1.5)
    assert S.min_vddl(sweep, "b", BUF, 1.8, 1.25) is None


def test_parse_sweep_splits_points():
    out = "VDDL 1.25\nDELAY b 1 X rise 3e-10\nALIVE 1\nVDDL 1.2\nDELAY b 1 X rise 4e-10\n"
    sw = S.parse_sweep(out)
    assert sorted(sw) == [1.2, 1.25]
    assert sw[1.2]["b"].delays[(1, "X")][1] == 4e-10


# ---- kit netlist helpers ------------------------------------------------------------------
KIT = """* kit-like text
.subckt k_iso A LOW VGND VNB VPB VPWR X
X0 a_1_1# g X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 X g VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 g A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_1_1# A a_11# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt other A Y
.ends
"""


def test_kit_subckt_nets_and_tie():
    blk = S.kit_subckt(KIT, "k_iso")
    assert blk.startswith(".subckt k_iso") and blk.endswith(".ends") and "other" not in blk
    assert S.subckt_nets(blk)["a_1_1#"] == ["X0", "X3"]
    assert S.internal_only_nets(blk) == ["a_11#", "a_1_1#", "g"]
    tied = S.tie_net(blk, "a_1_1#", "VGND", "k_iso_tied")
    assert tied.splitlines()[0] == ".subckt k_iso_tied A LOW VGND VNB VPB VPWR X"
    assert "X0 VGND g X VNB" in tied and "X3 VGND A a_11# VNB" in tied  # a_11# untouched
    with pytest.raises(S.BenchError):
        S.tie_net(blk, "a_9#", "VGND", "t")
    with pytest.raises(S.BenchError):
        S.tie_net(blk, "a_1_1#", "NOPE", "t")
    with pytest.raises(S.BenchError):
        S.kit_subckt(KIT, "k_is")


def test_lef_size_and_energy():
    lef = "MACRO a\n  SIZE 6.440 BY 5.440 ;\nEND a\nMACRO b\n  SIZE 1 BY 2 ;\nEND b\n"
    assert S.lef_size(lef, "a") == (6.44, 5.44) and S.lef_size(lef, "b") == (1.0, 2.0)
    with pytest.raises(S.BenchError):
        S.lef_size(lef, "c")
    r = S.BenchResult(charge={1: {"VPWR": 2e-14}, 2: {"VPWR": 1e-14}})
    e = S.transition_energy(r, "VPWR", 1.8)
    assert e["rise"] == pytest.approx(3.6e-14) and e["mean"] == pytest.approx(2.7e-14)


def test_sweep_min_vddl_rejects_an_early_stop():
    d = buf()
    pt = "LEVEL b 0 X 0\nLEVEL b 1 X 1.8\nDELAY b 1 X rise 3e-10\nDELAY b 2 X fall 3e-10\n"
    out = "VDDL 1.25\n" + pt + "VDDL 1.2\n" + pt
    with pytest.raises(S.BenchError):
        S.sweep_min_vddl([d], out, 1.8, 1.25, floor=0.4)
    assert S.sweep_min_vddl([d], out, 1.8, 1.25, floor=1.2) == {"b": 1.2}
    dead = "VDDL 1.15\nLEVEL b 0 X 0\nLEVEL b 1 X 0.5\nDELAY b 1 X rise -1\nDELAY b 2 X fall 3e-10\n"
    assert S.sweep_min_vddl([d], out + dead, 1.8, 1.25, floor=0.4) == {"b": 1.2}


def test_aborted_transient_is_an_error_except_in_sweeps():
    out = ("doAnalyses: TRAN:  Timestep too small; time = 5.3e-08, timestep = 2.5e-23: cause unrecorded.\n"
           "tran simulation(s) aborted\nError: &w0_l4_0: no such variable.\nLEVEL b 0 X\nDELAY b 2 X fall\n")
    assert S.fatal_lines(out)
    assert S.fatal_lines(out, allow_aborted=True) == []
    r = S.parse_bench(out)["b"]
    assert S.check_swing(r, {(0,): {"X": 0}}, 1.8) == ["vector (0,) X: not measured"]
    nom = _point(3e-10, 2e-10)
    r.levels[(1,)] = {"X": 1.8}
    r.levels[(0,)] = {"X": 0.0}
    r.delays[(1, "X")] = ("rise", 3e-10)
    assert not S.converts(r, nom, BUF, 1.8)                      # the fall delay is nan
