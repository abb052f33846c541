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
| transistors | 27 (hand-written CDL) |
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
| CLK -> Q | rising_edge | 0.68535 | 0.87652 | 0.61549 | 0.75998 | 0.10799 | 0.1236 | 0.10784 | 0.12633 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| CLK (input) | VDDL | -0.0015281 | -0.0015716 | 0.0014821 | 0.0015898 |
| CLK (input) | VPWR | 0.03707 | 0.03655 | 0.056533 | 0.059153 |
| CLK -> Q | VDDL | -5.9261e-05 | 0.00012271 | -0.00010695 | 8.2058e-05 |
| CLK -> Q | VPWR | 0.10278 | 0.10542 | 0.061708 | 0.061049 |

### Timing checks

| check | pin | related | tt rise_constraint | ss rise_constraint | tt fall_constraint | ss fall_constraint |
|---|---|---|---|---|---|---|
| setup_rising | D | CLK | -0.088579 | -0.11429 | 0.18475 | 0.22748 |
| hold_rising | D | CLK | 0.16823 | 0.21992 | 0.51562 | 0.65625 |

### Minimum pulse width

| pin | level | tt | ss |
|---|---|---|---|
| CLK | high | 0.33133 | 0.45661 |
| CLK | low | 0.33861 | 0.45661 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| CLK | 0.026236 | 0.026563 |
| D | 0.012908 | 0.01297 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.91925 | 0.12778 |
| VDDL, min over 8 states | -4.1134e-15 | -2.1684e-09 |
| VDDL, max over 8 states | 2.1684e-09 | 2.1684e-09 |
| VPWR, min over 8 states | 0.1329 | 0.06233 |
| VPWR, max over 8 states | 1.7058 | 0.19344 |

## Level conversion (proofs)

Not covered by the level-shifting proof benches, which prove combinational cells: a sequential cell; its function with VDDL-swing inputs and a VDDH output is checked by the clocked sequence sign-off on the extracted cell (signoff/seqsim.py). No minimum VDDL has been measured.
