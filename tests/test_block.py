"""`border-shift block`: busx through OpenROAD on our platform, signed off; every check is shown
to catch a damaged copy (hand-written cases in tests/cases/block, or a damaged copy of the
routed block made here from the real run)."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from border_shift import cli, rules
from border_shift.block import checks, platform, sweep
from border_shift.block import run_block
from border_shift.block.flow import RunDirs
from border_shift.block.platform import BlockError
from border_shift.signoff import tools

CASES = Path(__file__).parent / "cases" / "block"
LIB_CELLS = platform.library_macros("core-boundary")


# -- tap plan, grid, variables (no tools) --------------------------------------------------

def test_tap_plan_fits_the_widest_cell_within_latch_up():
    for config in rules.CONFIGS:
        macros = platform.library_macros(config)
        plan = platform.library_tap_plan(config, macros)
        widest = max(m.width for n, m in macros.items() if n != "bs_tap_1")
        assert plan.gap >= widest, (config, plan)
        assert plan.worst <= 15.0
    # hand numbers: 13.44 um straps, 0.48 um tap, 26.4 um widest core cell -> every 2nd strap
    assert platform.tap_plan(26.4, 13.44, 0.48, 4.07, 15.0) == platform.TapPlan(2, 1, 26.4, 7.856)
    assert platform.tap_plan(36.48, 13.44, 0.48, 4.07, 15.0).every == 3
    with pytest.raises(ValueError, match="latch-up"):
        platform.tap_plan(60.0, 13.44, 0.48, 4.07, 15.0)


def test_grid_values_and_strap_on_a_track():
    values = platform.grid_values("set bs_vddl_offset 20.4\nset bs_vddl_pitch 13.44\nset other 1\n")
    assert values == {"bs_vddl_offset": 20.4, "bs_vddl_pitch": 13.44}
    g = platform.grid()
    site, track = rules.TEMPLATE.site, rules.TEMPLATE.li1_offset
    assert round((g["bs_vddl_offset"] - track) / site, 6).is_integer()     # strap on a met2 track
    assert round(g["bs_vddl_pitch"] / site, 6).is_integer()
    assert g["bs_vddl_pin_x"] == rules.TEMPLATE.vddl_strap_x


def test_liberty_lookup(tmp_path, monkeypatch):
    monkeypatch.setenv(platform.LIB_ROOT_ENV, str(tmp_path))
    with pytest.raises(BlockError, match="no tt Liberty"):
        platform.liberty("core-boundary", "tt")
    folder = tmp_path / "core-boundary"
    folder.mkdir()
    (folder / "bs_core_boundary__tt_025C_1v80_lv1v25.lib").write_text("")
    (folder / "bs_core_boundary__tt_100C_1v80_lv1v25.lib").write_text("")   # another tt corner
    assert platform.liberty("core-boundary", "tt").name == "bs_core_boundary__tt_025C_1v80_lv1v25.lib"
    with pytest.raises(BlockError, match="no ss Liberty"):
        platform.liberty("core-boundary", "ss")


def test_liberty_must_cover_the_library(tmp_path):
    lib = tmp_path / "x.lib"
    lib.write_text('library (x) {\n  cell ("bs_inv_1") {\n  }\n  cell (bs_tap_1) {\n  }\n}\n')
    assert platform.liberty_cells(lib.read_text()) == {"bs_inv_1", "bs_tap_1"}
    platform.check_liberty_covers(lib, {"bs_inv_1": LIB_CELLS["bs_inv_1"]})
    with pytest.raises(BlockError, match="no cell bs_buf_2"):
        platform.check_liberty_covers(lib, {n: LIB_CELLS[n] for n in ("bs_inv_1", "bs_buf_2")})


def test_flow_runs_have_a_fixed_seed_and_keep_tool_files_in_the_run(tmp_path):
    from border_shift.block import flow
    plan = platform.library_tap_plan("core-boundary", LIB_CELLS)
    variables = platform.make_variables("busx", "core-boundary", 0.55, "u55", 2, plan)
    assert "OR_SEED=1" in flow.orfs_command("route", tmp_path, variables)
    env = flow.orfs_env(tmp_path)
    assert env["XDG_STATE_HOME"].startswith(str(tmp_path)) and env["KLAYOUT_HOME"].startswith(str(tmp_path))


def test_bad_input_errors(capsys):
    with pytest.raises(BlockError, match="unknown design 'nope'.*busx"):
        platform.design_config("nope")
    plan = platform.TapPlan(2, 1, 26.4, 7.9)
    with pytest.raises(BlockError, match="outside"):
        platform.make_variables("busx", "core-boundary", 1.5, "u150", 2, plan)
    assert cli.main(["block", "nope"]) == 2
    assert "unknown design 'nope'" in capsys.readouterr().err


def test_source_cells_add_lef_only_pins():
    text = checks.source_cells("core-boundary", {"bs_tap_1": LIB_CELLS["bs_tap_1"]})
    pins = re.search(r"^\.subckt bs_tap_1 (.*)$", text, re.M).group(1).split()
    assert sorted(pins) == ["VGND", "VNB", "VPB", "VPWR"]


def test_source_cells_keep_every_device_line_as_committed():
    text = checks.source_cells("core-boundary", {"bs_inv_4": LIB_CELLS["bs_inv_4"]})
    committed = (checks.CELLS_ROOT / "bs_inv_4" / "bs_inv_4.core-boundary.cdl").read_text().splitlines()
    assert [ln for ln in text.splitlines() if ln.startswith("X")] == [ln for ln in committed if ln.startswith("X")]
    assert "m=4 w=0.65 l=0.15" in text


# -- parsers on hand-written and damaged cases ---------------------------------------------

def test_router_drc_report_and_log():
    assert checks.parse_drt_report((CASES / "route_drc_one.rpt").read_text()) == 1
    assert checks.parse_drt_report("") == 0
    log = "[INFO DRT-0199]   Number of violations = 53.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert checks.last_drt_count(log) == 0
    assert checks.last_drt_count("no count") is None


def test_router_drc_log_and_report_must_agree(tmp_path):
    dirs = RunDirs(tmp_path, "core-boundary", "busx", "u55")
    dirs.reports.mkdir(parents=True)
    dirs.logs.mkdir(parents=True)
    (dirs.reports / "5_route_drc.rpt").write_text("")
    (dirs.logs / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 3.\n")
    with pytest.raises(BlockError, match="3 violations"):
        checks.route_drc(dirs)
    (dirs.logs / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 1.\n")
    shutil.copy(CASES / "route_drc_one.rpt", dirs.reports / "5_route_drc.rpt")
    assert not checks.route_drc(dirs).ok


def test_first_error_of_a_failed_stage():
    from border_shift.block.flow import first_error
    log = "[INFO GPL-0001] ok\n[ERROR DPL-0036] Detailed placement failed.\nError: detail_place.tcl, 38 DPL-0036\n"
    assert first_error(log) == "[ERROR DPL-0036] Detailed placement failed."
    assert first_error("[WARNING X] fine\n") is None


def test_power_grid_parse_ok_and_strap_removed():
    ok = checks.parse_power_grid((CASES / "power_grid_ok.log").read_text())
    assert all(r.connected for r in ok.values()) and ok["VDDL"].pins == 38
    assert checks.power_grid_verdict(ok, 38, None).ok
    assert not checks.power_grid_verdict(ok, 39, None).ok          # a converter without a VDDL pin
    bad = checks.parse_power_grid((CASES / "power_grid_strap_removed.log").read_text())
    assert not bad["VDDL"].connected and bad["VDD"].connected
    verdict = checks.power_grid_verdict(bad, 38, None)
    assert not verdict.ok and "cap" in verdict.detail
    assert not checks.power_grid_verdict({}, 38, None).ok


def test_sta_parse():
    t = checks.parse_sta("BS_PERIOD 5\nBS_SETUP 0.25\nBS_HOLD -0.01\n", "tt")
    assert (t.period, t.setup, t.hold, t.met) == (5.0, 0.25, -0.01, False)
    assert checks.parse_sta("BS_PERIOD 5\nBS_SETUP 0.25\nBS_HOLD 0.1\n", "ss").met
    with pytest.raises(BlockError, match="BS_HOLD"):
        checks.parse_sta("BS_PERIOD 5\nBS_SETUP 0.25\n", "tt")


def test_vddl_domain_and_cells_used_on_hand_written_def():
    ok = (CASES / "domain_ok.def").read_text()
    comps, nets = checks.def_components(ok), checks.def_nets(ok)
    assert comps["cap\\[0\\].u_ff"] == "bs_lcff_cpn_1"
    assert nets["clk_l"] == [("PIN", "clk_l"), ("cap\\[0\\].u_ff", "CLK")]
    assert checks.low_domain_violations(nets, comps, LIB_CELLS) == []
    bad = (CASES / "domain_bad.def").read_text()
    found = checks.low_domain_violations(checks.def_nets(bad), checks.def_components(bad), LIB_CELLS)
    assert found == ["mode_l -> u_inv/A (bs_inv_1)"]
    unused = checks.unused_cells(comps, LIB_CELLS)
    assert "bs_dfrtp_1" in unused and "bs_inv_1" not in unused
    with pytest.raises(BlockError, match="COMPONENTS"):
        checks.def_components("VERSION 5.8 ;\n")


def test_sweep_verdicts():
    c = checks.Check
    good = [c("route DRC", True, ""), c("Magic DRC", True, ""), c("KLayout DRC", True, "")]
    assert sweep.point_verdict(good)[0]
    assert not sweep.point_verdict(good[:2])[0]
    assert sweep.point_verdict(good[:2] + [c("KLayout DRC", False, "DRC 2")]) == (False, "KLayout DRC: DRC 2")
    pts = [sweep.Point("x", u, ok, "", 1.0) for u, ok in ((0.5, True), (0.6, True), (0.7, False), (0.8, True))]
    assert sweep.highest_clean(pts).util == 0.6
    text = sweep.report_text("busx", pts, 2)
    assert "Highest clean utilisation: **0.6**" in text and "| 0.7 | FAIL" in text


# -- the real block ------------------------------------------------------------------------
# One test per configuration: the run is shared by the damaged copies, and xdist keeps one test on
# one worker (a module fixture would be built again on every worker that runs one of its tests).

def _openroad(script: Path, env: dict, workdir: Path) -> str:
    return tools.run_job([tools.require_tool("openroad"), "-no_init", "-exit", script], workdir,
                         workdir / f"{script.stem}.log", env=env)


def damaged_route_drc(run: RunDirs, tmp: Path) -> bool:
    """A met1 segment across the routed core: the router's DRC engine reports shorts."""
    tmp.mkdir(parents=True, exist_ok=True)
    rpt = tmp / "damaged.rpt"
    _openroad(CASES / "short_met1.tcl", {"BS_ODB": run.results / "6_final.odb", "BS_RPT": rpt}, tmp)
    return checks.parse_drt_report(rpt.read_text()) > 0


def damaged_gds_drc(run: RunDirs, tmp: Path) -> bool:
    """A 0.10 um met1 wire (m1.1 is 0.14) in the merged GDS: Magic and KLayout both flag it."""
    tmp.mkdir(parents=True, exist_ok=True)
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(run.signoff / "busx.gds"))
    layout.cell("busx").shapes(layout.layer(68, 20)).insert(kdb.DBox(1.0, 1.0, 1.1, 3.0))
    damaged = tmp / "signoff" / "busx.gds"
    damaged.parent.mkdir(exist_ok=True)
    layout.write(str(damaged))
    dirs = RunDirs(tmp, run.config, "busx", run.variant)
    magic, klay = checks.magic(damaged, "busx", dirs), checks.klayout(damaged, "busx", dirs)
    return (not magic.ok and "met1" in magic.detail) and (not klay.ok and "m1.1" in klay.detail)


def damaged_lvs(run: RunDirs, tmp: Path) -> bool:
    """The inputs of two output buffers swapped in the routed netlist: netgen finds no match."""
    tmp.mkdir(parents=True, exist_ok=True)
    text = (run.signoff / "busx.pwr.v").read_text()
    a0 = re.search(r"(\\obuf\[0\]\.u_buf\s+\(\.A\()([^)]*)\)", text)
    a1 = re.search(r"(\\obuf\[1\]\.u_buf\s+\(\.A\()([^)]*)\)", text)
    swapped = list(text)
    for m, other in sorted(((a0, a1), (a1, a0)), key=lambda pair: -pair[0].start()):
        swapped[m.start(2):m.end(2)] = other.group(2)
    damaged = tmp / "busx_swapped.v"
    damaged.write_text("".join(swapped))
    return not checks.compare_netlists(run.signoff / "busx.lvs.spice", damaged,
                                       run.signoff / "cells.netgen.spice", "busx", tmp).ok


def damaged_power_grid(run: RunDirs, tmp: Path, vddl_pins: int) -> bool:
    """One VDDL met2 strap removed from the routed block: level converters lose VDDL."""
    tmp.mkdir(parents=True, exist_ok=True)
    damaged = tmp / "no_strap.odb"
    _openroad(CASES / "remove_vddl_strap.tcl", {"BS_ODB": run.results / "6_final.odb", "BS_OUT": damaged}, tmp)
    dirs = RunDirs(tmp, run.config, "busx", run.variant)
    dirs.signoff.mkdir(exist_ok=True)
    check = checks.power_grid(dirs, vddl_pins, odb=damaged)
    return not check.ok and check.detail.startswith("VDDL")


def damaged_sta(run: RunDirs, config: str) -> bool:
    """A 0.2 ns clock: negative setup slack."""
    check, timing = checks.sta(run, "busx", "tt", platform.liberty(config, "tt"), sdc=CASES / "tight_clock.sdc")
    return not check.ok and timing.setup < 0 and timing.period == 0.2


@pytest.mark.tools
@pytest.mark.parametrize("config", ["core-boundary", "io-boundary"])
def test_busx_block(config, tmp_path, monkeypatch):
    home = tmp_path / "home"              # Yosys, OpenROAD and KLayout keep their files in the run folders
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    result = run_block("busx", config, 0.55, build=tmp_path / "build", num_cores=2)
    assert list(home.rglob("*")) == []
    names = [c.name for c in result.checks]
    for expected in ("route DRC", "cells used", "VDDL domain", "Magic DRC", "KLayout DRC", "LVS",
                     "power grid", "STA tt", "STA ss"):
        assert expected in names
    failed = [c.line() for c in result.checks if not c.ok]
    assert not failed, "\n".join(failed)
    assert result.check("route DRC").detail == "0 violations"
    assert "VDDL" in result.check("LVS").detail and "VDDL pins connected" in result.check("power grid").detail
    assert result.picture.is_file() and result.picture.stat().st_size > 10_000
    assert not list(result.folder.parent.glob(".busx-*")), "hidden work folder left behind"
    if config != "core-boundary":
        return
    run = RunDirs(result.folder, config, "busx", "u55")
    vddl_pins = int(re.search(r"all (\d+) VDDL pins", result.check("power grid").detail).group(1))
    missed = [name for name, caught in (
        ("route DRC", damaged_route_drc(run, tmp_path / "drt")),
        ("merged GDS DRC", damaged_gds_drc(run, tmp_path / "gds")),
        ("LVS", damaged_lvs(run, tmp_path / "lvs")),
        ("power grid", damaged_power_grid(run, tmp_path / "pg", vddl_pins)),
        ("STA", damaged_sta(run, config))) if not caught]
    assert not missed, f"damaged copies not caught by: {missed}"
