"""Sign-off checks run on tiny layouts drawn by tests/cases/signoff/inv_test.tcl.

Each check must pass on the clean inverter and fail on a broken variant:
m1space (met1 spacing 0.10 um < met1.2), nocontact (nfet drain licon missing),
and a CDL with a wrong nfet W.
"""
import concurrent.futures
import os
from pathlib import Path

import pytest

from border_shift.signoff import extract, klayout_drc, lvs, magic_drc, tools
from border_shift.signoff.tools import SignoffError

pytestmark = pytest.mark.tools
CASES = Path(__file__).parent / "cases" / "signoff"
TOP = "tinv"


def draw(variant: str, outdir: Path) -> Path:
    """Draw variant of the test inverter with Magic; return its GDS."""
    gds = outdir / f"{TOP}_{variant}.gds"
    work = tools.job_dir(outdir, f"draw_{variant}")
    tools.run_job(tools.magic_cmd(CASES / "inv_test.tcl"), work, outdir / f"draw_{variant}.log",
                  env={"CELL": TOP, "OUT": gds, "VARIANT": variant}, timeout=120)
    assert gds.is_file()
    return gds


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    out = tmp_path_factory.mktemp("signoff_layouts")
    return {v: draw(v, out) for v in ("clean", "m1space", "nocontact")}


@pytest.fixture(scope="module")
def clean_netlist(layouts, tmp_path_factory):
    return extract.extract_lvs(layouts["clean"], TOP, tmp_path_factory.mktemp("ext_clean"))


def test_magic_drc_clean(layouts, tmp_path):
    res = magic_drc.run_magic_drc(layouts["clean"], TOP, tmp_path)
    assert res.clean, res.summary()


def test_magic_drc_met1_spacing(layouts, tmp_path):
    res = magic_drc.run_magic_drc(layouts["m1space"], TOP, tmp_path)
    assert res.total > 0 and res.by_rule.get("met1.2", 0) > 0, res.summary()


def test_klayout_drc_clean(layouts, tmp_path):
    res = klayout_drc.run_klayout_drc(layouts["clean"], TOP, tmp_path)
    assert res.clean, res.summary()
    assert res.report.is_file() and res.report.parent == tmp_path


def test_klayout_drc_met1_spacing(layouts, tmp_path):
    res = klayout_drc.run_klayout_drc(layouts["m1space"], TOP, tmp_path)
    assert res.total > 0 and res.by_rule.get("m1.2", 0) > 0, res.summary()


def test_lvs_match(clean_netlist, tmp_path):
    res = lvs.run_netgen_lvs(clean_netlist, TOP, CASES / "tinv.cdl", tmp_path)
    assert res.match, res.reason


def test_lvs_reads_the_cdl_file_as_committed(clean_netlist, tmp_path):
    """netgen is handed the CDL file itself (no translated copy) and the kit's setup file."""
    cdl = (CASES / "tinv.cdl").resolve()
    assert lvs.run_netgen_lvs(clean_netlist, TOP, cdl, tmp_path).match
    log = (tmp_path / f"{TOP}.netgen.log").read_text()
    assert f"Reading netlist file {cdl} " in log
    assert str(tools.pdk_file(*lvs.SETUP)) in " ".join(lvs.lvs_cmd(clean_netlist, TOP, cdl, TOP, tmp_path / "o"))


def test_lvs_wrong_w_fails(clean_netlist, tmp_path):
    res = lvs.run_netgen_lvs(clean_netlist, TOP, CASES / "tinv_wrong_w.cdl", tmp_path)
    assert not res.match and "propert" in res.reason.lower(), res.reason


def test_lvs_missing_contact_fails(layouts, tmp_path):
    spice = extract.extract_lvs(layouts["nocontact"], TOP, tmp_path)
    res = lvs.run_netgen_lvs(spice, TOP, CASES / "tinv.cdl", tmp_path)
    assert not res.match, res.reason


def test_extract_lvs_pins(clean_netlist):
    pins = extract.check_netlist(clean_netlist.read_text(), TOP)
    assert set(pins) == {"A", "Y", "VGND", "VNB", "VPB", "VPWR"}


def test_extract_rc(layouts, tmp_path):
    path = extract.extract_rc(layouts["clean"], TOP, tmp_path)
    text = path.read_text()
    assert path.name == f"{TOP}.pex_rc.spice"
    assert any(ln.startswith("R") for ln in text.splitlines())
    assert any(ln.startswith("C") for ln in text.splitlines())
    assert "sky130_fd_pr__nfet_01v8" in text and "w=0.65" in text


def test_parallel_extractions_do_not_collide(layouts, tmp_path):
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        outs = list(pool.map(lambda _: extract.extract_lvs(layouts["clean"], TOP, tmp_path), range(4)))
    assert len(set(outs)) == 1
    extract.check_netlist(outs[0].read_text(), TOP)
    leftovers = [p.name for p in tmp_path.iterdir() if p.is_dir() or p.name.endswith(".tmp")]
    assert leftovers == []


def test_missing_top_cell(layouts, tmp_path):
    with pytest.raises(SignoffError, match="not found"):
        magic_drc.run_magic_drc(layouts["clean"], "no_such_cell", tmp_path)
    with pytest.raises(SignoffError, match="not found"):
        klayout_drc.run_klayout_drc(layouts["clean"], "no_such_cell", tmp_path)
    with pytest.raises(SignoffError, match="not found"):
        extract.extract_lvs(layouts["clean"], "no_such_cell", tmp_path)
    assert not (tmp_path / "no_such_cell.lvs.spice").exists()


def test_unknown_gds_layer_is_an_error(layouts, tmp_path):
    import gdstk
    lib = gdstk.read_gds(str(layouts["clean"]))
    cell = next(c for c in lib.cells if c.name == TOP)
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=236, datatype=7))
    odd = tmp_path / "odd.gds"
    lib.write_gds(str(odd))
    with pytest.raises(SignoffError, match="Unknown layer"):
        magic_drc.run_magic_drc(odd, TOP, tmp_path)
