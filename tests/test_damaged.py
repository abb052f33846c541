"""Every check is shown able to fail: damaged copies of real cells must be caught by the same code
that passes the real cells."""
from pathlib import Path

import pytest

from border_shift import rules
from border_shift.arrays import TAP_CELL, tapped
from border_shift.cells import build
from border_shift.geometry import Rect, to_nm
from border_shift.char.run import Ngspice
from border_shift.signoff import schematic_sim as X
from border_shift.signoff import sim
from border_shift.signoff.extract import extract_lvs, extract_rc
from border_shift.signoff.klayout_drc import run_klayout_drc
from border_shift.signoff.lvs import run_netgen_lvs
from border_shift.signoff.netlist import CdlError, load_cdl
from border_shift.signoff.magic_drc import run_magic_drc
from border_shift.signoff.verilog_model import truth_table
from border_shift.signoff.views import views

pytestmark = pytest.mark.tools
CONFIGS = list(rules.CONFIGS)


def _overlaps(a: Rect, b: Rect) -> bool:
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def _inside(point, r: Rect) -> bool:
    return r.x0 <= point[0] <= r.x1 and r.y0 <= point[1] <= r.y1


def poly_contacts(cell):
    """licon1 cuts that land on poly (gate contacts)."""
    polys = [r for r in cell.flat_rects() if r.layer == "poly"]
    return [r for r in cell.rects if r.layer == "licon1" and any(_overlaps(r, p) for p in polys)
            and not any(_overlaps(r, d) for d in cell.rects if d.layer == "diff")]


def pin_rect(cell, name):
    pins = {lab.text: lab for lab in cell.labels}
    lab = pins[name]
    return next(r for r in cell.rects if r.layer == lab.layer.replace(".label", ".pin") and _inside((lab.x, lab.y), r))


@pytest.mark.parametrize("config", CONFIGS)
def test_spacing_below_rule_is_caught_by_both_drc(config, tmp_path):
    ruleset = rules.config(config)
    cell = build("bs_inv_1", ruleset)
    rail_top = to_nm(ruleset.template.rail_width / 2)
    gap, width = to_nm(ruleset["m1.2"]) - 40, to_nm(ruleset["m1.1"])
    length = round(ruleset["m1.6"] / ruleset["m1.1"] * 1000) + 100  # above the met1 minimum area, nm
    y0 = rail_top + gap
    y0 -= y0 % 5
    cell.rects.append(Rect("met1", 100, y0, 100 + length - length % 5, y0 + width))
    top = tapped(cell, build(TAP_CELL, ruleset))
    gds = top.write_gds(tmp_path / "damaged.gds")
    magic = run_magic_drc(gds, top.name, tmp_path)
    klayout = run_klayout_drc(gds, top.name, tmp_path)
    assert "met1.2" in magic.by_rule, magic.summary()
    assert "m1.2" in klayout.by_rule, klayout.summary()


@pytest.mark.parametrize("config", CONFIGS)
def test_input_contact_removed_fails_lvs(config, tmp_path):
    cell = build("bs_inv_1", rules.config(config))
    cuts = poly_contacts(cell)  # an inverter's gate contacts are node A's only contact
    assert cuts, "bs_inv_1 has no gate contact to remove"
    for r in cuts:
        cell.rects.remove(r)
    netlist = extract_lvs(cell.write_gds(tmp_path / "bs_inv_1.gds"), "bs_inv_1", tmp_path)
    assert not run_netgen_lvs(netlist, "bs_inv_1", views("bs_inv_1", config).cdl_path, tmp_path).match


def cut_inner_node(cell):
    """Remove the gate contacts that do not sit under the A pin: the buffer's inner node then
    no longer reaches the output stage's gates."""
    a_pin = pin_rect(cell, "A")
    inner = [r for r in poly_contacts(cell) if not _overlaps(r, a_pin)]
    assert inner, f"{cell.name}: no inner gate contact found"
    for r in inner:
        cell.rects.remove(r)
    return cell


@pytest.mark.parametrize("config", CONFIGS)
def test_buffer_inner_node_cut_fails_lvs_and_simulation(config, tmp_path):
    ruleset = rules.config(config)
    cell = cut_inner_node(build("bs_buf_2", ruleset))
    gds = cell.write_gds(tmp_path / "bs_buf_2.gds")
    v = views("bs_buf_2", config)
    lvs = run_netgen_lvs(extract_lvs(gds, "bs_buf_2", tmp_path), "bs_buf_2", v.cdl_path, tmp_path)
    assert not lvs.match
    netlist = extract_rc(gds, "bs_buf_2", tmp_path)
    table = truth_table(v.verilog_path, "bs_buf_2", list(v.inputs), list(v.outputs), tmp_path)
    job = sim.CellJob(netlist, "bs_buf_2", sim.subckt_pins(netlist.read_text(), "bs_buf_2"), table)
    out = sim.run_deck(sim.make_truth_table_deck_multi([job], "tt", ruleset.vddh), tmp_path, "cut")
    assert sim.check_truth_table(sim.parse_levels(out).get("bs_buf_2", {}), table, ruleset.vddh)


def swap_labels(cell, a, b):
    """Swap the texts of the pin labels a and b (the pins keep their shapes)."""
    from border_shift.geometry import Label
    cell.labels = [Label(lab.layer, {a: b, b: a}.get(lab.text, lab.text), lab.x, lab.y) for lab in cell.labels]
    return cell


def test_dcvsl_swapped_inputs_fail_lvs_and_simulation(tmp_path):
    """Differential sign-off still catches swapped inputs although it applies complementary vectors only:
    mux2 with its A0 and A1 pin labels swapped fails LVS and the extracted simulation; xor2 with A and B
    swapped (the same function) fails LVS."""
    from border_shift.cells.dcvsl import build_dcvsl
    config = "core-boundary"
    ruleset = rules.config(config)
    name = "bs_dcvsl_mux2_1"
    cell = swap_labels(build_dcvsl(name, ruleset), "A0", "A1")
    gds = cell.write_gds(tmp_path / f"{name}.gds")
    v = views(name, config)
    assert not run_netgen_lvs(extract_lvs(gds, name, tmp_path), name, v.cdl_path, tmp_path).match
    netlist = extract_rc(gds, name, tmp_path)
    table = sim.complementary_vectors(truth_table(v.verilog_path, name, list(v.inputs), list(v.outputs), tmp_path),
                                      list(v.inputs))
    job = sim.CellJob(netlist, name, sim.subckt_pins(netlist.read_text(), name), table, list(v.inputs))
    out = sim.run_deck(sim.make_truth_table_deck_multi([job], "tt", ruleset.vddh, vddl=ruleset.vddl,
                                                       input_swing=ruleset.vddl), tmp_path, "swap")
    assert sim.check_truth_table(sim.parse_levels(out).get(name, {}), table, ruleset.vddh)
    xor = "bs_dcvsl_xor2_1"
    wd = tmp_path / "xor"
    wd.mkdir()
    gds = swap_labels(build_dcvsl(xor, ruleset), "A", "B").write_gds(wd / f"{xor}.gds")
    assert not run_netgen_lvs(extract_lvs(gds, xor, wd), xor, views(xor, config).cdl_path, wd).match


SCHEMATIC_CASES = Path(__file__).parent / "cases" / "schematic_sim"


@pytest.mark.parametrize("config", CONFIGS)
def test_damaged_cdl_fails_the_extraction_comparison(config, tmp_path):
    """bs_inv_4's committed CDL passes; hand-written damaged copies fail, each on its own side: XMP1 at
    half its width (the CDL slower: the rise arc under MARGIN.low, the fall arc still inside), XMP1 at
    double its width (the CDL faster: the rise arc over MARGIN.high), and the old finger form
    `w=<finger> nf=4`, whose finger ngspice has no model for (and the CDL reader refuses)."""
    bench = X.cell_bench("bs_inv_4", config, tmp_path)
    runner = Ngspice()
    base = {k: bench.run(runner, k) for k in X.NETLISTS}
    assert X.check_figures(X.figures(base)) == []
    ratios = {}
    for damage in ("half_width", "double_width"):
        cdl = SCHEMATIC_CASES / f"bs_inv_4.{config}.{damage}.cdl"
        figs = X.figures({**base, "cdl": bench.run(runner, damage, cdl)})
        ratios[damage] = {f.name: f.device_ratio for f in figs}
        assert X.check_figures(figs), (damage, ratios[damage])
    m = X.MARGIN
    assert ratios["half_width"]["A->Y rise"] < m.low < ratios["half_width"]["A->Y fall"] < m.high
    assert ratios["double_width"]["A->Y rise"] > m.high
    nf_copy = SCHEMATIC_CASES / f"bs_inv_4.{config}.nf_fingers.cdl"
    with pytest.raises(X.SchematicSimError, match="no model for device xmn1: its width per finger"):
        bench.run(runner, "nf_fingers", nf_copy)       # a 0.16 / 0.19 um finger: below every model bin
    with pytest.raises(CdlError, match=r"nf_fingers\.cdl:4: nf=4"):
        load_cdl(nf_copy)


@pytest.mark.parametrize("config", CONFIGS)
def test_cdl_without_its_fingers_fails_lvs(config, tmp_path):
    """bs_inv_4's CDL with `m=4` dropped (one finger where the layout has four) fails the kit's netgen
    setup on the device width."""
    cell = build("bs_inv_4", rules.config(config))
    netlist = extract_lvs(cell.write_gds(tmp_path / "bs_inv_4.gds"), "bs_inv_4", tmp_path)
    one = tmp_path / "bs_inv_4.one_finger.cdl"
    one.write_text(views("bs_inv_4", config).cdl_path.read_text().replace(" m=4 ", " "))
    result = run_netgen_lvs(netlist, "bs_inv_4", one, tmp_path)
    assert not result.match and "propert" in result.reason.lower(), result.reason
