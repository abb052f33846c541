# Flip-flop comparison after extraction (`border-shift dq`), tt

The method of Zhao et al., TVLSI 2009, section IV, on our Magic R+C extracted netlists (ngspice):
clock and D driven by the extracted bs_inv_1 (on VDDL for the level-converting cells, on VDDH for
bs_dfrtp_1, whose RESET_B is tied inactive); Q loaded by 14 separate extracted bs_inv_1 on their own
VDDH rail; 16-cycle pseudorandom D with 3 transitions (18.75 %), data half a period before each edge,
for the power (average over the 16 cycles of VPWR + VDDL of the cell and the supply of both drivers;
the load inverters' own rail not counted) and for the check of Q against the Verilog model;
D-to-Q = minimum over a sweep of the data edge against the clock edge (coarse pass, then a fine pass
around each direction's coarse minimum: core 100 / 10 ps, io 500 / 50 ps), for rising and falling D,
measured at the cell pins (D at swing/2, Q at VDDH/2); an edge counts only when Q was at its old level
at the clock edge and at its new level (90 % / 10 %) at the end of that cycle. Delay = mean of the
rising and falling minima; PDP = total power x delay. Method and numbers: `border_shift/dq.py`.

Regenerate (3 ngspice processes: about 1 min at core-boundary, 3 min at io-boundary):

    border-shift dq bs_dfrtp_1 bs_lcff_phl_1 bs_lcff_cpn_1 bs_lcff_cpn_2 bs_lcff_slls_1 --config core-boundary --jobs 3
    border-shift dq bs_dfrtp_1 bs_lcff_phl_1 bs_lcff_cpn_1 bs_lcff_cpn_2 bs_lcff_slls_1 --config io-boundary --jobs 3

Measured on main after the pulse-chain changes of the CPN-LCFF (core: long-L CK1_MN for slow clock
edges; io: short CK3_MN and wider CK1/CK2 PMOS for hold) and the PHL io fingers; all five cells are on it.

**io-boundary runs at 50 MHz, not 250 MHz** (`dq.PERIOD_PS`). Tried again after the CPN redesign with
the same bench at 4 ns (sweep +1.9 .. -1.8 ns): no cell works. The bench puts the clock edge in the
middle of the cycle, so Q has 2 ns from the edge to the end-of-cycle sample, and into 14 io bs_inv_1
no io flop settles in that time: at the end of the capturing cycle of the power pattern Q stood at
2.42 V (bs_dfrtp_1), 1.01 V (bs_lcff_phl_1), 0.95 V (bs_lcff_cpn_1), 1.33 V (bs_lcff_cpn_2) and
1.68 V (bs_lcff_slls_1) for a rising Q (VDDH 3.3 V); every sweep edge failed, every Q check said NO.
Their D-to-Q at 50 MHz (1.6-3.0 ns, table below) is the reason.

## core-boundary (VDDH 1.8 V, VDDL 1.25 V: the paper's own supplies), 250 MHz

| | bs_dfrtp_1 | bs_lcff_phl_1 | bs_lcff_cpn_1 | bs_lcff_cpn_2 | bs_lcff_slls_1 | paper PHL | paper CPN-LCFF |
|---|---|---|---|---|---|---|---|
| transistors (extracted) | 30 | 28 | 28 | 30 | 19 | 23 | 23 |
| clocked transistors | 12 | 15 | 12 | 12 | 7 | 14 | 10 |
| min D-to-Q, rise D (ps) | 839 | 901 | 885 | 744 | 1327 |  |  |
|   at data-to-clock (ps) | 101 | -435 | -424 | -615 | 495 |  |  |
| min D-to-Q, fall D (ps) | 803 | 713 | 766 | 699 | 1584 |  |  |
|   at data-to-clock (ps) | 168 | -152 | -354 | -354 | 472 |  |  |
| D-to-Q, mean of rise/fall (ps) | 821 | 807 | 825 | 722 | 1455 | 643 | 541 |
| power, cell (uW) | 21.40 | 38.20 | 15.66 | 16.00 | 8.99 |  |  |
| power, drivers (uW) | 3.78 | 3.49 | 6.25 | 6.25 | 4.13 |  |  |
| power, total (uW) | 25.17 | 41.69 | 21.92 | 22.26 | 13.11 | 8.29 | 7.61 |
| PDP (fJ) | 20.67 | 33.64 | 18.09 | 16.06 | 19.09 | 5.33 | 4.17 |
| Q follows the Verilog model | yes | yes | yes | yes | yes |  |  |
| sweep edges not captured | 36 | 28 | 14 | 5 | 41 |  |  |

bs_lcff_cpn_1 against bs_lcff_phl_1: power 47.4 % lower (paper: 8.2 % lower), delay 2.3 % higher (paper: 15.6 % lower), pdp 46.2 % lower (paper: 22.7 % lower)

![core-boundary](dq_core-boundary_tt.png)

## io-boundary (VDDH 3.3 V, VDDL 1.8 V), 50 MHz

| | bs_dfrtp_1 | bs_lcff_phl_1 | bs_lcff_cpn_1 | bs_lcff_cpn_2 | bs_lcff_slls_1 | paper PHL | paper CPN-LCFF |
|---|---|---|---|---|---|---|---|
| transistors (extracted) | 30 | 33 | 36 | 38 | 28 | 23 | 23 |
| clocked transistors | 12 | 17 | 16 | 16 | 10 | 14 | 10 |
| min D-to-Q, rise D (ps) | 1673 | 2223 | 1840 | 1530 | 3067 |  |  |
|   at data-to-clock (ps) | 191 | -75 | -680 | -680 | 1390 |  |  |
| min D-to-Q, fall D (ps) | 1537 | 1585 | 2011 | 1868 | 2880 |  |  |
|   at data-to-clock (ps) | 202 | -55 | 54 | 103 | 1260 |  |  |
| D-to-Q, mean of rise/fall (ps) | 1605 | 1904 | 1925 | 1699 | 2973 | 643 | 541 |
| power, cell (uW) | 17.88 | 34.95 | 13.18 | 13.58 | 9.54 |  |  |
| power, drivers (uW) | 3.70 | 2.49 | 3.55 | 3.53 | 3.89 |  |  |
| power, total (uW) | 21.58 | 37.45 | 16.73 | 17.11 | 13.43 | 8.29 | 7.61 |
| PDP (fJ) | 34.64 | 71.30 | 32.21 | 29.07 | 39.94 | 5.33 | 4.17 |
| Q follows the Verilog model | yes | yes | yes | yes | yes |  |  |
| sweep edges not captured | 16 | 22 | 16 | 17 | 28 |  |  |

bs_lcff_cpn_1 against bs_lcff_phl_1: power 55.3 % lower (paper: 8.2 % lower), delay 1.1 % higher (paper: 15.6 % lower), pdp 54.8 % lower (paper: 22.7 % lower)

![io-boundary](dq_io-boundary_tt.png)

## The CPN-LCFF before and after the redesign (bs_lcff_cpn_1, tt)

| | core before | core after | io before | io after |
|---|---|---|---|---|
| D-to-Q rise / fall (ps) | 992 / 1605 | 885 / 766 | 1980 / 7903 | 1840 / 2011 |
| D-to-Q mean (ps) | 1298 | 825 | 4942 | 1925 |
| power total (uW) | 59.69 | 21.92 | 71.71 | 16.73 |
| PDP (fJ) | 77.50 | 18.09 | 354.34 | 32.21 |
| transistors / clocked (extracted) | 27 / 10 | 28 / 12 | 27 / 10 | 36 / 16 |
| cell width (um) | 25.44 | 25.44 | 35.52 | 43.20 |

Before: D and CLK were restored to VDDH by NMOS-input DCVSL pairs whose pass device (gate VDDL,
source on the CLK / D pin) sank the pair's PMOS current into the VDDL bs_inv_1 driving the pin: after
every falling CLK the pin stayed at ~0.19 V for ~1.5 ns while VPWR drew 25-60 uA, and a falling D
needed ~660 ps (core) / ~5.8 ns (io) of setup. After: the paper's own circuit, no restore at all:
I1 and the pulse chain CK1-CK3 are VDDL inverters (their PMOS in the cell's VDDH nwell, body VPWR),
and D, CLK, DB and CKBD (all VDDL swing) reach only the NMOS gates of the paper's stacks (N1, N3, N7
over N5 on X; N4, N6, N2 on QI). Sizes and why: `rules._LCFF_CORE` / `_LCFF_IO` and the CDL headers.
Of the 21.92 uW (core), the drivers take 6.25 uW: CLK drives N3, N4a/b and CK1 directly, and CK1_MN
is long (L 1.5) so that the pulse stays open at slow clock edges (before that change: 19.95 uW total,
4.69 uW drivers, 823 ps).

## Reading the numbers

- **CPN against PHL:** power 47 % lower at core (55 % at io), delay 2.3 % higher at core (1.1 % at
  io), PDP 46 % lower (55 % at io). The paper has CPN 8.2 % lower power, 15.6 % lower delay, 22.7 %
  lower PDP. (From the paper's own Table I, 1 - 541/643 = 15.9 % and 1 - 4.17/5.33 = 21.8 %; the
  text's 15.6 % and 22.7 % do not follow from the table.) So the paper's power and PDP advantage is
  reproduced and larger; its delay advantage is not: our CPN is on par with PHL, not faster. Both our
  cells buffer Q with the same output inverter I5 (0.65/1.0 at core) into FO14, which the paper's
  CPN does not (its Q node is QI itself; driving the FO14 load from the keeper node did not capture
  in the schematic bench) - two gate delays that the paper's three-gate critical path does not have.
- bs_lcff_cpn_2 (2-finger I5) is the fastest level-converting cell: 722 ps core, 1699 ps io.
- **Hold / pulse width.** The min D-to-Q of the pulsed cells sits at negative data-to-clock offsets,
  i.e. D arriving after the clock edge is still captured: CPN rising D up to 424 ps (core) / 680 ps
  (io) after the edge, PHL 435 ps (core). The io pulse chain was shortened for busx's hold at ss
  (Liberty hold, D rising, fastest slews: 2.39 -> 0.96 ns at ss). This is a hold requirement for the placer / Liberty, not a sign-off failure:
  the clocked-sequence sign-off now also checks that Q never moves before its own clock edge
  (`seqsim.check_before_edge`, every flop, tt and ss) and all five pass.
- **Area:** the redesign kept the core cell at 25.44 um (PHL 26.88 um); the io cell grew from 35.52
  to 43.20 um (PHL 37.92 um) for the fingers of the X stack (2), the QI stack (3) and I1_MP (2),
  which its 1.8 V gates against 3.3 V loads need. The paper too reports CPN larger than PHL.
- Transistor and clocked-transistor counts are counted on the extracted netlist
  (`seqsim.mos_devices`, `seqsim.clocked_devices`), every finger a transistor. Rule: a device is
  clocked if its gate is CLK or a clock-derived net, or it is a pass device (gate on a rail) with a
  channel terminal on one; a net is clock-derived when every transistor with a channel terminal on it
  is gated by the clock or a clock-derived net (or is such a pass device) and has its other terminal
  on a rail or a clock-derived net (greatest fixed point from CLK: inverter/DCVSL chains and the pulse
  generator are in, stack nodes and data latches drop out). Paper: 23 / 10 (CPN-LCFF), 23 / 14 (PHL).
  Our CPN has exactly the paper's 23 devices plus the output inverter I5 (2) and the extra fingers of
  its stacks (core: N2, N4, N6 in two; io also N1, N3, N5, N7 in two, N2, N4, N6 in three, I1_MP in two);
  its clocked devices are the paper's 10 (N3, N4, N6, N7, three pulse inverters) plus fingers.
