"""Unit tests of the sequence check's builders and parsers (no tools)."""
from pathlib import Path

import pytest

from border_shift.signoff import seqsim
from border_shift.signoff.verilog_model import VerilogModelError


def test_is_sequential():
    assert seqsim.is_sequential("always @(posedge CLK) q <= D;")
    assert seqsim.is_sequential("always @ ( negedge CLK or negedge RESET_B ) q <= 0;")
    assert seqsim.is_sequential("specify (posedge CLK => (Q +: D)) = (1, 1); endspecify")
    assert not seqsim.is_sequential("assign Y = ~A; specify (A => Y) = (0.1, 0.1); endspecify")
    assert not seqsim.is_sequential("// always @(posedge CLK)\nassign Y = A;")


def test_idle_levels():
    assert seqsim.idle_level("RESET_B") == 1 and seqsim.idle_level("SET_N") == 1
    assert seqsim.idle_level("RESET") == 0


def _transitions(values):
    return {(a, b) for a, b in zip(values, values[1:])}


def test_stimulus_covers_every_data_transition():
    stim = seqsim.make_stimulus(["CLK", "D"])
    assert _transitions([c["D"] for c in stim]) == {(0, 1), (1, 0), (0, 0), (1, 1)}
    assert all(set(c) == {"D"} for c in stim)


def test_stimulus_asserts_and_releases_reset_against_both_data_values():
    stim = seqsim.make_stimulus(["CLK", "D", "RESET_B"])
    rb = [c["RESET_B"] for c in stim]
    assert _transitions(rb) >= {(1, 0), (0, 0), (0, 1)}
    asserted_d = {c["D"] for c in stim if c["RESET_B"] == 0}
    released_d = {stim[k]["D"] for k in range(1, len(stim)) if rb[k - 1] == 0 and rb[k] == 1}
    assert asserted_d == {0, 1} and released_d == {0, 1}
    with pytest.raises(seqsim.SeqSimError):
        seqsim.make_stimulus(["D"])


def test_testbench_timing_and_ports():
    stim = [{"D": 0}, {"D": 1}]
    tb = seqsim.make_seq_testbench("ff", ["CLK", "D", "VGND", "VPWR", "Q"], ["CLK", "D"], ["Q"], stim,
                                   period_ps=1000)
    assert ".VGND(1'b0)" in tb and ".VPWR(1'b1)" in tb and ".Q(out_Q)" in tb
    # per cycle: half period to the rising edge, a quarter high, sample 20 ps before the end
    assert tb.count("#500 in_CLK = 1'b1;") == 2 and tb.count("#250 in_CLK = 1'b0;") == 2
    assert tb.count("#230;") == 2 and tb.count('$display("SEQ %0d %b", 1, out_Q);') == 1
    with pytest.raises(VerilogModelError):
        seqsim.make_seq_testbench("ff", ["CLK", "D", "FOO", "Q"], ["CLK", "D"], ["Q"], stim)
    with pytest.raises(seqsim.SeqSimError):
        seqsim.make_seq_testbench("ff", ["CLK", "D", "Q"], ["CLK", "D"], ["Q"], [{}])


def test_parse_tb_output():
    text = "VCD info\nSEQ 0 x\nSEQ 1 1\nSEQ 2 0\n"
    assert seqsim.parse_seq_tb_output(text, ["Q"], 3) == [{"Q": "x"}, {"Q": 1}, {"Q": 0}]
    with pytest.raises(seqsim.SeqSimError):
        seqsim.parse_seq_tb_output("SEQ 0 1\n", ["Q"], 2)
    with pytest.raises(seqsim.SeqSimError):
        seqsim.parse_seq_tb_output("SEQ 0 1 1\n", ["Q"], 1)


def _job(stim, expected=()):
    return seqsim.SeqJob(Path("/x/ff.spice"), "ff", ["VGND", "VPWR", "D", "CLK", "Q", "VDDL"], ["CLK", "D"], ["Q"],
                         stim, list(expected))


def test_deck_sources_samples_and_clock_to_q():
    stim = [{"D": 0}, {"D": 1}, {"D": 1}]
    deck = seqsim.make_seq_deck([_job(stim, [{"Q": 0}, {"Q": 1}, {"Q": 1}])], "tt", 1.8, vddl=1.25,
                                input_swing=1.25, period_ps=1000, pdk_root="/pdk", tcq=True)
    assert "Xc0 c0_vgnd c0_vpwr c0_d c0_clk c0_q c0_vddl ff" in deck
    assert "Vc0_vddl c0_vddl 0 DC 1.25" in deck
    assert "PULSE(0 1.25 500p 50p 50p 200p 1000p)" in deck
    assert "PWL(0 0 1000p 0 1050p 1.25)" in deck
    for k, t in enumerate((980, 1980, 2980)):
        assert f"find v(c0_q) at={t}p" in deck and f"echo SEQ ff {k} Q $&s0_{k}_0" in deck
    # one clock-to-Q measurement, on the only cycle whose expected Q changes
    assert deck.count("meas tran t0_") == 1
    assert "trig v(c0_clk) val=0.625 rise=1 td=1000p targ v(c0_q) val=0.9 rise=1 td=1000p" in deck
    assert "tran 10p 3000p" in deck
    assert "meas tran t0_" not in seqsim.make_seq_deck([_job(stim, [{"Q": 0}, {"Q": 1}, {"Q": 1}])], "tt", 1.8,
                                                       vddl=1.25, pdk_root="/pdk")
    with pytest.raises(seqsim.SeqSimError):
        bad = _job(stim)
        bad.outputs = ["QN"]
        seqsim.make_seq_deck([bad], "tt", 1.8, vddl=1.25, pdk_root="/pdk")


def test_no_clock_to_q_across_an_asynchronous_reset():
    stim = [{"D": 1, "RESET_B": 1}, {"D": 1, "RESET_B": 1}, {"D": 1, "RESET_B": 0}, {"D": 1, "RESET_B": 1},
            {"D": 0, "RESET_B": 1}]
    job = seqsim.SeqJob(Path("/x/ff.spice"), "ff", ["VGND", "VPWR", "D", "CLK", "RESET_B", "Q"],
                        ["CLK", "D", "RESET_B"], ["Q"], stim, [{"Q": 1}, {"Q": 1}, {"Q": 0}, {"Q": 1}, {"Q": 0}])
    deck = seqsim.make_seq_deck([job], "tt", 1.8, period_ps=1000, pdk_root="/pdk", tcq=True)
    assert "PWL(0 1.8 2000p 1.8 2050p 0 3000p 0 3050p 1.8)" in deck
    # cycles 2 and 3 touch the reset; only cycle 4 (a clocked fall) is measured
    assert [ln.split()[2] for ln in deck.splitlines() if ln.startswith("meas tran t0_")] == ["t0_4_0"]


def test_parse_levels_and_tcq():
    out = "junk\nSEQ ff 0 Q 1.2e-06\nSEQ ff 1 Q 1.79\nTCQ ff 1 Q 4.5e-10\nTCQ ff 3 Q failed\n"
    assert seqsim.parse_seq_levels(out) == {"ff": {0: {"Q": 1.2e-06}, 1: {"Q": 1.79}}}
    assert seqsim.parse_tcq(out) == {"ff": {1: {"Q": 4.5e-10}}}


def test_check_sequence():
    exp = [{"Q": "x"}, {"Q": 0}, {"Q": 1}]
    good = {0: {"Q": 0.9}, 1: {"Q": 0.01}, 2: {"Q": 1.79}}
    assert seqsim.check_sequence(good, exp, 1.8) == []
    bad = {0: {"Q": 0.9}, 1: {"Q": 0.01}, 2: {"Q": 0.9}}
    assert seqsim.check_sequence(bad, exp, 1.8) == ["cycle 2 Q: expected 1, got 0.900 V"]
    assert seqsim.check_sequence({0: {"Q": 0}}, exp, 1.8) == ["cycle 1: not simulated", "cycle 2: not simulated"]
    low_first = {0: {"Q": 0.01}, 1: {"Q": 0.01}, 2: {"Q": 1.79}}
    assert seqsim.check_sequence(low_first, [{"Q": 0}, {"Q": "x"}, {"Q": 1}], 1.8) == ["cycle 1 Q: model gives 'x'"]
    assert seqsim.check_sequence({0: {"Q": 0}}, [{"Q": "x"}], 1.8) == ["the model never gives a defined output"]


def test_wrdata_and_transitions():
    text = " 0.0 1.8 0.0 0.0\n 1e-9 0.2 1e-9 1.8\n"
    assert seqsim.parse_wrdata(text, 2) == [[0.0, 1.8, 0.0], [1e-9, 0.2, 1.8]]
    with pytest.raises(seqsim.SeqSimError):
        seqsim.parse_wrdata(" 0 1 0\n", 2)
    # a dip that never reaches the low threshold is not a transition
    assert seqsim.count_transitions([1.8, 1.2, 1.8, 0.1, 0.1, 1.7, 1.8], 0.36, 1.44) == 2
    assert seqsim.count_transitions([0.9, 0.9], 0.36, 1.44) == 0
    assert seqsim.count_edges([1.8, 0.1, 1.8, 0.1, 0.2], 0.36, 1.44) == (1, 2)


def test_clocked_devices():
    text = "\n".join([
        # clock inverter, DCVSL-style pass device from CLK, a clocked stack under a data gate
        "X0 CKB CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "X1 CKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
        "X2 CKH.t1 VDDL.t0 CLK.t2 VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15",
        "X3 CKH CKB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
        "X4 X D n1 VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15",
        "X5 n1 CKB VGND VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15",
        "X6 X VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5",
        "X7 Q X VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15",
        "C1 X VGND 1f",
    ])
    assert len(seqsim.mos_devices(text)) == 8
    names = [d[0] for d in seqsim.clocked_devices(text, inputs=["D"])]
    assert names == ["X0", "X1", "X2", "X3", "X5"]


def test_vddl_swing_nets_and_vddh_pmos():
    text = "\n".join([
        # VDDL inverter D -> DB, pass NMOS DB -> SF restored by a VPWR keeper, SF -> VDDH inverter
        "X0 DB D VGND VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15",
        "X1 DB.t1 D.t0 VDDL.t2 VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15",
        "X2 SF P DB VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15",
        "X3 SF QI VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5",
        "X4 QI SF VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
        # transmission gate from D (VDDL) into X, VDDL inverter X -> MB
        "X5 X CLK D VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
        "X6 MB X VDDL VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
    ])
    assert seqsim.vddl_swing_nets(text, ["D", "CLK"]) == {"D", "CLK", "DB", "X", "MB"}
    assert seqsim.vddh_pmos_on_vddl_swing(text, ["D", "CLK"]) == []
    bad = text + "\nX7 Y MB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15"
    assert [d[0] for d in seqsim.vddh_pmos_on_vddl_swing(bad, ["D", "CLK"])] == ["X7"]


def test_deck_measures_q_before_every_clock_edge():
    stim = [{"D": 0}, {"D": 1}, {"D": 1}]
    deck = seqsim.make_seq_deck([_job(stim, [{"Q": 0}, {"Q": 1}, {"Q": 1}])], "tt", 1.8, vddl=1.25,
                                input_swing=1.25, period_ps=1000, pdk_root="/pdk")
    # from the data change at k*T to the clock's 50 % point (k*T + T/2 + edge/2), every cycle but the first
    assert seqsim.pre_edge_window(2, 1000, 50) == (2000, 2525)
    assert "meas tran l0_1_0 min v(c0_q) from=1000p to=1525p" in deck
    assert "meas tran h0_2_0 max v(c0_q) from=2000p to=2525p" in deck
    assert "echo PRE ff 2 Q $&l0_2_0 $&h0_2_0" in deck
    assert "l0_0_0" not in deck and deck.count("echo PRE ") == 2


def test_parse_pre_edge():
    out = "PRE ff 1 Q 1.2e-06 0.0012\nPRE ff 2 Q 0.2 1.79\nSEQ ff 1 Q 1.79\n"
    assert seqsim.parse_pre_edge(out) == {"ff": {1: {"Q": (1.2e-06, 0.0012)}, 2: {"Q": (0.2, 1.79)}}}


def test_check_before_edge():
    stim = [{"D": 0}, {"D": 1}, {"D": 1}, {"D": 0}]
    exp = [{"Q": 0}, {"Q": 1}, {"Q": 1}, {"Q": 0}]
    # Q holds its old value up to each edge (a dip that stays above VDDH/2 is not a change)
    good = {1: {"Q": (0.0, 0.05)}, 2: {"Q": (1.7, 1.8)}, 3: {"Q": (1.0, 1.8)}}
    assert seqsim.check_before_edge(good, exp, stim, 1.8) == []
    # Q rose in cycle 1 before its edge (a hold race / transparent latch), and fell in cycle 3
    bad = {1: {"Q": (0.0, 1.8)}, 2: {"Q": (1.7, 1.8)}, 3: {"Q": (0.02, 1.8)}}
    assert seqsim.check_before_edge(bad, exp, stim, 1.8) == [
        "cycle 1 Q: changed before the clock edge (was 0, reached 1.800 V)",
        "cycle 3 Q: changed before the clock edge (was 1, reached 0.020 V)"]
    assert seqsim.check_before_edge({1: {"Q": (0, 0)}}, exp[:2], stim[:2], 1.8) == []
    assert seqsim.check_before_edge({}, exp[:2], stim[:2], 1.8) == ["cycle 1 Q: not measured before the clock edge"]
    # after an undefined model value, and across an asynchronous reset, nothing is required
    assert seqsim.check_before_edge({}, [{"Q": "x"}, {"Q": 1}], stim[:2], 1.8) == []
    rstim = [{"D": 1, "RESET_B": 1}, {"D": 1, "RESET_B": 0}, {"D": 1, "RESET_B": 1}, {"D": 1, "RESET_B": 1}]
    rexp = [{"Q": 1}, {"Q": 0}, {"Q": 1}, {"Q": 1}]
    fell = {1: {"Q": (0.0, 1.8)}, 2: {"Q": (0.0, 0.1)}, 3: {"Q": (1.7, 1.8)}}
    assert seqsim.check_before_edge(fell, rexp, rstim, 1.8) == []
