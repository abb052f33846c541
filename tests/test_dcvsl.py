"""DCVSL gates (border_shift/cells/dcvsl.py): checks unique to the differential family.

DRC between taps, LVS, LEF pin access and the extracted tt/ss simulation (complementary vectors at
VDDL swing) run for these registered cells in tests/test_signoff_cells.py, test_lef.py and
test_cells.py. Here: the differential-pair helpers of the simulation, the pair adjacency of the pins,
no VDDL pin or device, the own well taps, and the finger counts of the io-boundary trees."""
import re

import pytest

from border_shift import rules
from border_shift.cells import CELLS
from border_shift.cells.dcvsl import BRK, SPECS, build_dcvsl
from border_shift.signoff import sim
from border_shift.signoff.views import views

DCVSL = sorted(SPECS)
CASES = [(n, c) for c in rules.CONFIGS for n in DCVSL]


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


def test_registered():
    assert set(DCVSL) <= set(CELLS)


# -- views and layout ---------------------------------------------------------------------------------
@pytest.mark.parametrize("name,config", CASES)
def test_no_vddl_self_tapped_and_pairs_on_neighbouring_tracks(name, config):
    """No VDDL pin (no device on VDDL, stated in the CDL); bodies on the rails through the cell's own
    taps; each P / P_N pin pair sits one li1 track (0.48 um) apart; no met2 / via."""
    v = views(name, config)
    text = v.cdl_path.read_text()
    assert "VDDL" not in v.subckt.pins and "No VDDL port" in text
    assert v.subckt.pins[-2:] == ["VGND", "VPWR"] and not {"VNB", "VPB"} & set(v.subckt.pins)
    rs = rules.config(config)
    cell = build_dcvsl(name, rs)
    labels = {lab.text: lab for lab in cell.labels if lab.layer == "li1.label"}
    assert set(labels) == set(v.inputs) | set(v.outputs)
    assert not {"VNB", "VPB", "VDDL"} & {lab.text for lab in cell.labels}
    pitch = round(rs.template.li1_pitch * 1000)
    pairs = sim.differential_pairs(list(v.inputs))
    assert pairs and 2 * len(pairs) == len(v.inputs)
    for p, n in pairs:
        assert abs(labels[p].x - labels[n].x) == pitch, (p, n)
    assert not [r for r in cell.rects if r.layer.startswith("met2") or r.layer == "via"]
    # own taps: every point of every diff within the tap pitch of a tap (LU.2 / LU.3 allow 15 um)
    taps = [r for r in cell.rects if r.layer == "tap"]
    assert taps
    reach = rs.template.tap_pitch_max * 1000
    for d in (r for r in cell.rects if r.layer == "diff"):
        for x in (d.x0, d.x1):
            assert min(max(t.x0 - x, x - t.x1, 0) for t in taps) <= reach


def _tree_devices(cdl: str):
    """(name, drain, gate, source) of the CDL's NMOS tree devices (not the output inverters)."""
    out = []
    for line in cdl.splitlines():
        f = line.split()
        if f and f[0].startswith("XMN") and not f[0].startswith("XMNX"):
            out.append(tuple(f[:4]))
    return out


@pytest.mark.parametrize("name", DCVSL)
def test_io_trees_have_at_least_two_fingers(name):
    """io-boundary: every tree transistor of the CDL is two or more equal fingers, and the layout chain
    has the same fingers (one 0.75 um g5v0d10v5 finger at 1.8 V is too slow at ss)."""
    cdl = views(name, "io-boundary").cdl_path.read_text()
    fingers = {}
    for dev, d, g, s in _tree_devices(cdl):
        fingers.setdefault((re.sub(r"[a-z]$", "", dev), frozenset((d, s)), g), []).append(dev)
    assert fingers and all(len(v) >= 2 for v in fingers.values()), fingers
    chain, prev, i, drawn = SPECS[name].chains["io-boundary"], None, 0, {}
    while i < len(chain):
        if chain[i] is BRK:
            prev, i = None, i + 1
        elif prev is None:
            prev, i = chain[i], i + 1
        else:
            key = (frozenset((prev, chain[i + 1])), chain[i])
            drawn[key] = drawn.get(key, 0) + 1
            prev, i = chain[i + 1], i + 2
    assert drawn == {(k[1], k[2]): len(v) for k, v in fingers.items()}


@pytest.mark.parametrize("name,config", CASES)
def test_pmos_gates_not_driven_by_inputs(name, config):
    """VDDL-swing inputs drive only NMOS gates: every PMOS gate is an internal node."""
    v = views(name, config)
    for line in v.cdl_path.read_text().splitlines():
        f = line.split()
        if f and "pfet" in line and f[0].startswith("X"):
            assert f[2] not in v.inputs, line
