# bs_lcff_cpn_2 (core-boundary)

Clocked-pseudo-NMOS level-converting flip-flop (Zhao et al., TVLSI 2009), 2-finger output driver.

![bs_lcff_cpn_2 layout](bs_lcff_cpn_2.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 26.40 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V, VDDL 1.25 V |
| size | 26.40 x 4.07 um = 107.4480 um^2 |
| width | 55 sites of 0.48 um |
| LEF class | CORE |
| transistors | 28 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| CLK | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| D | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| Q | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VPWR | supply | POWER | met1 | supply VDDH, 1.8 V |
| VDDL | supply | POWER | met2 | supply VDDL, 1.25 V |

## Function

| CLK | Q next |
|---|---|
| no edge | Q |
| rising edge | D |
| falling edge | Q |

Q is the stored state before the event and D the data input's level at the event (an output equal to Q, or to !Q for an inverted output, keeps its value). Found by running the Verilog model in Icarus over every case.

## Timing, energy and leakage (Liberty)

- tt: `lib/core-boundary/bs_core_boundary__tt_025C_1v80_lv1v25.lib`, library `bs_core_boundary__tt_025C_1v80_lv1v25`.
- ss: `lib/core-boundary/bs_core_boundary__ss_025C_1v80_lv1v25.lib`, library `bs_core_boundary__ss_025C_1v80_lv1v25`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.15, load 0.014. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.61938 | 0.76161 | 0.41017 | 0.50019 | 0.092452 | 0.10443 | 0.061584 | 0.070377 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| CLK (input) | VPWR | 2.9471e-05 | -0.00025752 | 0.00036728 | 6.421e-05 |
| CLK (input) | VDDL | 0.006366 | 0.0062221 | 0.019002 | 0.018882 |
| D (input) (worst of 4 states) | VPWR | 0.0024546 | 0.002566 | 0.00069366 | 0.00062659 |
| D (input) (worst of 4 states) | VDDL | -0.00080932 | -0.00076268 | 0.011882 | 0.011741 |
| CLK -> Q | VDDL | -0.0012253 | -0.0016524 | 0.00082845 | -0.00012593 |
| CLK -> Q | VPWR | 0.10975 | 0.11212 | 0.063361 | 0.06348 |

### Timing checks

| check | pin | related | tt rise_constraint | ss rise_constraint | tt fall_constraint | ss fall_constraint |
|---|---|---|---|---|---|---|
| setup_rising | D | CLK | -0.070384 | -0.088626 | 0.21354 | 0.27584 |
| hold_rising | D | CLK | 0.64367 | 0.76123 | 0.48767 | 0.60083 |

### Minimum pulse width

| pin | level | tt | ss |
|---|---|---|---|
| CLK | high | 0.43072 | 0.53179 |
| CLK | low | 0.43774 | 0.62022 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| CLK | 0.013308 | 0.013144 |
| D | 0.0057546 | 0.0057179 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 1.1435 | 0.12917 |
| VDDL, min over 8 states | 0.00059619 | -0.0014241 |
| VDDL, max over 8 states | 0.0060148 | 0.0013423 |
| VPWR, min over 8 states | 0.64174 | 0.080769 |
| VPWR, max over 8 states | 1.637 | 0.17644 |

## Level conversion (proofs)

Not covered by the level-shifting proof benches, which prove combinational cells: a sequential cell; its function with VDDL-swing inputs and a VDDH output is checked by the clocked sequence sign-off on the extracted cell (signoff/seqsim.py). No minimum VDDL has been measured.
