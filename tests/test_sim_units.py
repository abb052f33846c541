"""Unit tests of the simulation job builders and parsers (no simulator runs here)."""
from pathlib import Path

import pytest

from border_shift.signoff import sim, verilog_model as vm

CASES = Path(__file__).parent / "cases" / "sim"
A21OI = {(a1, a2, b1): {"Y": int(not ((a1 and a2) or b1))}
         for a1 in (0, 1) for a2 in (0, 1) for b1 in (0, 1)}


def test_subckt_pins_and_models():
    text = (CASES / "t_a21oi.spice").read_text()
    assert sim.subckt_pins(text, "t_a21oi") == ["VPB", "VNB", "VGND", "VPWR", "A1", "A2", "B1", "Y"]
    assert sim.subckt_pins(".subckt c A B\n+ Y VPWR\n+ VGND\nX0 a b c d e\n", "c") == \
        ["A", "B", "Y", "VPWR", "VGND"]
    assert sim.netlist_models(text) == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
    assert sim.netlist_models((CASES / "t_inv_hv.spice").read_text()) == \
        {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}
    with pytest.raises(sim.SimError):
        sim.subckt_pins(text, "nope")


def test_truth_table_deck_form():
    pins = sim.subckt_pins((CASES / "t_a21oi.spice").read_text(), "t_a21oi")
    deck = sim.make_truth_table_deck(CASES / "t_a21oi.spice", "t_a21oi", pins, A21OI, "ss", 1.8,
                                     load_ff=3, settle_ps=1000, inputs=["A1", "A2", "B1"],
                                     pdk_root="/pdk")
    lines = deck.splitlines()
    assert lines.count(".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice ss") == 1
    assert sum(l.startswith(".include") for l in lines) == 1
    # VPB tied to VPWR, VNB to VGND, pins in subckt order
    assert "Xc0 c0_vpwr c0_vgnd c0_vgnd c0_vpwr c0_a1 c0_a2 c0_b1 c0_y t_a21oi" in lines
    assert "Cc0_load_0 c0_y 0 3f" in lines
    # no unit-suffixed w/l and no scale option: the lib's models_global sets scale 1u
    assert ".option scale" not in deck.lower() and "w=" not in deck.lower()
    # 8 vectors, 1 ns each -> tran to 8000 ps; sample 10 ps before each vector's end
    assert "tran 10p 8000p" in lines
    assert "meas tran m0_7_0 find v(c0_y) at=7990p" in lines
    assert "echo LEVEL t_a21oi 111 Y $&m0_7_0" in lines
    # B1 (LSB) toggles every vector; A1 (MSB) rises once at 4 ns with a 50 ps edge
    pwl = [l for l in lines if l.startswith("Vc0_in_0 ")][0]
    assert pwl == "Vc0_in_0 c0_a1 0 PWL(0 0 4000p 0 4050p 1.8)"


def test_truth_table_deck_multi_and_swing():
    pins = ["A", "Y", "VPWR", "VGND", "VPB", "VNB", "VDDL"]
    job = sim.CellJob(Path("/x/ls.spice"), "ls", pins, {(0,): {"Y": 0}, (1,): {"Y": 1}})
    assert job.input_pins() == ["A"]
    deck = sim.make_truth_table_deck_multi([job, job], "tt", 3.3, vddl=1.8, input_swing=1.8,
                                           pdk_root="/pdk")
    assert "Vc1_vddl c1_vddl 0 DC 1.8" in deck and "Vc0_vpwr c0_vpwr 0 DC 3.3" in deck
    assert "Vc0_in_0 c0_a 0 PWL(0 0 2000p 0 2050p 1.8)" in deck
    assert deck.count(".include /x/ls.spice") == 1
    with pytest.raises(sim.SimError):     # VDDL pin without a VDDL supply
        sim.make_truth_table_deck_multi([job], "tt", 3.3, pdk_root="/pdk")
    bad = sim.CellJob(Path("/x/c.spice"), "c", ["A", "B", "Y", "VPWR", "VGND"], {(0,): {"Y": 1}}, ["A"])
    with pytest.raises(sim.SimError):     # B is neither input, output nor supply
        sim.make_truth_table_deck_multi([bad], "tt", 1.8, pdk_root="/pdk")
    with pytest.raises(ValueError):
        sim.lib_line("nocorner", "/pdk")


def test_parse_and_check_truth_table():
    out = "junk\nLEVEL t_a21oi 000 Y 1.79\nLEVEL t_a21oi 001 Y 4.5e-07\n  LEVEL t_a21oi 110 Y 0.95\n"
    lv = sim.parse_levels(out)
    assert lv == {"t_a21oi": {(0, 0, 0): {"Y": 1.79}, (0, 0, 1): {"Y": 4.5e-07}, (1, 1, 0): {"Y": 0.95}}}
    fails = sim.check_truth_table(lv["t_a21oi"], A21OI, 1.8)
    assert any("(1, 1, 0) Y: expected 0, got 0.950" in f for f in fails)      # mid-rail is a fail
    assert sum("not simulated" in f for f in fails) == 5
    full = {k: {"Y": 1.8 * v["Y"]} for k, v in A21OI.items()}
    assert sim.check_truth_table(full, A21OI, 1.8) == []
    # thresholds are inclusive at 0.9 / 0.1 * VDDH
    edge = dict(full)
    edge[(0, 0, 0)] = {"Y": sim.HIGH_FRAC * 1.8}
    edge[(1, 1, 1)] = {"Y": sim.LOW_FRAC * 1.8}
    assert sim.check_truth_table(edge, A21OI, 1.8) == []
    edge[(0, 0, 0)] = {"Y": sim.HIGH_FRAC * 1.8 - 1e-3}
    assert len(sim.check_truth_table(edge, A21OI, 1.8)) == 1
    # an 'x' in the model is a failure, not a skip
    assert sim.check_truth_table({(): {"HI": 1.8}}, {(): {"HI": "x"}}, 1.8)
    with pytest.raises(sim.SimError):
        sim.parse_levels("LEVEL c 0 Y failed")


def test_dc_and_decap_decks_and_parsers():
    job = sim.CellJob(CASES / "t_conb.spice", "t_conb", ["VPWR", "VGND", "VPB", "VNB", "HI", "LO"])
    deck = sim.make_dc_deck_multi([job], "tt", 1.8, pdk_root="/pdk")
    assert "\nop\n" in deck and "echo LEVEL t_conb - HI $&l0_0" in deck
    assert "let i0_vpwr = -i(vc0_vpwr)" in deck
    d = sim.make_decap_deck(CASES / "t_decap.spice", "t_decap", ["VPWR", "VGND", "VPB", "VNB"], "ss", 1.8,
                            pdk_root="/pdk")
    assert "Vc0_vpwr c0_vpwr 0 DC 1.8 AC 1" in d and "ac lin 1 1e+06 1e+06" in d
    with pytest.raises(sim.SimError):
        sim.make_decap_deck(CASES / "t_inv.spice", "t_inv", ["A", "Y", "VPWR", "VGND"], "tt", 1.8,
                            pdk_root="/pdk")
    out = "LEVEL t_conb - HI 1.8\nLEVEL t_conb - LO 1e-9\nILEAK t_conb VPWR 2e-12\nCAP t_decap 1.5e-14\n"
    dc = sim.parse_dc(out)
    assert dc["t_conb"] == {"levels": {"HI": 1.8, "LO": 1e-9}, "ileak": {"VPWR": 2e-12}}
    assert sim.check_truth_table({(): dc["t_conb"]["levels"]}, {(): {"HI": 1, "LO": 0}}, 1.8) == []
    assert sim.check_truth_table({(): dc["t_conb"]["levels"]}, {(): {"HI": 0, "LO": 1}}, 1.8)
    assert sim.check_leakage(dc["t_conb"]["ileak"]) == []
    assert sim.check_leakage({"VPWR": 1.8e-5})
    assert sim.check_leakage({})
    assert sim.parse_decap(out) == {"t_decap": pytest.approx(15.0)}
    assert sim.check_decap(15.0, 10, 20) == [] and sim.check_decap(5.0, 10, 20) and sim.check_decap(None, 1, 2)


def test_verilog_testbench_builder():
    src = "module m (Y, A, B, VPWR, VGND);\n output Y; input A, B; input VPWR, VGND;\nendmodule\n"
    assert vm.module_ports(src, "m") == ["Y", "A", "B", "VPWR", "VGND"]
    ansi = "module n #(parameter P=1) (\n  output wire [0:0] Y, // out\n  input A\n);\nendmodule"
    assert vm.module_ports(ansi, "n") == ["Y", "A"]
    tb = vm.make_testbench("m", ["Y", "A", "B", "VPWR", "VGND"], ["A", "B"], ["Y"])
    assert ".VPWR(1'b1)" in tb and ".VGND(1'b0)" in tb and tb.count("$display") == 4
    with pytest.raises(vm.VerilogModelError):
        vm.make_testbench("m", ["Y", "A", "B", "CLK"], ["A", "B"], ["Y"])
    with pytest.raises(vm.VerilogModelError):
        vm.make_testbench("m", ["Y", "A"], ["A", "B"], ["Y"])
    table = vm.parse_tt_output("x\nTT 0 0 | 1\nTT 0 1 | 1\nTT 1 0 | x\nTT 1 1 | 0\n", ["A", "B"], ["Y"])
    assert table == {(0, 0): {"Y": 1}, (0, 1): {"Y": 1}, (1, 0): {"Y": "x"}, (1, 1): {"Y": 0}}
    with pytest.raises(vm.VerilogModelError):
        vm.parse_tt_output("TT 0 0 | 1\n", ["A", "B"], ["Y"])
