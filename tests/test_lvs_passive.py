"""LVS of device-free cells (fill, tap): port nets must equal the CDL's pins."""
from border_shift.signoff.lvs import compare_passive
from border_shift.signoff.netlist import parse_cdl

FILL = parse_cdl(".subckt f VGND VNB VPB VPWR\n.ends\n")
TAP = parse_cdl(".subckt t VGND VPWR\n.ends\n")


def test_fill_with_four_separate_nets_matches():
    assert compare_passive(".subckt f VGND VPWR VPB VNB\n.ends\n", "f", FILL).match


def test_tap_with_merged_body_nets_matches():
    assert compare_passive(".subckt t VPB VNB\n.ends\n", "t", TAP).match


def test_tap_missing_its_p_tap_contact_fails():
    assert not compare_passive(".subckt t VPB VNB VGND\n.ends\n", "t", TAP).match


def test_fill_with_rails_shorted_fails():
    assert not compare_passive(".subckt f VGND VPB VNB\n.ends\n", "f", FILL).match


def test_a_device_in_a_fill_fails():
    text = ".subckt f VGND VPWR VPB VNB\nX0 VPWR VGND VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    assert not compare_passive(text, "f", FILL).match
