"""The tools keep their own settings, histories and caches in the run folders, never in $HOME: every
tool-using step, run with HOME at an empty folder, leaves it empty (CI runs with an empty HOME).
The routed block (Yosys, OpenROAD, KLayout inside the flow) is checked the same way in
tests/test_block.py::test_busx_block."""
from pathlib import Path

import pytest

from border_shift import rules
from border_shift.arrays import TAP_CELL, tapped
from border_shift.cells import build
from border_shift.char import corners, sta
from border_shift.char.liberty import parse_liberty
from border_shift.char.run import Ngspice, model_load_seconds
from border_shift.datasheet.collect import render_pictures
from border_shift.signoff import sim
from border_shift.signoff.extract import extract_lvs, extract_rc
from border_shift.signoff.klayout_drc import run_klayout_drc
from border_shift.signoff.lvs import run_netgen_lvs
from border_shift.signoff.magic_drc import run_magic_drc
from border_shift.signoff.roundtrip import mag_to_gds
from border_shift.signoff.verilog_model import truth_table
from border_shift.signoff.views import views

pytestmark = pytest.mark.tools
ROOT = Path(__file__).resolve().parents[1]


def everything_below(folder: Path) -> list[str]:
    return sorted(str(p.relative_to(folder)) for p in folder.rglob("*"))


def test_tool_steps_leave_an_empty_home_empty(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    config, name = "core-boundary", "bs_inv_1"
    ruleset = rules.config(config)
    v = views(name, config)
    top = tapped(build(name, ruleset), build(TAP_CELL, ruleset))
    gds = top.write_gds(tmp_path / f"{top.name}.gds")
    assert run_magic_drc(gds, top.name, tmp_path / "magic").clean
    assert run_klayout_drc(gds, top.name, tmp_path / "klayout").clean
    cell = build(name, ruleset)
    cell_gds = cell.write_gds(tmp_path / f"{name}.gds")
    assert run_netgen_lvs(extract_lvs(cell_gds, name, tmp_path / "lvs"), name, v.cdl_path, tmp_path / "lvs").match
    table = truth_table(v.verilog_path, name, list(v.inputs), list(v.outputs), tmp_path / "iverilog")
    netlist = extract_rc(cell_gds, name, tmp_path / "rc")
    job = sim.CellJob(netlist, name, sim.subckt_pins(netlist.read_text(), name), table)
    out = sim.run_deck(sim.make_truth_table_deck_multi([job], "tt", ruleset.vddh), tmp_path / "sim", "tt")
    assert sim.check_truth_table(sim.parse_levels(out)[name], table, ruleset.vddh) == []
    lib = corners.lib_path(ROOT / "lib", config, corners.corner(config, "tt"))
    assert sta.read_warnings(sta.run_sta(lib, sta.timed_cells(parse_liberty(lib.read_text())), tmp_path / "sta")) == []
    lib_spice = sim.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert model_load_seconds(Ngspice(), [f".lib {lib_spice} tt"], tmp_path / "char") > 0
    mags = tmp_path / "mag"
    cell.write_mag(mags / f"{name}.mag")
    assert mag_to_gds(mags, name, tmp_path / "mag.gds").is_file()
    assert render_pictures([(cell_gds, name, tmp_path / "inv.png", 40.0)], tmp_path / "pictures")
    assert everything_below(home) == []


def test_a_tool_run_outside_its_run_folder_is_seen(tmp_path, monkeypatch):
    """The check can fail: KLayout started with the plain environment (no tool_env) makes ~/.klayout."""
    from border_shift.signoff import tools
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    script = tmp_path / "hello.py"
    script.write_text("print('hello')\n")
    env = {k: v for k, v in tools.tool_env(tmp_path).items() if k != "KLAYOUT_HOME"}
    tools.run_job([tools.require_tool("klayout"), "-zz", "-r", script], tmp_path, tmp_path / "k.log",
                  env=env, inherit_env=False)
    assert ".klayout" in everything_below(home)
