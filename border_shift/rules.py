"""Rule tables of the two configurations and the row template.

Every number a generator uses comes from here.  DRC values are in um and
named after the SkyWater periphery rule names (`poly.1a`, `difftap.3`,
`hvdifftap.17`, `nwell.2a` ...).  Template values (row height, site, tracks,
rails, VDDL strap) are shared by both configurations; the drawn template
(well and implant bands) is per configuration, in `template`.
"""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class RowTemplate:
    """The 4.07 um row shared by both configurations (um)."""

    height: float = 4.07          # row height
    site: float = 0.48            # placement site width
    met1_pitch: float = 0.37      # horizontal met1 tracks: 11 per row
    met1_offset: float = 0.185    # first met1 track centre above the row origin
    li1_pitch: float = 0.48       # vertical li1/met2 tracks sit on site centres
    li1_offset: float = 0.24
    rail_width: float = 0.48      # met1 VGND (y=0) and VPWR (y=height) rails, centred on the row edges
    vddl_strap_x: float = 1.68    # VDDL met2 strap centre from the cell origin (== 0.24 mod 0.48)
    vddl_strap_width: float = 0.34   # met2 track pitch 0.48 minus m2.2 0.14: straps of cells in adjacent rows
                                     # offset by one track keep m2.2 instead of touching corner to corner
    tap_pitch_max: float = 14.0   # tap cells at most this far apart (LU.2/LU.3 allow 15 um)

    @property
    def met1_tracks(self) -> list[float]:
        """Centres (um) of the 11 met1 tracks in a row."""
        n = round(self.height / self.met1_pitch)
        return [round(self.met1_offset + i * self.met1_pitch, 3) for i in range(n)]


TEMPLATE = RowTemplate()

# Rules shared by both configurations (interconnect is the same in both).
_COMMON = {
    "li.1": 0.17,      # li1 width
    "li.3": 0.17,      # li1 spacing
    "li.5": 0.08,      # li1 enclosure of licon on two opposite sides
    "li.6": 0.0561,    # li1 minimum area, um2
    "ct.1": 0.17,      # mcon size
    "ct.2": 0.19,      # mcon spacing
    "m1.1": 0.14,      # met1 width
    "m1.2": 0.14,      # met1 spacing
    "m1.4": 0.03,      # met1 enclosure of mcon
    "m1.5": 0.06,      # met1 enclosure of mcon on two opposite sides
    "m1.6": 0.083,     # met1 minimum area, um2
    "via.1a": 0.15,    # via size
    "via.2": 0.17,     # via spacing
    "via.4a": 0.055,   # met1 enclosure of via
    "via.5a": 0.085,   # met1 enclosure of via on two opposite sides
    "m2.1": 0.14,      # met2 width
    "m2.2": 0.14,      # met2 spacing
    "m2.4": 0.055,     # met2 enclosure of via
    "m2.5": 0.085,     # met2 enclosure of via on two opposite sides
    "licon.1": 0.17,   # licon size
    "licon.2": 0.17,   # licon spacing
    "licon.5a": 0.04,  # diff enclosure of licon
    "licon.5c": 0.06,  # diff enclosure of licon on two opposite sides
    "licon.7": 0.12,   # tap enclosure of licon on two opposite sides
    "licon.8": 0.05,   # poly enclosure of licon
    "licon.8a": 0.08,  # poly enclosure of licon on two opposite sides
    "licon.11": 0.055,  # licon on diff to gate (0.05 inside areaid.standardc)
    "licon.14": 0.19,  # poly licon to diff
    "licon.9": 0.11,   # poly licon to psdm (with psd.5a: poly licon to p diff 0.235)
    "ct.4": 0.0,       # li1 enclosure of mcon
    "licon.15": 0.1,   # npc enclosure of poly licon
    "poly.1a": 0.15,   # poly width (LV gate length)
    "poly.2": 0.21,    # poly spacing
    "poly.4": 0.075,   # poly (off-gate) to diff
    "poly.7": 0.25,    # diff extension beyond gate
    "poly.8": 0.13,    # poly endcap beyond diff
    "difftap.1": 0.15,  # diff/tap width
    "difftap.2": 0.42,  # transistor width minimum
    "difftap.3": 0.27,  # diff to diff spacing
    "difftap.8": 0.18,  # nwell enclosure of p diff
    "difftap.9": 0.34,  # n diff to nwell spacing
    "difftap.10": 0.18,  # nwell enclosure of n tap
    "difftap.11": 0.13,  # p tap to nwell spacing
    "nwell.1": 0.84,   # nwell width
    "nwell.2a": 1.27,  # nwell spacing
    "nsd.1": 0.38, "nsd.2": 0.38, "nsd.5a": 0.125,  # nsdm width, spacing, enclosure of diff
    "psd.1": 0.38, "psd.2": 0.38, "psd.5a": 0.125,  # psdm width, spacing, enclosure of diff
    "npc.1": 0.27, "npc.2": 0.27,  # npc width, spacing
    "LU.2": 15.0, "LU.3": 15.0,  # n/p diff to p/n tap, um
}

# Rules of the 5 V (g5v0d10v5) devices used by io-boundary.
_HV = {
    "hvdifftap.14": 0.29,   # mv diff width
    "hvdifftap.15a": 0.30,  # mv diff spacing
    "hvdifftap.15b": 0.37,  # mv n diff to mv p tap
    "hvdifftap.17": 0.33,   # nwell enclosure of mv p diff
    "hvdifftap.18": 0.43,   # mv n diff to nwell
    "hvdifftap.19": 0.33,   # nwell enclosure of mv n tap
    "hvdifftap.20": 0.43,   # mv p tap to nwell
    "hvdifftap.22": 0.18,   # hvi enclosure of mv diff
    "hvpoly.13": 0.50,      # g5v0d10v5 gate length minimum
    "hvi.1": 0.60, "hvi.2a": 0.70,    # hvi width, spacing
    "hvnwell.8": 2.0,       # hv nwell to nwell on another net
    "hvntm.1": 0.70, "hvntm.2": 0.70,  # hvntm width, spacing
    "hvntm.3": 0.185,       # hvntm enclosure of mv n diff
}


@dataclass(frozen=True)
class RuleSet:
    """Devices, supplies and DRC values of one configuration."""

    name: str
    nfet: str
    pfet: str
    gate_length: float      # um
    vddh: float             # V
    vddl: float             # V, input swing of level-converting cells
    drc: dict = field(repr=False)
    template: RowTemplate = TEMPLATE

    def __getitem__(self, rule: str) -> float:
        """A DRC value by its kit rule name, um."""
        try:
            return self.drc[rule]
        except KeyError:
            raise KeyError(f"rule {rule!r} is not in the {self.name} rule table") from None

    @property
    def high_voltage(self) -> bool:
        return self.nfet.endswith("g5v0d10v5")


core = RuleSet(
    name="core-boundary",
    nfet="sky130_fd_pr__nfet_01v8",
    pfet="sky130_fd_pr__pfet_01v8",
    gate_length=0.15,
    vddh=1.8,
    vddl=1.25,
    drc=dict(_COMMON),
)

io = RuleSet(
    name="io-boundary",
    nfet="sky130_fd_pr__nfet_g5v0d10v5",
    pfet="sky130_fd_pr__pfet_g5v0d10v5",
    gate_length=0.5,
    vddh=3.3,
    vddl=1.8,
    drc={**_COMMON, **_HV},
)

CONFIGS = {core.name: core, io.name: io}


def config(name: str) -> RuleSet:
    """The RuleSet of a configuration name; unknown names raise a clear error."""
    try:
        return CONFIGS[name]
    except KeyError:
        raise ValueError(f"unknown config {name!r}; choose one of: {', '.join(CONFIGS)}") from None


# -- per-configuration cell tables (used by template.py and cells/) -------------

#: Drawn row bands that are a design choice rather than a rule (um): the height of
#: the nmos device band (every nfet diff lies in [n_lo, n_lo + nmos_band]).
ROW_BANDS = {
    "core-boundary": {"nmos_band": 0.80},
    "io-boundary": {"nmos_band": 0.75},
}

#: Device sizes per cell (um). Logic cells: one entry per stage, input stage first:
#: (fingers, wn per finger, wp per finger); gate length is RuleSet.gate_length.
#: conb/decap: wn, wp (and l for the decap gates).
#: DCVSL gates: tree = NMOS tree finger width (L = gate_length; core-boundary one finger, io-boundary
#: two or three fingers per transistor, see cells/dcvsl.SPECS), cross = (w, l) of the cross-coupled PMOS loads
#: (weak: the VDDL-driven tree must overpower them; io-boundary at minimum L, as a longer load slows
#: the rising node: at L 1.0 the minimum VDDL fell from 1.60-1.65 V to 1.55 V, but maj3 and mux2 then
#: missed the 2 ns vectors of the extracted ss sign-off), inv = (wn, wp) of the output inverters.
DEVICE_SIZES = {
    "core-boundary": {
        "bs_inv_1": {"stages": [(1, 0.65, 1.0)]},
        "bs_inv_4": {"stages": [(4, 0.65, 1.0)]},
        "bs_buf_2": {"stages": [(1, 0.42, 0.65), (2, 0.65, 1.0)]},
        "bs_buf_8": {"stages": [(2, 0.65, 1.0), (8, 0.65, 1.0)]},
        "bs_conb_1": {"wn": 0.42, "wp": 0.42},
        "bs_decap_4": {"wn": 0.55, "wp": 1.5, "l": 1.0},
        "bs_dcvsl_nand2_1": {"tree": 0.8, "cross": (0.42, 0.5), "inv": (0.65, 1.0)},
        "bs_dcvsl_xor2_1": {"tree": 0.8, "cross": (0.42, 0.5), "inv": (0.65, 1.0)},
        "bs_dcvsl_mux2_1": {"tree": 0.8, "cross": (0.42, 0.5), "inv": (0.65, 1.0)},
        "bs_dcvsl_maj3_1": {"tree": 0.8, "cross": (0.42, 0.5), "inv": (0.65, 1.0)},
        # level shifters: pulldown (fingers, wn per finger) of MN1 and MN2 (L = gate_length), load
        # (wp, l) of the cross-coupled pfets, out (fingers, wn, wp) of the output inverter / NOR (series wp)
        "bs_lsbuf_dcvsl_1": {"pulldown": (1, 0.8), "load": (0.42, 0.4), "out": (1, 0.65, 1.0)},
        "bs_lsbuf_dcvsl_4": {"pulldown": (1, 0.8), "load": (0.42, 0.4), "out": (4, 0.65, 1.0)},
        "bs_lsbufiso_1": {"pulldown": (1, 0.8), "load": (0.42, 0.4), "out": (1, 0.65, 1.5)},
    },
    "io-boundary": {
        "bs_inv_1": {"stages": [(1, 0.75, 1.5)]},
        "bs_inv_4": {"stages": [(4, 0.75, 1.5)]},
        "bs_buf_2": {"stages": [(1, 0.75, 1.5), (2, 0.75, 1.5)]},
        "bs_buf_8": {"stages": [(2, 0.75, 1.5), (8, 0.75, 1.5)]},
        "bs_conb_1": {"wn": 0.42, "wp": 0.42},
        "bs_decap_4": {"wn": 0.5, "wp": 1.45, "l": 1.0},
        "bs_dcvsl_nand2_1": {"tree": 0.75, "cross": (0.42, 0.5), "inv": (0.75, 1.5)},
        "bs_dcvsl_xor2_1": {"tree": 0.75, "cross": (0.42, 0.5), "inv": (0.75, 1.5)},
        "bs_dcvsl_mux2_1": {"tree": 0.75, "cross": (0.42, 0.5), "inv": (0.75, 1.5)},
        "bs_dcvsl_maj3_1": {"tree": 0.75, "cross": (0.42, 0.5), "inv": (0.75, 1.5)},
        # io level shifters: MN2's source is A, so its current also passes the VDDL driver's nfet and
        # on a 1.8 V gate it cannot simply be made stronger; two fingers each plus weak loads at L 2.0
        # convert down to VDDL 1.40 V tt / 1.45 V ss (one finger, L 0.6: only at the nominal 1.8 V)
        "bs_lsbuf_dcvsl_1": {"pulldown": (2, 0.75), "load": (0.42, 2.0), "out": (1, 0.75, 1.5)},
        "bs_lsbuf_dcvsl_4": {"pulldown": (2, 0.75), "load": (0.42, 2.0), "out": (4, 0.75, 1.5)},
        "bs_lsbufiso_1": {"pulldown": (2, 0.75), "load": (0.42, 2.0), "out": (1, 0.75, 1.5)},
    },
}

#: Flip-flops (cells/flops.py): (w, l) um per device, keyed by the CDL device name without X; a device
#: with fingers is listed once per finger (suffix a, b, c).
#: CPN-LCFF (cells/flops.lcff_cpn), sized for the power-delay product on the extracted `border-shift dq`
#: bench: weak long-L P1 (X discharges fast through the VDDL-gated stack, recovers once N5 opens);
#: the QI stack in fingers (it fights the keeper I3 with VDDL-swing gates); slow long-L I4_MN (N5 must
#: not open before QI has risen, the paper's warning); keeper I3 weak but short enough that its gate
#: does not load QN (core L 1.5 -> 1.0: 834 -> 823 ps); the chain sets the pulse width (core: long-L
#: CK1_MN and CK3_MN; io: long-L CK1_MN and wide CK1_MP / CK2_MP, see below); I5 the same size as
#: PHL's and bs_inv_1.
#: Core pulse: with N3/N4 gated by CLK itself, the window CLK AND CKBD closes a fixed chain delay after
#: CLK crosses CK1's trip (0.58 V), so at a slow edge it shuts while CLK is still low: at ff and a
#: 1.5 ns (20-80 %) clock slew a minimum CK1 left 0.24 ns of CLK > 1.0 V inside the window, X fell only
#: to 0.53 V and QI peaked at 0.84 V, short of I2's trip, so D = 1 was never captured.  A long-L CK1_MN
#: (L 1.5) discharges CKB1 only once CLK is near VDDL (CKB1 falls at CLK 1.02 V instead of 0.81 V), which
#: stretches the window at slow edges (ff: 0.66 ns; captures up to a 7 ns ramp) and little at fast ones;
#: CK3_MN L 1.0 -> 0.5 keeps the fast-edge pulse near its old width (tt 0.96 ns, ff 0.74 ns) and the cell
#: width unchanged.
#: io pulse: with minimum CK1 / CK2 and CK3_MN at L 2.0, the body-biased (1.5 V) CK2_MP raised CKD1
#: slowly and the long CK3_MN dragged CKBD down over about 2 ns (extracted, ss: CKBD 80 % / 20 % at
#: 2.63 / 4.56 ns after CLK); N7 / N6 conduct until CKBD is near their threshold, so a D rising up to
#: 2.39 ns (ss; tt 1.84 ns) after a 0.03 ns clock edge still discharged X and flipped the captured 0
#: (Liberty hold_rising rise; busx failed hold at ss by -0.155 ns).  CK3_MN L 2.0 -> 0.5 (width tied to
#: I1_MN's strip), CK1_MP / CK2_MP w 0.42 -> 1.0 (a fast CKD1, so CKBD falls sharply) and CK1_MN
#: L 0.5 -> 1.0: CKBD 80 / 20 % at 1.40 / 1.91 ns (ss), 1.10 / 1.53 ns (tt); that hold 0.96 ns (ss),
#: 0.77 ns (tt), and at a 6 ns clock slew 3.10 instead of 3.60 ns (ss); setup up by at most 0.07 ns,
#: clock-to-Q 0.01-0.07 ns faster, dq 1929 instead of 1960 ps at the same PDP (32.3 fJ); the cells
#: narrower (cpn_1 43.68 -> 43.20 um, cpn_2 45.12 -> 44.16 um).  As in core, CK1_MN carries slow edges:
#: with L 0.5 a 6 ns clock slew lost captures at tt, ff, -40 C, 100 C and VDDL 1.65 V; L 0.75 and 1.0
#: capture up to a 12 ns slew there.  Shorter only CK3_MN (L 1.0, CK1_MN L 1.5) left hold unchanged:
#: the slow CKD1, not CK3_MN, set when CKBD begins to fall.
#: Core: X stack in one finger (two fingers: 815 instead of 833 ps but 22.3 instead of 20.0 uW, PDP
#: 18.2 instead of 16.7 fJ); io: X stack in two, QI stack in three fingers (one and two: 2072 / 2008 ps
#: instead of 1963 ps at the same PDP within 3 %).
_LCFF_CORE = {
    "P1": (0.42, 1.0), "P2": (1.5, 0.15),
    "N1": (0.8, 0.15), "N3": (0.8, 0.15), "N7": (0.8, 0.15), "N5": (0.8, 0.15),
    "N2a": (0.8, 0.15), "N2b": (0.8, 0.15), "N4a": (0.8, 0.15), "N4b": (0.8, 0.15),
    "N6a": (0.8, 0.15), "N6b": (0.8, 0.15),
    "I1_MN": (0.42, 0.15), "I1_MP": (1.0, 0.15),
    "CK1_MN": (0.42, 1.5), "CK1_MP": (0.42, 0.15), "CK2_MN": (0.42, 0.15), "CK2_MP": (0.42, 0.15),
    "CK3_MN": (0.42, 0.5), "CK3_MP": (0.65, 0.15),
    "I2_MN": (0.8, 0.15), "I2_MP": (1.5, 0.15), "I3_MN": (0.42, 1.0), "I3_MP": (0.42, 1.0),
    "I4_MN": (0.42, 0.5), "I4_MP": (0.42, 0.15), "I5_MN": (0.65, 0.15), "I5_MP": (1.0, 0.15),
}
_LCFF_IO = {
    "P1": (0.42, 4.0), "P2": (1.5, 0.5),
    "N1a": (0.75, 0.5), "N1b": (0.75, 0.5), "N3a": (0.75, 0.5), "N3b": (0.75, 0.5),
    "N7a": (0.75, 0.5), "N7b": (0.75, 0.5), "N5a": (0.75, 0.5), "N5b": (0.75, 0.5),
    "N2a": (0.75, 0.5), "N2b": (0.75, 0.5), "N2c": (0.75, 0.5), "N4a": (0.75, 0.5), "N4b": (0.75, 0.5),
    "N4c": (0.75, 0.5), "N6a": (0.75, 0.5), "N6b": (0.75, 0.5), "N6c": (0.75, 0.5),
    "I1_MN": (0.42, 0.5), "I1_MPa": (1.5, 0.5), "I1_MPb": (1.5, 0.5),
    "CK1_MN": (0.42, 1.0), "CK1_MP": (1.0, 0.5), "CK2_MN": (0.42, 0.5), "CK2_MP": (1.0, 0.5),
    "CK3_MN": (0.42, 0.5), "CK3_MP": (1.5, 0.5),
    "I2_MN": (0.75, 0.5), "I2_MP": (1.5, 0.5), "I3_MN": (0.42, 3.0), "I3_MP": (0.42, 3.0),
    "I4_MN": (0.42, 1.0), "I4_MP": (1.0, 0.5), "I5_MN": (0.75, 0.5), "I5_MP": (1.5, 0.5),
}
DEVICE_SIZES["core-boundary"].update({"bs_lcff_cpn_1": {"devices": _LCFF_CORE}, "bs_lcff_cpn_2": {"devices": _LCFF_CORE}})
DEVICE_SIZES["io-boundary"].update({"bs_lcff_cpn_1": {"devices": _LCFF_IO}, "bs_lcff_cpn_2": {"devices": _LCFF_IO}})

#: Pulsed half-latch (cells/flops.lcff_phl).  A device with fingers is listed once per finger
#: (suffix a, b): the VDDL-powered I1_MP (body on VPWR, so |Vth| rises with VDDH - VDDL) and the
#: N3-N2 stack have two fingers, in io-boundary also the pulse's first pull-down CK1_MNA.  Weak devices: I2_MN (long L, loses to
#: I1_MP through N1), CK1_MP* (lose to the VDDL-gated CK1_MN*, as in the level shifters), CK2_MP (its
#: delay is the pulse width).
#: io-boundary: I1_MP in four fingers and N3-N2 in three.  Writing D = 0, the pulse opens N1 and DB (at
#: VDDL) must charge SF through N1 while the keeper I2_MN holds SF low, and N3-N2 (N2's gate on DB) must
#: pull QI below I2's trip against I3_MP, which stays fully on as SF reaches only VDDL - Vth.  With two
#: I1_MP fingers DB sagged to 1.03 V (tt, VDDL 1.65 V) / 1.14 V (tt -40 C) during the 0.86 / 0.70 ns
#: pulse, SF reached 1.02 / 1.19 V, QI got no lower than 2.71 / 1.68 V and went back up: D = 0 was lost.
#: Four I1_MP fingers hold DB up (enough for both corners); the third N3-N2 finger adds the margin to
#: write at tt -40 C with VDDL 1.65 V as well (four I1_MP fingers alone do not).
_PHL_CORE = {
    "CK0_MN": (0.42, 0.15), "CK0_MP": (0.65, 0.15),
    "CK1_MNA": (0.8, 0.15), "CK1_MNB": (0.8, 0.15), "CK1_MPA": (0.42, 0.4), "CK1_MPB": (0.42, 0.4),
    "CK2_MN": (0.42, 0.15), "CK2_MP": (0.42, 1.0),
    "CK3_MNA": (0.42, 0.15), "CK3_MNB": (0.42, 0.15), "CK3_MPA": (1.0, 0.15), "CK3_MPB": (1.0, 0.15),
    "I1_MN": (0.8, 0.15), "I1_MPa": (1.0, 0.15), "I1_MPb": (1.0, 0.15), "N1": (0.8, 0.15),
    "N2a": (0.8, 0.15), "N2b": (0.8, 0.15), "N3a": (0.8, 0.15), "N3b": (0.8, 0.15),
    "I2_MN": (0.42, 2.0), "I2_MP": (0.42, 0.5), "I3_MN": (0.42, 0.15), "I3_MP": (0.65, 0.15),
    "I4_MN": (0.65, 0.15), "I4_MP": (1.0, 0.15), "I5_MN": (0.65, 0.15), "I5_MP": (1.0, 0.15),
}
_PHL_IO = {
    "CK0_MN": (0.42, 0.5), "CK0_MP": (1.5, 0.5),
    "CK1_MNAa": (0.75, 0.5), "CK1_MNAb": (0.75, 0.5), "CK1_MNB": (0.75, 0.5), "CK1_MPA": (0.42, 0.6), "CK1_MPB": (0.42, 0.6),
    "CK2_MN": (0.42, 0.5), "CK2_MP": (0.42, 2.0),
    "CK3_MNA": (0.42, 0.5), "CK3_MNB": (0.42, 0.5), "CK3_MPA": (1.5, 0.5), "CK3_MPB": (1.5, 0.5),
    "I1_MN": (0.75, 0.5), "I1_MPa": (1.5, 0.5), "I1_MPb": (1.5, 0.5), "I1_MPc": (1.5, 0.5), "I1_MPd": (1.5, 0.5),
    "N1": (0.75, 0.5), "N2a": (0.75, 0.5), "N2b": (0.75, 0.5), "N2c": (0.75, 0.5),
    "N3a": (0.75, 0.5), "N3b": (0.75, 0.5), "N3c": (0.75, 0.5),
    "I2_MN": (0.42, 4.0), "I2_MP": (0.42, 1.0), "I3_MN": (0.42, 0.5), "I3_MP": (0.75, 0.5),
    "I4_MN": (0.75, 0.5), "I4_MP": (0.75, 0.5), "I5_MN": (0.75, 0.5), "I5_MP": (1.5, 0.5),
}
#: Master-slave with DCVSL slave (cells/flops.lcff_slls).  Master on VDDL (PMOS bodies on VPWR):
#: transmission gates TG1 (input, open while CLK = 0) and TG2 (feedback, open while CLK = 1), inverters
#: MI1 (X -> MB) and MI2 (MB -> M); slave pull-downs N1/N2 (data) over the shared clocked foot N3, weak
#: cross-coupled P1/P2.  io-boundary: N1-N3 in three fingers (a 1.8 V gate in series against 3.3 V
#: loads), the VDDL PMOS of I1, MI1 and MI2 in two (body effect of 1.5 V).
_SLLS_CORE = {
    "I1_MN": (0.42, 0.15), "I1_MP": (0.65, 0.15),
    "TG1_MN": (0.42, 0.15), "TG1_MP": (0.42, 0.15), "TG2_MN": (0.42, 0.15), "TG2_MP": (0.42, 0.15),
    "MI1_MN": (0.42, 0.15), "MI1_MP": (0.65, 0.15), "MI2_MN": (0.42, 0.15), "MI2_MP": (0.65, 0.15),
    "N1": (0.8, 0.15), "N2": (0.8, 0.15), "N3": (0.8, 0.15), "P1": (0.42, 0.5), "P2": (0.42, 0.5),
    "N4": (0.42, 0.15), "N5": (0.42, 0.15), "I2_MN": (0.65, 0.15), "I2_MP": (1.0, 0.15),
}
_SLLS_IO = {
    "I1_MN": (0.42, 0.5), "I1_MPa": (1.5, 0.5), "I1_MPb": (1.5, 0.5),
    "TG1_MN": (0.75, 0.5), "TG1_MP": (1.5, 0.5), "TG2_MN": (0.75, 0.5), "TG2_MP": (1.5, 0.5),
    "MI1_MN": (0.75, 0.5), "MI1_MPa": (1.5, 0.5), "MI1_MPb": (1.5, 0.5),
    "MI2_MN": (0.75, 0.5), "MI2_MPa": (1.5, 0.5), "MI2_MPb": (1.5, 0.5),
    "N1a": (0.75, 0.5), "N1b": (0.75, 0.5), "N1c": (0.75, 0.5), "N2a": (0.75, 0.5), "N2b": (0.75, 0.5),
    "N2c": (0.75, 0.5), "N3a": (0.75, 0.5), "N3b": (0.75, 0.5), "N3c": (0.75, 0.5),
    "P1": (0.42, 0.5), "P2": (0.42, 0.5),
    "N4": (0.42, 0.5), "N5": (0.42, 0.5), "I2_MN": (0.75, 0.5), "I2_MP": (1.5, 0.5),
}
DEVICE_SIZES["core-boundary"].update({"bs_lcff_phl_1": {"devices": _PHL_CORE}, "bs_lcff_slls_1": {"devices": _SLLS_CORE}})
DEVICE_SIZES["io-boundary"].update({"bs_lcff_phl_1": {"devices": _PHL_IO}, "bs_lcff_slls_1": {"devices": _SLLS_IO}})


def _dfrtp(wn: float, wp: float, l: float, out: tuple) -> dict:
    """bs_dfrtp_1 device sizes: every latch device wn / wp, the output inverter `out` = (wn, wp)."""
    devs = {}
    for stage in ("CKN", "CKP", "MFW", "SFW"):
        devs[f"{stage}_MN"], devs[f"{stage}_MP"] = (wn, l), (wp, l)
    for stage in ("MIN", "SIN"):
        for k in (1, 2):
            devs[f"{stage}_MN{k}"], devs[f"{stage}_MP{k}"] = (wn, l), (wp, l)
    for stage, data in (("MFB", "Y"), ("SFB", "B")):
        for k in ("C", data, "R"):
            devs[f"{stage}_MN{k}"], devs[f"{stage}_MP{k}"] = (wn, l), (wp, l)
    devs["OUT_MN"], devs["OUT_MP"] = (out[0], l), (out[1], l)
    return devs


DEVICE_SIZES["core-boundary"]["bs_dfrtp_1"] = {"devices": _dfrtp(0.42, 0.65, 0.15, (0.65, 1.0))}
DEVICE_SIZES["io-boundary"]["bs_dfrtp_1"] = {"devices": _dfrtp(0.42, 0.75, 0.5, (0.75, 1.5))}

def row_band(ruleset: RuleSet, key: str) -> float:
    """A drawn row-band value of the configuration (um)."""
    return ROW_BANDS[ruleset.name][key]


def device_sizes(ruleset: RuleSet, cell: str) -> dict:
    """Device sizes of `cell` in the configuration; a missing entry raises a clear error."""
    try:
        return DEVICE_SIZES[ruleset.name][cell]
    except KeyError:
        raise KeyError(f"no device sizes for {cell!r} in {ruleset.name} (rules.DEVICE_SIZES)") from None
