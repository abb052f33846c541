"""Flip-flops: bs_dfrtp_1 (plain master-slave DFF, active-low reset), the clocked-pseudo-NMOS
level-converting flip-flops bs_lcff_cpn_1/_2 (Zhao et al., TVLSI 2009, Fig. 6(b)) and the two LCFFs
that paper compares against: the pulsed half-latch bs_lcff_phl_1 (Ishihara, Sheikh, Nikolic 2004;
Zhao Fig. 3) and the slave-latch level-shifting flip-flop bs_lcff_slls_1 (Hamada et al. 1998; Zhao
Fig. 1(b)).

Each cell is a list of diff strips per band drawn and routed by `columns.draw`; device sizes
(w, l in um) come from rules.DEVICE_SIZES[config][cell]["devices"], keyed by the device names of
the hand-written CDL (without the leading X).

CPN-LCFF as built here (both configurations), the paper's circuit: D, CLK and the signals derived
from them on VDDL reach only NMOS gates; the VDDL inverters' PMOS sit in the VDDH nwell (body VPWR).
- X: weak always-on P1 (gate VGND) against the stack N1 (D) - N3 (CLK) - N7 (CKBD) - N5 (QFB,
  bottom, conditional discharge).
- QI (the paper's Q node): P2 (gate X) pulls up; N4 (CLK) - N6 (CKBD) - N2 (DB) pull down.
- I1: the paper's VDDL inverter D -> DB.
- Implicit pulse: CK1, CK2, CK3, three VDDL inverters, CKBD = !CLK delayed (CK1_MN, CK3_MN long L:
  CKB1 falls only once CLK is near VDDL, so a slow clock edge does not close the window early); the
  window CLK AND CKBD opens N3/N7 and N4/N6.
- I2/I3 keep QI (I3 weak), I4 (slow) gives QFB = !QI, I5 drives Q from QN (2 fingers in _2).
Stacks are drawn as `_stack`s: the size table decides their fingers.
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
        [C("CKB1"), G("CLK", "CK1_MN"), C("VGND"), G("CKB1", "CK2_MN"), C("CKD1")],
        [C("CKBD"), G("CKD1", "CK3_MN"), C("VGND"), G("D", "I1_MN"), C("DB")],
        _stack(sz, "X", [("D", "N1"), ("CLK", "N3"), ("CKBD", "N7"), (n5_gate, "N5")], "VGND"),
        _stack(sz, "QI", [("CLK", "N4"), ("CKBD", "N6"), ("DB", "N2")], "VGND"),
        [C("QN"), G("QI", "I2_MN"), C("VGND")],
        [C("VGND"), G("QI", "I4_MN"), C("QFB")],
        [C("QI"), G("QN", "I3_MN"), C("VGND")],
        i5n,
    ]
    p = [
        [C("CKB1"), G("CLK", "CK1_MP"), C("VDDL"), G("CKB1", "CK2_MP"), C("CKD1")],
        [C("CKBD"), G("CKD1", "CK3_MP"), C("VDDL")],
        _stack(sz, "DB", [("D", "I1_MP")], "VDDL"),
        [C("X"), G("VGND", "P1"), C("VPWR")],
        [C("VPWR"), G("X", "P2"), C("QI")],
        [C("QN"), G("QI", "I2_MP"), C("VPWR")],
        [C("VPWR"), G("QI", "I4_MP"), C("QFB")],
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


def _stack(sz: dict, out: str, items: list, rail: str) -> list:
    """One strip for a series stack from `out` to `rail`, items listed from `out` down: gates
    (net, dev) and, between them, contacts on intermediate nets (a str).  With fingers the stack is
    mirrored about a shared `rail` (or `out`) contact."""
    gates = [it for it in items if not isinstance(it, str)]
    fingers = {dev: _fingers(sz, dev) for _, dev in gates}
    nf = len(fingers[gates[0][1]])
    if any(len(f) != nf for f in fingers.values()):
        raise ValueError(f"devices of the stack {items} have different finger counts")
    strip = [C(out)]
    for i in range(nf):
        row = [C(it) if isinstance(it, str) else G(it[0], fingers[it[1]][i]) for it in items]
        strip += (row + [C(rail)]) if i % 2 == 0 else (row[::-1] + [C(out)])
    return strip


def lcff_phl(name: str, rules: RuleSet, i1_rail: str = "VDDL") -> Cell:
    """Pulsed half-latch LCFF (Zhao Fig. 3 after Ishihara et al.); see cells/<name>/*.cdl.
    `i1_rail` lets a test plant a copy whose I1 PMOS sits on another supply.

    I1 on VDDL drives DB = !D; the pulse P opens the NMOS pass transistor N1 (the level shift:
    SF reaches VDDL - Vth) and N3, so N3-N2 (gate DB) pull QI low; I3 (SF -> QI) and the weak
    keeper I2 (QI -> SF) restore SF to VDDH; I4, I5 buffer QI to Q.  Explicit pulse generator: CK0
    (VDDL inverter, CKBL = !CLK) and the DCVSL pair CK1 (gates CLK / CKBL) restore the clock to
    VDDH (CKBH = !CLK), CK2 delays it (CKD, slow rise), CK3 = NOR(CKBH, CKD) is P, high from the
    rising CLK edge for CK2's delay.
    """
    sz = _sizes(rules, name)
    n = [
        [C("CKBL"), G("CLK", "CK0_MN"), C("VGND")],
        [C("CKH"), G("CKBL", "CK1_MNB"), C("VGND")],
        _stack(sz, "CKBH", [("CLK", "CK1_MNA")], "VGND"),
        [C("CKD"), G("CKBH", "CK2_MN"), C("VGND"), G("CKBH", "CK3_MNB"), C("P"), G("CKD", "CK3_MNA"), C("VGND")],
        [C("SF"), G("P", "N1"), C("DB"), G("D", "I1_MN"), C("VGND")],
        _stack(sz, "QI", [("P", "N3"), ("DB", "N2")], "VGND"),
        [C("SF"), G("QI", "I2_MN"), C("VGND"), G("SF", "I3_MN"), C("QI")],
        [C("QN"), G("QI", "I4_MN"), C("VGND")],
        [C("VGND"), G("QN", "I5_MN"), C("Q")],
    ]
    p = [
        [C("CKBL"), G("CLK", "CK0_MP"), C("VDDL")],
        [C("CKH"), G("CKBH", "CK1_MPB"), C("VPWR"), G("CKH", "CK1_MPA"), C("CKBH")],
        [C("VPWR"), G("CKBH", "CK2_MP"), C("CKD")],
        _stack(sz, "P", [("CKBH", "CK3_MPB"), ("CKD", "CK3_MPA")], "VPWR"),
        _stack(sz, "DB", [("D", "I1_MP")], i1_rail),
        [C("SF"), G("QI", "I2_MP"), C("VPWR")],
        [C("VPWR"), G("SF", "I3_MP"), C("QI")],
        [C("QN"), G("QI", "I4_MP"), C("VPWR")],
        [C("VPWR"), G("QN", "I5_MP"), C("Q")],
    ]
    return draw(name, rules, n, p, sz, pins_left=["D", "CLK"], pins_right=["Q"], vddl=True)


def bs_lcff_phl_1(rules: RuleSet) -> Cell:
    """Pulsed half-latch level-converting flip-flop, D/CLK at VDDL swing, Q at VDDH."""
    return lcff_phl("bs_lcff_phl_1", rules)


def lcff_slls(name: str, rules: RuleSet) -> Cell:
    """Slave-latch level-shifting flip-flop (Zhao Fig. 1(b) after Hamada et al.); see the CDL.

    Master on VDDL, transparent while CLK = 0: transmission gate TG1 (D -> X), inverters MI1
    (MB = !X) and MI2 (M = !MB), feedback transmission gate TG2 (M -> X while CLK = 1), clock inverter
    I1 (CKN).  Slave on VDDH: the DCVSL pair N1 (gate M, pulls SB) and N2 (gate MB, pulls S) over the
    clocked foot N3 write the latch P1/N4 (SB -> S), P2/N5 (S -> SB) while CLK = 1; I2 drives Q = !SB.
    """
    sz = _sizes(rules, name)
    n = [
        [C("CKN"), G("CLK", "I1_MN"), C("VGND")],
        [C("D"), G("CKN", "TG1_MN"), C("X"), G("CLK", "TG2_MN"), C("M")],
        [C("MB"), G("X", "MI1_MN"), C("VGND"), G("MB", "MI2_MN"), C("M")],
        _stack(sz, "SB", [("M", "N1"), "t", ("CLK", "N3")], "VGND"),
        _stack(sz, "S", [("MB", "N2")], "t"),
        [C("S"), G("SB", "N4"), C("VGND"), G("S", "N5"), C("SB")],
        [C("VGND"), G("SB", "I2_MN"), C("Q")],
    ]
    p = [
        _stack(sz, "CKN", [("CLK", "I1_MP")], "VDDL"),
        [C("D"), G("CLK", "TG1_MP"), C("X"), G("CKN", "TG2_MP"), C("M")],
        _stack(sz, "MB", [("X", "MI1_MP")], "VDDL"),
        _stack(sz, "M", [("MB", "MI2_MP")], "VDDL"),
        [C("S"), G("SB", "P1"), C("VPWR"), G("S", "P2"), C("SB")],
        [C("VPWR"), G("SB", "I2_MP"), C("Q")],
    ]
    return draw(name, rules, n, p, sz, pins_left=["D", "CLK"], pins_right=["Q"], vddl=True)


def bs_lcff_slls_1(rules: RuleSet) -> Cell:
    """Slave-latch level-shifting master-slave flip-flop, D/CLK at VDDL swing, Q at VDDH."""
    return lcff_slls("bs_lcff_slls_1", rules)
