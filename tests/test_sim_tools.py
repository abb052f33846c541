"""Tool-running tests of the behavioural checks: Icarus truth tables and ngspice decks."""
import time
from pathlib import Path

import pytest

from border_shift import rules
from border_shift.signoff import sim, verilog_model as vm

pytestmark = pytest.mark.tools
CASES = Path(__file__).parent / "cases" / "sim"
VDD_CORE = rules.core.vddh
VDD_IO = rules.io.vddh


def _table(tmp_path, cell, inputs, outputs):
    return vm.truth_table(CASES / f"{cell}.v", cell, inputs, outputs, tmp_path / "iv")


def _job(netfile, cell, table=None, inputs=None):
    path = CASES / f"{netfile}.spice"
    return sim.CellJob(path, cell, sim.subckt_pins(path.read_text(), cell), table or {}, inputs)


def test_verilog_truth_tables(tmp_path):
    assert _table(tmp_path, "t_inv", ["A"], ["Y"]) == {(0,): {"Y": 1}, (1,): {"Y": 0}}
    assert _table(tmp_path, "t_nand2", ["A", "B"], ["Y"]) == \
        {(0, 0): {"Y": 1}, (0, 1): {"Y": 1}, (1, 0): {"Y": 1}, (1, 1): {"Y": 0}}
    a21 = _table(tmp_path, "t_a21oi", ["A1", "A2", "B1"], ["Y"])
    assert [a21[k]["Y"] for k in sorted(a21)] == [1, 0, 1, 0, 1, 0, 0, 0]
    assert _table(tmp_path, "t_conb", [], ["HI", "LO"]) == {(): {"HI": 1, "LO": 0}}
    # without -gspecify too
    assert vm.truth_table(CASES / "t_inv.v", "t_inv", ["A"], ["Y"], tmp_path / "ns", specify=False) \
        == {(0,): {"Y": 1}, (1,): {"Y": 0}}
    with pytest.raises(vm.VerilogModelError):
        vm.truth_table(CASES / "t_inv.v", "t_inv", ["A", "B"], ["Y"], tmp_path / "bad")


@pytest.mark.parametrize("corner", sim.CORNERS)
def test_core_truth_tables(tmp_path, corner):
    """One deck, four cells: right cells pass, the AND-OR with swapped A2/B1 fails."""
    a21 = _table(tmp_path, "t_a21oi", ["A1", "A2", "B1"], ["Y"])
    jobs = [_job("t_inv", "t_inv", _table(tmp_path, "t_inv", ["A"], ["Y"]), ["A"]),
            _job("t_nand2", "t_nand2", _table(tmp_path, "t_nand2", ["A", "B"], ["Y"]), ["A", "B"]),
            _job("t_a21oi", "t_a21oi", a21, ["A1", "A2", "B1"]),
            _job("t_a21oi_swapped", "t_a21oi_swapped", a21, ["A1", "A2", "B1"])]
    deck = sim.make_truth_table_deck_multi(jobs, corner, VDD_CORE)
    t0 = time.monotonic()
    levels = sim.parse_levels(sim.run_deck(deck, tmp_path, f"tt_{corner}"))
    print(f"core truth-table deck, 4 cells, {corner}: {time.monotonic() - t0:.1f} s")
    for cell in ("t_inv", "t_nand2", "t_a21oi"):
        job = next(j for j in jobs if j.cell == cell)
        assert sim.check_truth_table(levels[cell], job.table, VDD_CORE) == [], cell
    fails = sim.check_truth_table(levels["t_a21oi_swapped"], a21, VDD_CORE)
    assert len(fails) == 2 and "(0, 0, 1)" in fails[0] and "(0, 1, 0)" in fails[1]


@pytest.mark.parametrize("corner", sim.CORNERS)
def test_io_inverter_truth_table(tmp_path, corner):
    table = _table(tmp_path, "t_inv_hv", ["A"], ["Y"])
    pins = sim.subckt_pins((CASES / "t_inv_hv.spice").read_text(), "t_inv_hv")
    deck = sim.make_truth_table_deck(CASES / "t_inv_hv.spice", "t_inv_hv", pins, table, corner, VDD_IO)
    levels = sim.parse_levels(sim.run_deck(deck, tmp_path, f"hv_{corner}"))
    assert sim.check_truth_table(levels["t_inv_hv"], table, VDD_IO) == []
    # the same netlist judged against the wrong (buffer) function fails on both vectors
    assert len(sim.check_truth_table(levels["t_inv_hv"], {(0,): {"Y": 0}, (1,): {"Y": 1}}, VDD_IO)) == 2


@pytest.mark.parametrize("corner", sim.CORNERS)
def test_tie_levels_and_leakage(tmp_path, corner):
    table = _table(tmp_path, "t_conb", [], ["HI", "LO"])
    jobs = [_job("t_conb", "t_conb"), _job("t_conb_bad", "t_conb_bad"), _job("t_fill", "t_fill"),
            _job("t_decap_short", "t_decap_short")]
    dc = sim.parse_dc(sim.run_deck(sim.make_dc_deck_multi(jobs, corner, VDD_CORE), tmp_path, f"dc_{corner}"))
    assert sim.check_truth_table({(): dc["t_conb"]["levels"]}, table, VDD_CORE) == []
    assert sim.check_leakage(dc["t_conb"]["ileak"]) == []
    assert len(sim.check_truth_table({(): dc["t_conb_bad"]["levels"]}, table, VDD_CORE)) == 2
    assert sim.check_leakage(dc["t_fill"]["ileak"]) == []
    assert sim.check_leakage(dc["t_decap_short"]["ileak"])          # 100 kOhm short: 18 uA


@pytest.mark.parametrize("corner", sim.CORNERS)
def test_decap_capacitance(tmp_path, corner):
    jobs = [_job("t_decap", "t_decap"), _job("t_decap_short", "t_decap_short"), _job("t_fill", "t_fill")]
    out = sim.run_deck(sim.make_decap_deck_multi(jobs, corner, VDD_CORE), tmp_path, f"decap_{corner}")
    cap, leak = sim.parse_decap(out), sim.parse_leakage(out)
    # 1x1 um nfet + 1x1 um pfet in inversion (~8 fF/um^2 each) + 0.3 fF wiring
    assert sim.check_decap(cap["t_decap"], 10.0, 25.0) == [], cap
    assert sim.check_leakage(leak["t_decap"]) == []
    assert sim.check_leakage(leak["t_decap_short"])
    assert sim.check_decap(cap["t_fill"], 10.0, 25.0)                 # a fill cell is not a decap
    assert cap["t_fill"] == pytest.approx(0.05, rel=1e-3)


def test_missing_subckt_is_an_error(tmp_path):
    deck = sim.make_truth_table_deck(CASES / "t_inv.spice", "t_nosuch", ["A", "Y", "VPWR", "VGND"],
                                     {(0,): {"Y": 1}, (1,): {"Y": 0}}, "tt", VDD_CORE)
    with pytest.raises(sim.SignoffError):
        sim.run_deck(deck, tmp_path, "bad")
