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

Regenerate (2 cores, about 20-25 s per cell at core-boundary, 35-50 s at io-boundary):

    border-shift dq bs_dfrtp_1 bs_lcff_phl_1 bs_lcff_cpn_1 bs_lcff_cpn_2 bs_lcff_slls_1 --config core-boundary
    border-shift dq bs_dfrtp_1 bs_lcff_phl_1 bs_lcff_cpn_1 bs_lcff_cpn_2 bs_lcff_slls_1 --config io-boundary

**Provenance:** bs_lcff_phl_1 and bs_lcff_slls_1 are not on this branch: the tables were measured on
this branch merged with the `flops` branch at 104cda0 (their first DRC/LVS-clean commit). Their numbers
change with that branch; rerun the commands above after both are merged.

**io-boundary runs at 50 MHz, not 250 MHz** (`dq.PERIOD_PS`): at 250 MHz the io bs_dfrtp_1 reached only
2.42 of 3.3 V by the end of the capturing cycle (clock-to-Q about 1.5 ns into 14 io inverters) and the io
CPN-LCFF needs about 5.8 ns of setup for a falling D, so a 4 ns cycle measured nothing.

## core-boundary (VDDH 1.8 V, VDDL 1.25 V: the paper's own supplies)

| | bs_dfrtp_1 | bs_lcff_phl_1 | bs_lcff_cpn_1 | bs_lcff_cpn_2 | bs_lcff_slls_1 | paper PHL | paper CPN-LCFF |
|---|---|---|---|---|---|---|---|
| transistors (extracted) | 30 | 21 | 27 | 29 | 21 | 23 | 23 |
| clocked transistors | 12 | 12 | 10 | 10 | 7 | 14 | 10 |
| min D-to-Q, rise D (ps) | 839 | 634 | 992 | 863 | 1267 |  |  |
|   at data-to-clock (ps) | 101 | -696 | -160 | -171 | 395 |  |  |
| min D-to-Q, fall D (ps) | 803 | 1073 | 1605 | 1557 | 2336 |  |  |
|   at data-to-clock (ps) | 168 | -79 | 662 | 662 | 975 |  |  |
| D-to-Q, mean of rise/fall (ps) | 821 | 853 | 1298 | 1210 | 1801 | 643 | 541 |
| power, cell (uW) | 21.40 | 34.98 | 53.04 | 53.44 | 9.59 |  |  |
| power, drivers (uW) | 3.78 | 3.43 | 6.64 | 6.64 | 4.86 |  |  |
| power, total (uW) | 25.17 | 38.41 | 59.69 | 60.08 | 14.45 | 8.29 | 7.61 |
| PDP (fJ) | 20.67 | 32.78 | 77.50 | 72.70 | 26.03 | 5.33 | 4.17 |
| Q follows the Verilog model | yes | yes | yes | yes | yes |  |  |
| sweep edges not captured | 36 | 31 | 35 | 35 | 44 |  |  |

bs_lcff_cpn_1 against bs_lcff_phl_1: power 55.4 % higher (paper: 8.2 % lower), delay 52.1 % higher (paper: 15.6 % lower), pdp 136.4 % higher (paper: 22.7 % lower)

![core-boundary](dq_core-boundary_tt.png)

## io-boundary (VDDH 3.3 V, VDDL 1.8 V)

| | bs_dfrtp_1 | bs_lcff_phl_1 | bs_lcff_cpn_1 | bs_lcff_cpn_2 | bs_lcff_slls_1 | paper PHL | paper CPN-LCFF |
|---|---|---|---|---|---|---|---|
| transistors (extracted) | 30 | 24 | 27 | 29 | 24 | 23 | 23 |
| clocked transistors | 12 | 13 | 10 | 10 | 8 | 14 | 10 |
| min D-to-Q, rise D (ps) | 1673 | 1699 | 1980 | 1710 | 3150 |  |  |
|   at data-to-clock (ps) | 191 | -490 | -500 | -550 | 1370 |  |  |
| min D-to-Q, fall D (ps) | 1537 | 2125 | 7903 | 7768 | 4735 |  |  |
|   at data-to-clock (ps) | 202 | -159 | 5827 | 5877 | 2506 |  |  |
| D-to-Q, mean of rise/fall (ps) | 1605 | 1912 | 4942 | 4739 | 3942 | 643 | 541 |
| power, cell (uW) | 17.88 | 39.55 | 68.31 | 68.69 | 8.86 |  |  |
| power, drivers (uW) | 3.70 | 2.06 | 3.40 | 3.40 | 2.72 |  |  |
| power, total (uW) | 21.58 | 41.61 | 71.71 | 72.09 | 11.58 | 8.29 | 7.61 |
| PDP (fJ) | 34.64 | 79.56 | 354.34 | 341.63 | 45.67 | 5.33 | 4.17 |
| Q follows the Verilog model | yes | yes | yes | yes | yes |  |  |
| sweep edges not captured | 16 | 3 | 40 | 41 | 25 |  |  |

bs_lcff_cpn_1 against bs_lcff_phl_1: power 72.3 % higher (paper: 8.2 % lower), delay 158.4 % higher (paper: 15.6 % lower), pdp 345.4 % higher (paper: 22.7 % lower)

![io-boundary](dq_io-boundary_tt.png)

## Reading the numbers

- **The paper's result is not reproduced.** Our bs_lcff_cpn_1 loses to our bs_lcff_phl_1 in power,
  delay and PDP at both configurations (lines under the tables); the paper has CPN 8.2 % lower power,
  15.6 % lower delay, 22.7 % lower PDP. (From the paper's own Table I, 1 - 541/643 = 15.9 % and
  1 - 4.17/5.33 = 21.8 %; the text's 15.6 % and 22.7 % do not follow from the table.)
- **Where the CPN-LCFF's power goes (core, measured on the extracted bs_lcff_cpn_1):** after every
  falling CLK the pin stays at about 0.19 V for ~1.5 ns while VPWR draws 25-60 uA: CK1, the DCVSL pair
  that restores CLK to VDDH, pulls CKH low through CK1_MNB and the VDDL driver's NMOS against CK1_MPB.
  In a cycle where D does not change, VPWR delivers 94 fC: 73 fC in the CLK-low half (that fight,
  about 33 uW at 250 MHz) and 21 fC in the CLK-high half; the cell's 53 uW is mostly this. The same structure on D (I1) is why a falling D
  needs ~660 ps of setup (1.6 ns D-to-Q) at core and ~5.8 ns at io. The schematic alone at DC draws
  nothing (operating point with CLK = D = 0: 0.7 nA), so this is a transient fight that the VDDL
  bs_inv_1 driver barely wins; for the `flops` owner, not a bench artefact.
- PHL's pulse is wide: a rising D is still captured ~700 ps after the clock edge (core), which is what
  gives it the lowest rising D-to-Q (634 ps) and a long hold requirement.
- Transistor and clocked-transistor counts are counted on the extracted netlist
  (`seqsim.mos_devices`, `seqsim.clocked_devices`). Rule: a device is clocked if its gate is CLK or a
  clock-derived net, or it is a pass device (gate on a rail) with a channel terminal on one; a net is
  clock-derived when every transistor with a channel terminal on it is gated by the clock or a
  clock-derived net (or is such a pass device) and has its other terminal on a rail or a clock-derived
  net (greatest fixed point from CLK: inverter/DCVSL chains and the pulse generator are in, stack nodes
  and data latches drop out). Paper: 23 / 10 (CPN-LCFF), 23 / 14 (PHL); ours differ because of the
  VDDL-safe changes each CDL states (DCVSL clock/data restorers, output inverters).
