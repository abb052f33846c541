"""Pure parsing tests of the sign-off modules (no EDA tool runs)."""
from pathlib import Path

import pytest

from border_shift.signoff import lvs, magic_drc, klayout_drc, netlist, tools
from border_shift.signoff.netlist import CdlError
from border_shift.signoff.tools import SignoffError

CASES = Path(__file__).parent / "cases" / "signoff"


# ---- CDL ------------------------------------------------------------------

def test_parse_cdl_inverter():
    sub = netlist.load_cdl(CASES / "tinv.cdl")
    assert sub.name == "tinv"
    assert sub.pins == ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
    mn, mp = sub.devices
    assert (mn.name, mn.d, mn.g, mn.s, mn.b) == ("XMN1", "Y", "A", "VGND", "VNB")
    assert mn.model == "sky130_fd_pr__nfet_01v8"
    assert (mn.w, mn.l, mn.m) == (0.65, 0.15, 1)
    assert mp.w == 1.0
    netlist.check_pin_order(sub)


def test_parse_cdl_fingers_continuation_case():
    """Parallel fingers as the kit writes them: m=N and the width of one finger (total = w * m)."""
    sub = netlist.load_cdl(CASES / "fingers.cdl")
    assert sub.name == "nand_x"
    assert [d.name for d in sub.devices] == ["XMN1", "XMN2", "XMP1", "XMP2"]
    assert (sub.devices[1].m, sub.devices[1].w) == (2, 0.65)
    assert sub.devices[2].m == 2
    assert [d.total_w for d in sub.devices] == pytest.approx([1.3, 1.3, 2.0, 1.0])


def test_committed_cdl_writes_fingers_as_the_kit_does():
    """Every committed CDL parses (no nf anywhere), and bs_inv_4 has four fingers of the rule width."""
    from border_shift.signoff.views import CELLS_DIR
    files = sorted(CELLS_DIR.glob("*/*.cdl"))
    assert len(files) >= 42
    for path in files:
        netlist.load_cdl(path)
    inv4 = netlist.load_cdl(CELLS_DIR / "bs_inv_4" / "bs_inv_4.core-boundary.cdl")
    assert [(d.m, d.w) for d in inv4.devices] == [(4, 0.65), (4, 1.0)]


@pytest.mark.parametrize("case, where, what", [
    ("bad_model.cdl", ":2:", "full sky130_fd_pr__"),
    ("bad_nets.cdl", ":3:", "expected 4 nets"),
    ("bad_units.cdl", ":2:", "plain number"),
    ("bad_nf.cdl", ":3:", "nf=4: ngspice reads w as the total width"),
])
def test_malformed_cdl_names_file_and_line(case, where, what):
    with pytest.raises(CdlError) as exc:
        netlist.load_cdl(CASES / case)
    msg = str(exc.value)
    assert case in msg and where in msg and what in msg
    assert "\n" not in msg


@pytest.mark.parametrize("text, what", [
    ("XM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "outside"),
    (".subckt c A\nXM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "no .ends"),
    (".subckt c A\nMM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n", "start with X"),
    (".subckt c A\nXM1 a b c d sky130_fd_pr__nfet_01v8 w=1\n.ends\n", "missing l="),
    (".subckt c A\nXM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1.5\n.ends\n", "integer"),
    (".subckt c A\nXM1 a b c d sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=4\n.ends\n", "nf=4: ngspice reads w as the total"),
    (".subckt c A\nXM1 a b c d sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 NF=4\n.ends\n", "m=<count> w=<one finger>"),
    (".subckt c A\nXM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1\n.ends\n", "unknown parameter"),
    (".subckt c A A\nXM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n", "duplicate pin"),
    (".subckt c A\nXM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
     "XM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n", "duplicate device"),
    (".subckt c A\n.ends\n.subckt d A\n.ends\n", "only one"),
    ("* nothing\n", "no .subckt"),
])
def test_malformed_cdl_strings(text, what):
    with pytest.raises(CdlError, match="x.cdl") as exc:
        netlist.parse_cdl(text, source="x.cdl")
    assert what in str(exc.value)


@pytest.mark.parametrize("pins, ok", [
    ("A Y VGND VNB VPB VPWR", True),
    ("A Y VGND VNB VPB VPWR VDDL", True),
    ("A Y VPWR VGND VNB VPB", False),
    ("A Y VGND VNB VPWR", False),
    ("VGND A VGND2 VGND VNB VPB VPWR", False),
])
def test_pin_convention(pins, ok):
    sub = netlist.Subckt("c", pins.split())
    if ok:
        netlist.check_pin_order(sub)
    else:
        with pytest.raises(CdlError):
            netlist.check_pin_order(sub)


# ---- Magic DRC output -----------------------------------------------------

def test_parse_magic_drc_counts_boxes_per_rule():
    res = magic_drc.parse_magic_drc((CASES / "magic_drc_m1space.log").read_text())
    assert res.total == 5 and not res.clean
    assert res.by_rule == {"met1.2": 4, "nwell.4": 1}


def test_parse_magic_drc_clean_and_unfinished():
    assert magic_drc.parse_magic_drc("foo\nDRC_TOTAL 0\n").clean
    with pytest.raises(SignoffError, match="DRC_TOTAL"):
        magic_drc.parse_magic_drc("Total DRC errors found: 0\n")
    with pytest.raises(SignoffError, match="sum"):
        magic_drc.parse_magic_drc("DRCERR: 2\tX (a.1)\nDRC_TOTAL 0\n")


def test_magic_log_guards():
    tools.check_magic_log("Reading \"tinv\".\nDRC_TOTAL 0\n", "tinv")
    with pytest.raises(SignoffError, match="not found"):
        tools.check_magic_log("SIGNOFF_NOCELL tinv\n", "tinv")
    with pytest.raises(SignoffError, match="Unknown layer"):
        tools.check_magic_log('Error while reading cell "tinv" (byte position 2802): '
                              "Unknown layer/datatype in boundary, layer=236 type=7\nDRC_TOTAL 0\n", "tinv")


# ---- KLayout lyrdb --------------------------------------------------------

def test_parse_lyrdb_by_category():
    res = klayout_drc.parse_lyrdb(CASES / "drc_two_rules.lyrdb.xml", top="tinv")
    assert res.total == 3 and res.by_rule == {"m1.2": 2, "li.1": 1}


def test_parse_lyrdb_clean_and_text():
    path = CASES / "drc_clean.lyrdb.xml"
    assert klayout_drc.parse_lyrdb(path).clean
    assert klayout_drc.parse_lyrdb(path.read_text(), top="tinv").total == 0


def test_parse_lyrdb_rejects_wrong_top_and_garbage():
    with pytest.raises(SignoffError, match="top cell"):
        klayout_drc.parse_lyrdb(CASES / "drc_two_rules.lyrdb.xml", top="other")
    with pytest.raises(SignoffError):
        klayout_drc.parse_lyrdb("<html></html>")
    with pytest.raises(SignoffError):
        klayout_drc.parse_lyrdb("<report-database><items>")


def test_klayout_command_absolute_report_and_switches(tmp_path, monkeypatch):
    pdk = tmp_path / "pdk"
    deck = pdk.joinpath("sky130A", *klayout_drc.DECK)
    deck.parent.mkdir(parents=True)
    deck.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    monkeypatch.setattr(tools, "require_tool", lambda name: name)
    monkeypatch.chdir(tmp_path)
    cmd = klayout_drc.drc_cmd(Path("/x/c.gds"), "c", Path("rel/c.lyrdb"))
    assert f"report={tmp_path}/rel/c.lyrdb" in cmd
    for sw in ("feol=1", "beol=1", "offgrid=1", "floating_met=1", "top_cell=c"):
        assert sw in cmd


# ---- netgen ---------------------------------------------------------------

def test_netgen_json_match():
    ok, why = lvs.parse_netgen_json((CASES / "netgen_good.json").read_text())
    assert ok and why == "match"


def test_netgen_json_property_error():
    ok, why = lvs.parse_netgen_json((CASES / "netgen_badw.json").read_text())
    assert not ok and "property" in why and "0.75" in why


def test_netgen_json_missing_contact():
    ok, why = lvs.parse_netgen_json((CASES / "netgen_nc.json").read_text())
    assert not ok and "bad net" in why and "net count 7" in why


def test_netgen_json_pin_sets_and_devices():
    base = {"name": ["c", "c"], "devices": [[["n", 1]], [["n", 1]]], "nets": [3, 3],
            "badnets": [], "badelements": [], "pins": [["A", "B"], ["B", "A"]]}
    assert lvs.parse_netgen_json([base])[0]
    assert not lvs.parse_netgen_json([dict(base, pins=[["A"], ["A", "B"]])])[0]
    assert not lvs.parse_netgen_json([dict(base, devices=[[["n", 1]], [["n", 2]]])])[0]
    with pytest.raises(SignoffError):
        lvs.parse_netgen_json("[]")


@pytest.mark.parametrize("case, ok, why", [
    ("netgen_good.out", True, "match"),
    ("netgen_badw.out", False, "Property errors"),
    ("netgen_nc.out", False, "Netlists do not match"),
])
def test_netgen_report(case, ok, why):
    got_ok, got_why = lvs.parse_netgen_report((CASES / case).read_text())
    assert got_ok is ok and why in got_why


def test_netgen_report_empty_is_fail():
    assert not lvs.parse_netgen_report("")[0]
    assert not lvs.parse_netgen_report("Top level cell failed pin matching.\n"
                                       "Final result: Circuits match uniquely.\n")[0]


# ---- tools ----------------------------------------------------------------

def test_pdk_root_errors(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SignoffError, match="not set"):
        tools.pdk_root()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SignoffError, match="sky130A"):
        tools.pdk_root()


def test_require_tool_missing():
    with pytest.raises(SignoffError, match="not found"):
        tools.require_tool("no-such-tool-border-shift")


def test_run_job_failure_has_log_tail(tmp_path):
    log = tmp_path / "job.log"
    with pytest.raises(SignoffError, match="exit 3") as exc:
        tools.run_job(["sh", "-c", "echo line-one; echo last-words; exit 3"], tmp_path, log)
    assert "last-words" in str(exc.value) and "last-words" in log.read_text()
    out = tools.run_job(["sh", "-c", "echo $FOO"], tmp_path, log, env={"FOO": "bar"})
    assert "bar" in out


def test_run_job_timeout(tmp_path):
    with pytest.raises(SignoffError, match="timed out"):
        tools.run_job(["sleep", "5"], tmp_path, tmp_path / "t.log", timeout=0.2)
