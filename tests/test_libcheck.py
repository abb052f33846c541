"""The independent Liberty checker (border_shift.libcheck) on the committed tt Liberty of both
configurations (flip-flops, and the combinational cells' input-pin power), and on damaged copies that
must fail on the damaged entry.

Runs ngspice: one deck per test (a pool of one), in a run folder of its own per xdist worker.
Per-entry results of the committed files go to build/libcheck/results/<worker>/<config>__<cell>.md.
"""
from pathlib import Path

import pytest

import libcheck_damage as dmg
from conftest import worker_folder
from border_shift.libcheck import run

pytestmark = pytest.mark.tools

ROOT = Path(__file__).resolve().parents[1]
LIBS = {"core-boundary": ROOT / "lib" / "core-boundary" / "bs_core_boundary__tt_025C_1v80_lv1v25.lib",
        "io-boundary": ROOT / "lib" / "io-boundary" / "bs_io_boundary__tt_025C_3v30_lv1v80.lib"}
FLOPS = ("bs_dfrtp_1", "bs_lcff_cpn_1", "bs_lcff_cpn_2", "bs_lcff_phl_1", "bs_lcff_slls_1")
#: combinational cells with input-pin internal_power (an input edge that moves no output)
COMB = ("bs_dcvsl_maj3_1", "bs_dcvsl_mux2_1", "bs_dcvsl_nand2_1", "bs_lsbufiso_1")
WORK = ROOT / "build" / "libcheck" / "tests"
RESULTS = ROOT / "build" / "libcheck" / "results"


def _check(lib: Path, cell: str, tag: str, patterns=None) -> run.Report:
    return run.check(lib, cells=[cell], patterns=patterns, jobs=1, work=worker_folder(WORK) / tag,
                     progress=lambda s: None)


@pytest.mark.parametrize("config", sorted(LIBS))
@pytest.mark.parametrize("cell", FLOPS + COMB)
def test_committed_liberty_matches_simulation(cell, config):
    report = _check(LIBS[config], cell, "committed")
    out = worker_folder(RESULTS)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{config}__{cell}.md").write_text(run.markdown(report))
    (res,) = report.cells
    assert len(res.entries) > 0
    lines = run.failure_lines(report)
    assert not lines, f"{len(lines)} of {len(res.entries)} entries fail:\n" + "\n".join(lines)


def _damaged(tmp_path: Path, config: str, change) -> Path:
    path = tmp_path / LIBS[config].name
    path.write_text(change(LIBS[config].read_text()))
    return path


def _fails(report: run.Report, entry_id: str) -> bool:
    return any(e.id == entry_id for _, e in report.failures)


#: (config, cell, damaged entry id, damage): each damaged copy must fail on that entry
HOLD_11 = [
    ("core-boundary", "bs_lcff_cpn_1", "D:hold_rising:rise_constraint@0.15,0.15", 1, 1),
    ("io-boundary", "bs_lcff_cpn_1", "D:hold_rising:rise_constraint@0.5,0.5", 1, 1),
]


@pytest.mark.parametrize("config, cell, entry, i, j", HOLD_11)
def test_hold_11_percent_under_its_table_fails(tmp_path, config, cell, entry, i, j):
    lib = _damaged(tmp_path, config, lambda t: dmg.scale_constraint(t, cell, "D", "hold_rising",
                                                                     "rise_constraint", i, j, 0.89))
    report = _check(lib, cell, "hold11", [entry])
    assert [e.id for e in report.cells[0].entries] == [entry]
    assert _fails(report, entry), run.markdown(report)


def test_halved_clock_low_pulse_fails(tmp_path):
    lib = _damaged(tmp_path, "core-boundary", lambda t: dmg.scale_mpw(t, "bs_dfrtp_1", "CLK", "low", 0.5))
    report = _check(lib, "bs_dfrtp_1", "mpw", ["CLK:min_pulse_width:low@0.01"])
    assert _fails(report, "CLK:min_pulse_width:low@0.01"), run.markdown(report)


def test_clear_arc_at_the_fast_state_fails(tmp_path):
    lib = _damaged(tmp_path, "core-boundary",
                   lambda t: dmg.scale_clear_arc(t, "bs_dfrtp_1", "Q", "RESET_B", "cell_fall", 0.6))
    entry = "Q:clear:cell_fall@0.15,0.007"
    report = _check(lib, "bs_dfrtp_1", "clear", [entry])
    assert _fails(report, entry), run.markdown(report)


def test_setup_and_hold_swapped_fail(tmp_path):
    """bs_dfrtp_1's setup takes the (negative) hold values and loses the data; its hold takes the
    setup values, longer than it needs, which is conservative and passes."""
    lib = _damaged(tmp_path, "core-boundary", lambda t: dmg.swap_setup_hold(t, "bs_dfrtp_1", "D"))
    entries = ["D:setup_rising:rise_constraint@0.15,0.15", "D:setup_rising:fall_constraint@0.15,0.15"]
    report = _check(lib, "bs_dfrtp_1", "swap", entries)
    for entry in entries:
        assert _fails(report, entry), run.markdown(report)


#: bs_lsbufiso_1 A's VPWR power with SLEEP high: tens of fJ, far above the floor (2 fJ at 1.8 V), where
#: every DCVSL gate's value is within about a floor of zero (core mux2 A0 rise 1.2 fJ)
ISO_POWER = ("bs_lsbufiso_1", "A", "VPWR", "SLEEP")


def test_doubled_combinational_pin_power_fails(tmp_path):
    cell, pin, pg, when = ISO_POWER
    lib = _damaged(tmp_path, "core-boundary", lambda t: dmg.scale_pin_power(t, cell, pin, pg, when, "fall_power", 2.0))
    entry = f"{pin}:internal_power:{pg}[{when}]:fall_power@0.15"
    report = _check(lib, cell, "pinpower2", [entry])
    assert [e.id for e in report.cells[0].entries] == [entry]
    assert _fails(report, entry), run.markdown(report)


def test_combinational_pin_power_rise_and_fall_swapped_fail(tmp_path):
    """The falling edge of A (SLEEP high) draws about twice the rising edge's VPWR energy: swapped
    tables are off by about half on both entries."""
    cell, pin, pg, when = ISO_POWER
    lib = _damaged(tmp_path, "core-boundary", lambda t: dmg.swap_pin_power(t, cell, pin, pg, when))
    entries = [f"{pin}:internal_power:{pg}[{when}]:{t}@0.15" for t in ("rise_power", "fall_power")]
    report = _check(lib, cell, "pinswap", entries)
    for entry in entries:
        assert _fails(report, entry), run.markdown(report)
