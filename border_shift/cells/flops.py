"""Flip-flops: bs_dfrtp_1 (plain master-slave DFF, active-low reset), the clocked-pseudo-NMOS
level-converting flip-flops bs_lcff_cpn_1/_2 (Zhao et al., TVLSI 2009, Fig. 6(b)) and the two LCFFs
that paper compares against: the pulsed half-latch bs_lcff_phl_1 (Ishihara, Sheikh, Nikolic 2004;
Zhao Fig. 3) and the slave-latch level-shifting flip-flop bs_lcff_slls_1 (Hamada et al. 1998; Zhao
Fig. 1(b)).

Each cell is a list of diff strips per band drawn and routed by `columns.draw`; device sizes
(w, l in um) come from rules.DEVICE_SIZES[config][cell]["devices"], keyed by the device names of
the hand-written CDL (without the leading X).

CPN-LCFF as built here (both configurations): D and CLK arrive at VDDL swing and reach only NMOS
gates and NMOS sources; every inverter runs on VDDH, so the cell has no VDDL nwell.
- X: weak always-on P1 (gate VGND) against the stack N1 (D) - N3 (CLK) - N7 (CKBD) - N5 (QFB,
  bottom, conditional discharge).
- QI (the paper's Q node): P2 (gate X) pulls up; N4 (CLK) - N6 (CKBD) - N2 (DBH) pulls down.
- I1: D -> DBH at VDDH as an NMOS-input DCVSL pair (I1_MNA gate D; I1_MNB gate VDDL, source D).
- Implicit pulse: CK1 restores CLK to VDDH the same way (CKH), CK2 (slow nfet) gives CKBD = !CKH.
- I2/I3 keep QI (I3 weak), I4 gives QFB = !QI, I5 drives Q from QN (2 fingers in _2).
"""
from __future__ import annotations

import re

from ..geometry import Cell
from ..rules import RuleSet, device_sizes
from .columns import C, G, draw


def _sizes(rules: RuleSet, name: str) -> dict:
    return device_sizes(rules, name)["devices"]


def lcff_cpn(name: str, rules: RuleSet, n5_gate: str = "QFB") -> Cell:
    """Clocked-pseudo-NMOS LCFF; `n5_gate` lets a test plant a copy with N5's gate on another net."""
    sz = _sizes(rules, name)
    fingers = 2 if name.endswith("_2") else 1
    i5n = [C("VGND"), G("QN", "I5_MN"), C("Q")] + ([G("QN", "I5_MN"), C("VGND")] if fingers == 2 else [])
    i5p = [C("VPWR"), G("QN", "I5_MP"), C("Q")] + ([G("QN", "I5_MP"), C("VPWR")] if fingers == 2 else [])
    n = [
        [C("CKH"), G("VDDL", "CK1_MNB"), C("CLK")],
        [C("CKBH"), G("CLK", "CK1_MNA"), C("VGND"), G("D", "I1_MNA"), C("DBH")],
        [C("D"), G("VDDL", "I1_MNB"), C("DH")],
        [C("X"), G("D", "N1"), G("CLK", "N3"), G("CKBD", "N7"), G(n5_gate, "N5"), C("VGND"),
         G("DBH", "N2"), G("CKBD", "N6"), G("CLK", "N4"), C("QI")],
        [C("CKBD"), G("CKH", "CK2_MN"), C("VGND")],
        [C("QN"), G("QI", "I2_MN"), C("VGND"), G("QI", "I4_MN"), C("QFB")],
        [C("QI"), G("QN", "I3_MN"), C("VGND")],
        i5n,
    ]
    p = [
        [C("CKH"), G("CKBH", "CK1_MPB"), C("VPWR"), G("CKH", "CK1_MPA"), C("CKBH")],
        [C("DBH"), G("DH", "I1_MPA"), C("VPWR"), G("DBH", "I1_MPB"), C("DH")],
        [C("X"), G("VGND", "P1"), C("VPWR")],
        [C("VPWR"), G("X", "P2"), C("QI")],
        [C("CKBD"), G("CKH", "CK2_MP"), C("VPWR")],
        [C("QN"), G("QI", "I2_MP"), C("VPWR"), G("QI", "I4_MP"), C("QFB")],
        [C("QI"), G("QN", "I3_MP"), C("VPWR")],
        i5p,
    ]
    return draw(name, rules, n, p, sz, pins_left=["D", "CLK"], pins_right=["Q"], vddl=True)


def bs_lcff_cpn_1(rules: RuleSet) -> Cell:
    """Clocked-pseudo-NMOS level-converting flip-flop, D/CLK at VDDL swing, Q at VDDH, 1x output."""
    return lcff_cpn("bs_lcff_cpn_1", rules)


def bs_lcff_cpn_2(rules: RuleSet) -> Cell:
    """Clocked-pseudo-NMOS level-converting flip-flop, 2-finger output driver."""
    return lcff_cpn("bs_lcff_cpn_2", rules)


def bs_dfrtp_1(rules: RuleSet) -> Cell:
    """Master-slave D flip-flop, rising edge, active-low asynchronous reset (VDDH only, the reference).

    Clocked-CMOS (C2MOS) latches, no ratioed fights: CKN = !CLK, CKP = !CKN; master input MIN
    (MX = !D while CLK = 0), MFW (MY = !MX), master feedback MFB (MX = NAND(MY, RESET_B) while
    CLK = 1); slave input SIN (SA = !MY while CLK = 1), SFW (SB = !SA), slave feedback SFB
    (SA = NAND(SB, RESET_B) while CLK = 0); OUT drives Q = !SA.  RESET_B = 0 forces SA = 1 in
    either clock phase (SFB while CLK = 0, MFB -> MY = 0 -> SIN while CLK = 1), so Q = 0.
    """
    name = "bs_dfrtp_1"
    sz = _sizes(rules, name)
    n = [
        [C("CKN"), G("CLK", "CKN_MN"), C("VGND"), G("CKN", "CKP_MN"), C("CKP")],
        [C("MX"), G("CKN", "MIN_MN2"), G("D", "MIN_MN1"), C("VGND"), G("MX", "MFW_MN"), C("MY")],
        [C("MX"), G("CKP", "MFB_MNC"), G("MY", "MFB_MNY"), G("RESET_B", "MFB_MNR"), C("VGND")],
        [C("SA"), G("CKP", "SIN_MN2"), G("MY", "SIN_MN1"), C("VGND"), G("SA", "SFW_MN"), C("SB")],
        [C("SA"), G("CKN", "SFB_MNC"), G("SB", "SFB_MNB"), G("RESET_B", "SFB_MNR"), C("VGND")],
        [C("VGND"), G("SA", "OUT_MN"), C("Q")],
    ]
    p = [
        [C("CKN"), G("CLK", "CKN_MP"), C("VPWR"), G("CKN", "CKP_MP"), C("CKP")],
        [C("MX"), G("CKP", "MIN_MP2"), G("D", "MIN_MP1"), C("VPWR"), G("MX", "MFW_MP"), C("MY")],
        [C("MX"), G("CKN", "MFB_MPC"), C("MK"), G("MY", "MFB_MPY"), C("VPWR"), G("RESET_B", "MFB_MPR"), C("MK")],
        [C("SA"), G("CKN", "SIN_MP2"), G("MY", "SIN_MP1"), C("VPWR"), G("SA", "SFW_MP"), C("SB")],
        [C("SA"), G("CKP", "SFB_MPC"), C("SK"), G("SB", "SFB_MPB"), C("VPWR"), G("RESET_B", "SFB_MPR"), C("SK")],
        [C("VPWR"), G("SA", "OUT_MP"), C("Q")],
    ]
    return draw(name, rules, n, p, sz, pins_left=["D", "CLK"], pins_right=["RESET_B", "Q"])


def _fingers(sz: dict, dev: str) -> list[str]:
    """Finger names of `dev` in a size table: [dev] itself, or its fingers dev+'a', dev+'b', ..."""
    if dev in sz:
        return [dev]
    found = sorted(k for k in sz if re.fullmatch(re.escape(dev) + "[a-z]", k))
    if not found:
        raise KeyError(f"no size for device {dev} or its fingers")
    return found


def _stack(sz: dict, out: str, gates: list, rail: str) -> list:
    """One strip for a series stack from `out` to `rail`, gates [(net, dev)] listed from `out` down;
    with fingers the stack is mirrored about a shared `rail` (or `out`) contact."""
    fingers = [_fingers(sz, dev) for _, dev in gates]
    nf = len(fingers[0])
    if any(len(f) != nf for f in fingers):
        raise ValueError(f"devices of the stack {gates} have different finger counts")
    strip = [C(out)]
    for i in range(nf):
        row = [G(net, f[i]) for (net, _), f in zip(gates, fingers)]
        strip += (row + [C(rail)]) if i % 2 == 0 else (row[::-1] + [C(out)])
    return strip


def lcff_phl(name: str, rules: RuleSet) -> Cell:
    """Pulsed half-latch LCFF (Zhao Fig. 3 after Ishihara et al.); see cells/<name>/*.cdl.

    I1 on VDDL drives DB = !D; the pulse P opens the NMOS pass transistor N1 (the level shift:
    SF reaches VDDL - Vth) and N3, so N3-N2 (gate DB) pull QI low; I3 (SF -> QI) and the weak
    keeper I2 (QI -> SF) restore SF to VDDH; I4 drives Q = !SF.  Explicit pulse generator: CK1
    restores CLK to VDDH as an NMOS-input DCVSL pair (CKBH = !CLK), CK2 delays it (CKD, slow
    rise), CK3 = NOR(CKBH, CKD) is P, high from the rising CLK edge for CK2's delay.
    """
    sz = _sizes(rules, name)
    n = [
        [C("CKH"), G("VDDL", "CK1_MNB"), C("CLK")],
        [C("CKBH"), G("CLK", "CK1_MNA"), C("VGND")],
        [C("CKD"), G("CKBH", "CK2_MN"), C("VGND"), G("CKBH", "CK3_MNB"), C("P"), G("CKD", "CK3_MNA"), C("VGND")],
        [C("SF"), G("P", "N1"), C("DB"), G("D", "I1_MN"), C("VGND")],
        _stack(sz, "QI", [("P", "N3"), ("DB", "N2")], "VGND"),
        [C("SF"), G("QI", "I2_MN"), C("VGND"), G("SF", "I3_MN"), C("QI")],
        [C("VGND"), G("SF", "I4_MN"), C("Q")],
    ]
    p = [
        [C("CKBH"), G("CKH", "CK1_MPA"), C("VPWR"), G("CKBH", "CK1_MPB"), C("CKH")],
        [C("VPWR"), G("CKBH", "CK2_MP"), C("CKD")],
        _stack(sz, "P", [("CKBH", "CK3_MPB"), ("CKD", "CK3_MPA")], "VPWR"),
        _stack(sz, "DB", [("D", "I1_MP")], "VDDL"),
        [C("SF"), G("QI", "I2_MP"), C("VPWR"), G("SF", "I3_MP"), C("QI")],
        [C("VPWR"), G("SF", "I4_MP"), C("Q")],
    ]
    return draw(name, rules, n, p, sz, pins_left=["D", "CLK"], pins_right=["Q"], vddl=True)


def bs_lcff_phl_1(rules: RuleSet) -> Cell:
    """Pulsed half-latch level-converting flip-flop, D/CLK at VDDL swing, Q at VDDH."""
    return lcff_phl("bs_lcff_phl_1", rules)


def lcff_slls(name: str, rules: RuleSet) -> Cell:
    """Slave-latch level-shifting flip-flop (Zhao Fig. 1(b) after Hamada et al.); see the CDL.

    Master on VDDL, transparent while CLK = 0: clocked-CMOS input MIN (MB = !D), MFW (M = !MB) and
    feedback MFB (MB = !M while CLK = 1), clock inverter I1 (CKN).  Slave on VDDH: the DCVSL pair
    N1 (gate M, pulls SB) and N2 (gate MB, pulls S) over the clocked foot N3 write the latch
    P1/N4 (SB -> S), P2/N5 (S -> SB) while CLK = 1; I2 drives Q = !SB.
    """
    sz = _sizes(rules, name)
    n1, n3 = _fingers(sz, "N1"), _fingers(sz, "N3")
    if len(n1) == 2 and len(n3) == 2:
        foot = [C("SB"), G("M", n1[0]), C("t"), G("CLK", n3[0]), C("VGND"), G("CLK", n3[1]), C("t"),
                G("M", n1[1]), C("SB")]
    else:
        foot = [C("SB"), G("M", n1[0]), C("t"), G("CLK", n3[0]), C("VGND")]
    n = [
        [C("CKN"), G("CLK", "I1_MN"), C("VGND")],
        _stack(sz, "MB", [("CKN", "MIN_MN2"), ("D", "MIN_MN1")], "VGND") + [G("MB", "MFW_MN"), C("M")],
        _stack(sz, "MB", [("CLK", "MFB_MN2"), ("M", "MFB_MN1")], "VGND"),
        foot,
        _stack(sz, "S", [("MB", "N2")], "t"),
        [C("S"), G("SB", "N4"), C("VGND"), G("S", "N5"), C("SB")],
        [C("VGND"), G("SB", "I2_MN"), C("Q")],
    ]
    p = [
        [C("CKN"), G("CLK", "I1_MP"), C("VDDL")],
        _stack(sz, "MB", [("CLK", "MIN_MP2"), ("D", "MIN_MP1")], "VDDL") + [G("MB", "MFW_MP"), C("M")],
        _stack(sz, "MB", [("CKN", "MFB_MP2"), ("M", "MFB_MP1")], "VDDL"),
        [C("S"), G("SB", "P1"), C("VPWR"), G("S", "P2"), C("SB")],
        [C("VPWR"), G("SB", "I2_MP"), C("Q")],
    ]
    return draw(name, rules, n, p, sz, pins_left=["D", "CLK"], pins_right=["Q"], vddl=True)


def bs_lcff_slls_1(rules: RuleSet) -> Cell:
    """Slave-latch level-shifting master-slave flip-flop, D/CLK at VDDL swing, Q at VDDH."""
    return lcff_slls("bs_lcff_slls_1", rules)
