"""Datasheet pieces without the repository's cells: hand-written cases in tests/cases/datasheet/.

Liberty numbers (middle table point, worst `when` state), the page text, function tables (truth and
state tables), the proof summary, and the small helpers of collect.py. One test runs Icarus.
"""
import json
from pathlib import Path

import pytest

from border_shift import rules
from border_shift.datasheet import collect, proofs
from border_shift.datasheet.function import (Function, parse_state_output, reduce_differential,
                                             state_function, state_rows, truth_rows, FunctionError)
from border_shift.datasheet.numbers import NumbersError, cell_numbers
from border_shift.datasheet.page import CellFacts, LibertySource, PinFacts, page_text

CASES = Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture(scope="module")
def lib():
    from border_shift.char.liberty import parse_liberty
    return parse_liberty((CASES / "t_lib.lib").read_text())


# ---- Liberty numbers ---------------------------------------------------------------------------------
def test_numbers_middle_point_and_worst_state(lib):
    n = cell_numbers(lib, "t_xor2")
    assert (n.slew.text, n.load.text) == ("0.1", "0.01")
    assert n.units == {"time_unit": "1ns", "leakage_power_unit": "1nW", "capacitive_load_unit": "1pf"}
    [arc] = n.arcs
    assert (arc.related, arc.pin, arc.timing_type, arc.states) == ("A", "Y", "combinational", 2)
    # worst over the two `when` states, at the middle point [1][1]
    assert {k: v.text for k, v in arc.values.items()} == {
        "cell_rise": "0.25", "cell_fall": "0.5", "rise_transition": "0.061", "fall_transition": "0.0515"}
    energy = {(e.related, e.pin, e.supply): ({k: v.text for k, v in e.values.items()}, e.states) for e in n.energy}
    assert energy == {("A", "Y", "VPWR"): ({"rise_power": "0.0123", "fall_power": "0.0222"}, 2),
                      ("", "A", "VDDL"): ({"rise_power": "0.002", "fall_power": "0.005"}, 1)}
    assert {p: v.text for p, v in n.pin_caps.items()} == {"A": "0.0021", "B": "0.0019"}
    assert n.leakage_total.text == "0.25"
    assert {s: (lo.text, hi.text, k) for s, (lo, hi, k) in n.leakage.items()} == {
        "VPWR": ("0.1", "0.4", 2), "VDDL": ("0.003", "0.02", 2)}
    assert n.area.text == "7.8144"


def test_numbers_sequential(lib):
    n = cell_numbers(lib, "t_dff")
    [arc] = n.arcs
    assert (arc.related, arc.pin, arc.timing_type) == ("CLK", "Q", "rising_edge")
    assert {k: v.text for k, v in arc.values.items()} == {"cell_rise": "0.333", "cell_fall": "0.301"}
    cons = {(c.pin, c.related, c.timing_type): {k: v.text for k, v in c.values.items()} for c in n.constraints}
    assert cons == {("D", "CLK", "setup_rising"): {"rise_constraint": "0.0812", "fall_constraint": "0.0934"},
                    ("D", "CLK", "hold_rising"): {"rise_constraint": "-0.021", "fall_constraint": "-0.0305"}}
    assert {k: v.text for k, v in n.min_pulse.items()} == {("CLK", "high"): "0.071", ("CLK", "low"): "0.052"}
    [clk] = n.energy
    assert (clk.pin, clk.supply, clk.values["rise_power"].text, clk.values["fall_power"].text) == \
        ("CLK", "VPWR", "0.02", "0.05")


def test_numbers_missing_cell(lib):
    with pytest.raises(NumbersError, match="t_nand9"):
        cell_numbers(lib, "t_nand9")


# ---- page text ---------------------------------------------------------------------------------------
def _facts(**kw):
    base = dict(cell="t_xor2", config="core-boundary", description="Test XOR.", vddh=1.8, vddl=1.25,
                width_um=1.92, height_um=4.07, site_um=0.48, lef_class="CORE", devices=12, level_converting=True,
                pins=[PinFacts("A", "input", "SIGNAL", ["li1"], "VDDL swing (1.25 V)"),
                      PinFacts("Y", "output", "SIGNAL", ["li1"], "VDDH swing (1.8 V)"),
                      PinFacts("VDDL", "supply", "POWER", ["met2"], "supply VDDL, 1.25 V")],
                function=Function("truth", ["A", "Y"], [["0", "0"], ["1", "1"]]), picture="t_xor2.png")
    base.update(kw)
    return CellFacts(**base)


def test_page_without_liberty_says_so_and_gives_no_numbers():
    f = _facts(liberty=[LibertySource("tt", "lib/x/tt.lib", None, "`lib/x/tt.lib` does not exist"),
                        LibertySource("ss", "lib/x/ss.lib", None, "`lib/x/ss.lib` has no cell t_xor2")])
    text = page_text(f)
    assert "- tt: **no Liberty yet** for this cell (`lib/x/tt.lib` does not exist); no tt numbers are given." in text
    assert "has no cell t_xor2" in text
    for section in ("### Delay", "### Internal energy", "### Leakage", "### Input capacitance"):
        assert section not in text
    assert "| size | 1.92 x 4.07 um = 7.8144 um^2 |" in text
    assert "| width | 4 sites of 0.48 um |" in text
    assert "![t_xor2 layout](t_xor2.png)" in text
    assert "| VDDL | supply | POWER | met2 | supply VDDL, 1.25 V |" in text
    assert page_text(f) == text                      # deterministic


def test_page_numbers_and_missing_corner(lib):
    f = _facts(liberty=[LibertySource("tt", "lib/t_lib.lib", cell_numbers(lib, "t_xor2")),
                        LibertySource("ss", "lib/ss.lib", None, "`lib/ss.lib` does not exist")])
    text = page_text(f)
    assert "| A -> Y (worst of 2 states) | combinational | 0.25 | - | 0.5 | - | 0.061 | - | 0.0515 | - |" in text
    assert "| A -> Y (worst of 2 states) | VPWR | 0.0123 | - | 0.0222 | - |" in text
    assert "| A (input) | VDDL | 0.002 | - | 0.005 | - |" in text
    assert "| VPWR, max over 2 states | 0.4 | - |" in text
    assert "middle point: tt: input slew 0.1, load 0.01." in text
    assert "ss: **no Liberty yet**" in text


def test_page_proofs_section():
    run = {"tt": {"swing": {"pass": True, "failures": [], "vhigh_min_V": "1.799", "vlow_max_mV": "0.06"},
                  "min_vddl_V": "1.10"},
           "ss": {"swing": {"pass": False, "failures": ["swing/c21f (2)"], "vhigh_min_V": "1.245",
                            "vlow_max_mV": "2.13"}, "min_vddl_V": "1.25"}}
    text = page_text(_facts(proofs=run))
    assert "| tt | pass | 1.799 V | 0.06 mV | 1.10 V |" in text
    assert "| ss | FAIL: swing/c21f (2) | 1.245 V | 2.13 mV | 1.25 V (= nominal: no margin) |" in text
    none = page_text(_facts(proofs={"tt": {"min_vddl_V": None}}))
    assert "| tt | not run | - | - | none: no swept VDDL converts |" in none
    assert "| ss | not run | - | - | - |" in none
    assert "No level-shifting proof result" in page_text(_facts())
    assert "## Level conversion" not in page_text(_facts(level_converting=False))


# ---- function tables ---------------------------------------------------------------------------------
def test_truth_rows_and_differential_reduction():
    inputs = ["A", "A_N", "B", "B_N"]
    table = {}
    for v in [(a, an, b, bn) for a in (0, 1) for an in (0, 1) for b in (0, 1) for bn in (0, 1)]:
        valid = v[0] != v[1] and v[2] != v[3]
        table[v] = {"X": int(not (v[0] and v[2])) if valid else "x"}
    reduced, true_inputs = reduce_differential(table, inputs)
    assert true_inputs == ["A", "B"]
    f = truth_rows(reduced, true_inputs, ["X"])
    assert f.columns == ["A", "B", "X"]
    assert f.rows == [["0", "0", "1"], ["0", "1", "1"], ["1", "0", "1"], ["1", "1", "0"]]


def test_state_rows_toggle_and_async_clear():
    """A hand-made T flip-flop with active-low clear CLR_B: T = 1 toggles on the rising edge."""
    results = {}
    for q in (0, 1):
        for clr in (0, 1):
            for t in (0, 1):
                for ev in ("none", "rise", "fall"):
                    nxt = 0 if clr == 0 else (q ^ t if ev == "rise" else q)
                    results[(q, (clr, t), ev)] = {"Q": str(nxt)}
    f = state_rows(results, "CLK", ["CLR_B", "T"], "T", "Q")
    assert f.columns == ["CLR_B", "CLK", "Q next"]
    # with T as the "data" input: rising edge gives Q ^ T, which is neither D, !D, Q nor !Q -> case by case
    assert f.rows[0] == ["0", "any", "0"]
    assert f.rows[1] == ["1", "no edge", "Q"]
    assert f.rows[2] == ["1", "rising edge", "Q=0 D=0: 0, Q=0 D=1: 1, Q=1 D=0: 1, Q=1 D=1: 0"]
    assert f.rows[3] == ["1", "falling edge", "Q"]


def test_parse_state_output_rejects_malformed():
    assert parse_state_output("ST 1 0 1 rise | 1 0\n", 2, ["Q", "QN"]) == {(1, (0, 1), "rise"): {"Q": "1", "QN": "0"}}
    with pytest.raises(FunctionError):
        parse_state_output("ST 1 0 rise | 1 0\n", 2, ["Q", "QN"])


@pytest.mark.tools
def test_state_table_from_icarus(tmp_path):
    """Falling-edge flop with asynchronous SET (hand-written model): the expected table by hand."""
    f = state_function(CASES / "t_dffs.v", "t_dffs", ["CLK", "D", "SET"], ["Q", "QN"], tmp_path)
    assert f.columns == ["SET", "CLK", "Q next", "QN next"]
    assert f.rows == [["0", "no edge", "Q", "!Q"], ["0", "rising edge", "Q", "!Q"],
                      ["0", "falling edge", "D", "!D"], ["1", "any", "1", "0"]]


def test_state_function_needs_clock_and_data(tmp_path):
    with pytest.raises(FunctionError, match="CLK"):
        state_function(CASES / "t_dffs.v", "t_dffs", ["C", "D"], ["Q"], tmp_path)


# ---- proof summary -----------------------------------------------------------------------------------
def _raw(name):
    return json.loads((CASES / name).read_text())


def test_swing_summary():
    raw = _raw("proofs_raw.json")
    assert proofs.swing_summary(raw["t_good"]) == {"pass": True, "failures": [], "vhigh_min_V": "1.799",
                                                   "vlow_max_mV": "0.06"}
    assert proofs.swing_summary(raw["t_bad"]) == {"pass": False, "failures": ["swing/c21f (2)"],
                                                  "vhigh_min_V": "1.245", "vlow_max_mV": "2.13"}


def test_summary_merge_and_staleness(tmp_path):
    summary = proofs.merge({}, "tt", "proofs", _raw("proofs_raw.json"))
    summary = proofs.merge(summary, "tt", "min_vddl", _raw("min_vddl_raw.json"))
    assert summary["t_good"]["tt"]["min_vddl_V"] == "1.10"
    assert summary["t_bad"]["tt"]["min_vddl_V"] is None
    assert proofs.differences(summary, "tt", "proofs", _raw("proofs_raw.json")) == []
    changed = _raw("min_vddl_raw.json") | {"t_good": 1.15}
    assert proofs.differences(summary, "tt", "min_vddl", changed) == [
        "t_good tt min_vddl_V: summary '1.10', fresh '1.15'"]
    dropped = {"t_good": _raw("proofs_raw.json")["t_good"]}
    assert proofs.differences(summary, "tt", "proofs", dropped) == [
        "t_bad tt swing: in the summary but not proved any more"]
    assert "swing" not in proofs.merge(summary, "tt", "proofs", dropped)["t_bad"]["tt"]
    (tmp_path / "core-boundary").mkdir()
    proofs.summary_path("core-boundary", tmp_path).write_text(proofs.summary_text(summary))
    proofs.check_fresh("core-boundary", "tt", "min_vddl", _raw("min_vddl_raw.json"), tmp_path)
    with pytest.raises(proofs.ProofSummaryStale, match="t_good tt min_vddl_V") as err:
        proofs.check_fresh("core-boundary", "tt", "min_vddl", changed, tmp_path)
    assert not isinstance(err.value, AssertionError)


def test_summary_level_tolerance():
    """Sub-mV noise in the worst levels is not staleness; a level moved by more, or a verdict, is."""
    summary = proofs.merge({}, "tt", "proofs", _raw("proofs_raw.json"))
    raw = _raw("proofs_raw.json")
    raw["t_good"]["numbers"]["vlow_max_c21f"] += 0.5e-3
    assert proofs.differences(summary, "tt", "proofs", raw) == []
    raw["t_good"]["numbers"]["vlow_max_c21f"] += 1e-3
    assert proofs.differences(summary, "tt", "proofs", raw)
    raw = _raw("proofs_raw.json")
    raw["t_good"]["fails"]["contention"] = ["A=1: 9 uA"]
    assert proofs.differences(summary, "tt", "proofs", raw) == []  # contention is not part of the swing verdict
    raw["t_good"]["fails"]["swing/14inv"] = ["X low 0.2 V > 0.09 V"]
    assert proofs.differences(summary, "tt", "proofs", raw)


def test_merge_build_results(tmp_path):
    """Each test worker writes its own folder below build/shifting/; the newest copy of a result counts."""
    (tmp_path / "gw0").mkdir()
    (tmp_path / "gw0" / "proofs_io-boundary_ss.json").write_text((CASES / "proofs_raw.json").read_text())
    out = proofs.merge_build_results({}, "io-boundary", ("tt", "ss"), tmp_path)
    assert set(out) == {"t_good", "t_bad"} and set(out["t_good"]) == {"ss"}
    (tmp_path / "gw1").mkdir()
    (tmp_path / "gw1" / "proofs_io-boundary_ss.json").write_text('{"t_new": {"fails": {}, "numbers": {}}}')
    assert set(proofs.merge_build_results({}, "io-boundary", ("ss",), tmp_path)) == {"t_new"}


# ---- collect helpers ---------------------------------------------------------------------------------
def test_description_and_domains():
    assert collect.description("// bs_x_1: level-shifting buffer, X = A, 1x output. Hand-written,\n", "bs_x_1") == \
        "Level-shifting buffer, X = A, 1x output."
    assert collect.description("// bs_tap_1: well tap (no logic); only rails\n", "bs_tap_1") == \
        "Well tap (no logic); only rails"
    text = 'module m (\n input wire A,\n (* domain = "VDDH" *)\n input wire SLEEP,\n output wire X);'
    assert collect.input_domains(text) == {"SLEEP": "VDDH"}


def test_pin_levels():
    io = rules.io
    assert collect.pin_level("A", "input", True, None, io) == "VDDL swing (1.8 V)"
    assert collect.pin_level("SLEEP", "input", True, "VDDH", io) == "VDDH swing (3.3 V)"
    assert collect.pin_level("A", "input", False, None, io) == "VDDH swing (3.3 V)"
    assert collect.pin_level("X", "output", True, None, io) == "VDDH swing (3.3 V)"
    assert collect.pin_level("VDDL", "supply", True, None, io) == "supply VDDL, 1.8 V"


def test_picture_place_and_scale():
    assert collect.picture_link("io-boundary", "bs_x", 99_999) == "bs_x.png"
    assert collect.picture_link("io-boundary", "bs_x", 100_000) == "../../../build/datasheets/io-boundary/bs_x.png"
    assert collect.picture_scale(4.0, 4.07) == collect.PICTURE_PX_PER_UM
    assert collect.picture_scale(60.0, 4.07) * 60.0 == pytest.approx(collect.PICTURE_MAX_PX)
