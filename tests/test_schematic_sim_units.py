"""The CDL-vs-extraction comparison's pure parts (signoff/schematic_sim.py), without a simulator."""
from pathlib import Path

import pytest

from border_shift.char.spec import CellSpec
from border_shift.signoff import schematic_sim as X

CASES = Path(__file__).parent / "cases" / "schematic_sim"


def three(cdl: float, devices: float = 1.0, extraction: float = 1.3) -> dict:
    return {"extraction": {"A->Y fall": extraction}, "devices": {"A->Y fall": devices}, "cdl": {"A->Y fall": cdl}}


@pytest.mark.parametrize("device_ratio, side", [
    (X.MARGIN.low - 0.001, "slower"), (X.MARGIN.low + 0.001, None),
    (X.MARGIN.high - 0.001, None), (X.MARGIN.high + 0.001, "faster"),
])
def test_margin_just_inside_and_just_past_each_side(device_ratio, side):
    figs = X.figures(three(cdl=1.0 / device_ratio))
    assert figs[0].device_ratio == pytest.approx(device_ratio)
    assert figs[0].wiring == pytest.approx(1.3) and figs[0].ratio == pytest.approx(1.3 * device_ratio)
    fails = X.check_figures(figs)
    assert (fails == []) if side is None else (len(fails) == 1 and side in fails[0] and "A->Y fall" in fails[0])


def test_figures_need_the_same_arcs_and_positive_values():
    values = three(1.0)
    values["cdl"]["A->Y rise"] = 1.0
    with pytest.raises(X.SchematicSimError, match="differ"):
        X.figures(values)
    with pytest.raises(X.SchematicSimError, match="not positive"):
        X.figures(three(0.0))
    with pytest.raises(X.SchematicSimError, match="differ"):
        X.figures({k: v for k, v in three(1.0).items() if k != "devices"})


def test_unbinned_device_from_ngspice_log():
    assert X.unbinned_device((CASES / "unbinned_ngspice.txt").read_text()) == "xmn1"
    assert X.unbinned_device("Error: incomplete or empty netlist") is None


def tie_spec() -> CellSpec:
    return CellSpec("bs_conb_1", "core-boundary", "tie", ["HI", "LO"], [], ["HI", "LO"],
                    ["VGND", "VNB", "VPB", "VPWR"], ["HI", "LO", "VGND", "VNB", "VPB", "VPWR"], {}, {},
                    {"HI": 1, "LO": 1}, table={(): {"HI": 1, "LO": 0}})


def test_tie_deck_holds_each_output_off_its_rail(tmp_path):
    cdl = tmp_path / "conb.cdl"
    cdl.write_text(".subckt bs_conb_1 HI LO VGND VNB VPB VPWR\n.ends\n")
    text = X.tie_deck(cdl, tie_spec(), ["* models"], 25.0, 1.8)
    assert "Vo_hi o_hi 0 DC 1.62" in text and "Vo_lo o_lo 0 DC 0.18" in text
    assert "Xcell o_hi o_lo 0 0 vpwr vpwr bs_conb_1" in text
    assert X.tie_resistances("R HI 1234.5\nR LO 987\nnoise\n") == {"HI": 1234.5, "LO": 987.0}
    with pytest.raises(X.SchematicSimError, match="no value"):
        X.tie_resistances("R HI nan-ish\n")


def test_a_cell_without_arcs_has_no_delay_deck():
    with pytest.raises(X.SchematicSimError, match="no delay"):
        X.delay_deck(X.D.Env(tie_spec(), "conb.cdl", [], None, []), 5.0)
