"""DCVSL gates (border_shift/cells/dcvsl.py): the differential-pair helpers of the simulation, and the
per-cell sign-off of the configurations whose DCVSL cells are complete (`SIGNED_OFF`): DRC between taps
(Magic, KLayout), netgen LVS against the hand-written CDL, pin access of the LEF, extracted R+C
simulation at tt/ss over every complementary input vector at VDDL swing against the Verilog model.

io-boundary is not in SIGNED_OFF yet: it is DRC/LVS clean, but its single-finger g5v0d10v5 trees
(0.75 um, the n band) at VDDL = 1.8 V do not flip the 3.3 V cross-coupled loads within the 2 ns
vector time at ss; it needs two-finger trees. Until then the cells stay out of the registry."""
from pathlib import Path

import pytest

from border_shift import lef, rules
from border_shift.arrays import TAP_CELL, tapped
from border_shift.cells import build
from border_shift.cells.dcvsl import SPECS, build_dcvsl
from border_shift.signoff import sim
from border_shift.signoff.extract import extract_lvs, extract_rc
from border_shift.signoff.klayout_drc import run_klayout_drc
from border_shift.signoff.lvs import run_netgen_lvs
from border_shift.signoff.magic_drc import run_magic_drc
from border_shift.signoff.verilog_model import truth_table
from border_shift.signoff.views import views

DCVSL = sorted(SPECS)
SIGNED_OFF = ["core-boundary"]
CASES = [(n, c) for c in SIGNED_OFF for n in DCVSL]


# -- pure helpers ---------------------------------------------------------------------------------
def test_differential_pairs_by_name():
    assert sim.differential_pairs(["A0", "A0_N", "A1", "A1_N", "S", "S_N"]) == [
        ("A0", "A0_N"), ("A1", "A1_N"), ("S", "S_N")]
    assert sim.differential_pairs(["A", "B"]) == []
    assert sim.differential_pairs(["A_N"]) == []


def test_complementary_vectors_keep_only_valid_inputs():
    table = {(a, an, b): {"X": "x" if a == an else a} for a in (0, 1) for an in (0, 1) for b in (0, 1)}
    kept = sim.complementary_vectors(table, ["A", "A_N", "B"])
    assert sorted(kept) == [(0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1)]
    assert all(v["X"] != "x" for v in kept.values())
    plain = {(0,): {"Y": 1}, (1,): {"Y": 0}}
    assert sim.complementary_vectors(plain, ["A"]) == plain


@pytest.mark.parametrize("name", DCVSL)
def test_views_no_vddl_and_pairs_on_neighbouring_tracks(name):
    """No VDDL pin (no device on VDDL, stated in the CDL); each P / P_N pin pair sits 0.48 apart."""
    for config in rules.CONFIGS:
        v = views(name, config)
        text = v.cdl_path.read_text()
        assert "VDDL" not in v.subckt.pins and "No VDDL port" in text
        assert v.subckt.pins[-4:] == ["VGND", "VNB", "VPB", "VPWR"]
        cell = build_dcvsl(name, rules.config(config))
        labels = {lab.text: lab for lab in cell.labels if lab.layer == "li1.label"}
        assert set(labels) == set(v.inputs) | set(v.outputs)
        site = round(rules.config(config).template.li1_pitch * 1000)
        for p, n in sim.differential_pairs(list(v.inputs)):
            assert abs(labels[p].x - labels[n].x) == site, (p, n)
        assert not [r for r in cell.rects if r.layer.startswith("met2") or r.layer == "via"]


# -- sign-off (tools) ----------------------------------------------------------------------------
@pytest.mark.tools
@pytest.mark.parametrize("name,config", CASES)
def test_drc_between_taps(name, config, tmp_path):
    rs = rules.config(config)
    top = tapped(build_dcvsl(name, rs), build(TAP_CELL, rs))
    gds = top.write_gds(tmp_path / f"{top.name}.gds")
    magic, klayout = run_magic_drc(gds, top.name, tmp_path), run_klayout_drc(gds, top.name, tmp_path)
    assert (magic.clean, klayout.clean) == (True, True), (magic.summary(), klayout.summary())


@pytest.mark.tools
@pytest.mark.parametrize("name,config", [(n, c) for c in rules.CONFIGS for n in DCVSL])
def test_lvs_against_cdl(name, config, tmp_path):
    cell = build_dcvsl(name, rules.config(config))
    netlist = extract_lvs(cell.write_gds(tmp_path / f"{name}.gds"), name, tmp_path)
    result = run_netgen_lvs(netlist, name, views(name, config).cdl_path, tmp_path)
    assert result.match, result.reason


@pytest.mark.parametrize("name,config", CASES)
def test_lef_pin_access(name, config):
    import test_lef
    rs = rules.config(config)
    parsed = test_lef.parse_lef(lef.lef_text(build_dcvsl(name, rs), rs))
    assert test_lef.pin_access_problems(parsed) == []


def _job(name, config, workdir: Path, cell=None):
    rs = rules.config(config)
    v = views(name, config)
    gds = (cell or build_dcvsl(name, rs)).write_gds(workdir / f"{name}.gds")
    netlist = extract_rc(gds, name, workdir)
    table = sim.complementary_vectors(
        truth_table(v.verilog_path, name, list(v.inputs), list(v.outputs), workdir / "iverilog"), list(v.inputs))
    return sim.CellJob(netlist, name, sim.subckt_pins(netlist.read_text(), name), table, list(v.inputs))


def _simulate(jobs, config, corner, workdir):
    rs = rules.config(config)
    deck = sim.make_truth_table_deck_multi(jobs, corner, rs.vddh, vddl=rs.vddl, input_swing=rs.vddl)
    levels = sim.parse_levels(sim.run_deck(deck, workdir, f"dcvsl_{corner}"))
    return {j.cell: sim.check_truth_table(levels.get(j.cell, {}), j.table, rs.vddh) for j in jobs}


@pytest.mark.tools
@pytest.mark.parametrize("corner", sim.CORNERS)
@pytest.mark.parametrize("config", SIGNED_OFF)
def test_extracted_simulation(config, corner, tmp_path):
    jobs = [_job(n, config, tmp_path) for n in DCVSL]
    assert all(len(j.table) == 2 ** (len(j.inputs) // 2) for j in jobs)
    failures = _simulate(jobs, config, corner, tmp_path)
    assert not any(failures.values()), failures
