# bs_lsbufiso_1 (core-boundary)

Level-shifting buffer with isolation, X = A & !SLEEP.

![bs_lsbufiso_1 layout](bs_lsbufiso_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 3.84 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V, VDDL 1.25 V |
| size | 3.84 x 4.07 um = 15.6288 um^2 |
| width | 8 sites of 0.48 um |
| LEF class | CORE |
| transistors | 8 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| SLEEP | input | SIGNAL | li1 | VDDH swing (1.8 V) |
| X | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VNB | supply | GROUND | pwell | p-well bias, tied to VGND |
| VPB | supply | POWER | nwell | n-well bias, tied to VPWR |
| VPWR | supply | POWER | met1 | supply VDDH, 1.8 V |
| VDDL | supply | POWER | met2 | supply VDDL, 1.25 V |

## Function

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

## Timing, energy and leakage (Liberty)

- tt: `lib/core-boundary/bs_core_boundary__tt_025C_1v80_lv1v25.lib`, library `bs_core_boundary__tt_025C_1v80_lv1v25`.
- ss: `lib/core-boundary/bs_core_boundary__ss_025C_1v80_lv1v25.lib`, library `bs_core_boundary__ss_025C_1v80_lv1v25`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.15, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.2252 | 0.25906 | 0.50395 | 0.58005 | 0.11889 | 0.13615 | 0.089797 | 0.10194 |
| SLEEP -> X | combinational | 0.14927 | 0.17056 | 0.10237 | 0.11471 | 0.12248 | 0.13701 | 0.068068 | 0.071673 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A (input) | VPWR | 0.0099506 | 0.010063 | 0.023676 | 0.023521 |
| A (input) | VDDL | -0.001388 | -0.001322 | 0.0013693 | 0.0014673 |
| SLEEP (input) | VPWR | -0.0061198 | -0.0059575 | 0.006158 | 0.0059585 |
| SLEEP (input) | VDDL | -3.4223e-05 | -3.4437e-05 | 4.1636e-05 | 4.1316e-05 |
| A -> X | VDDL | -0.0016878 | -0.001233 | 0.0014989 | 0.0014823 |
| A -> X | VPWR | 0.018877 | 0.01808 | 0.028712 | 0.028283 |
| SLEEP -> X | VDDL | -8.942e-05 | -9.1584e-05 | 9.4089e-05 | 8.6898e-05 |
| SLEEP -> X | VPWR | 0.015483 | 0.01519 | 0.0003245 | 0.00027941 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A | 0.007785 | 0.007755 |
| SLEEP | 0.004012 | 0.0039334 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.22061 | 0.028752 |
| VDDL, min over 4 states | 0 | 0 |
| VDDL, max over 4 states | 0 | 0 |
| VPWR, min over 4 states | 0.015242 | 0.014716 |
| VPWR, max over 4 states | 0.59358 | 0.050874 |

## Level conversion (proofs)

From the level-shifting proofs on the extracted (R+C) cell (`tests/test_level_shifting.py`, docs/level-shifting.md): full swing means every high output reaches 0.95 VDDH and every low output stays at or below 0.05 VDDH with 21 fF and with 14 x bs_inv_1 on each output, in every input state; the minimum VDDL is the lowest VDDL (0.05 V steps) at which every edge stays within 2x its delay at nominal VDDL and swings fully.

| corner | full swing | lowest high output | highest low output | minimum VDDL |
|---|---|---|---|---|
| tt | pass | 1.800 V | 0.01 mV | 1.10 V |
| ss | pass | 1.800 V | 0.07 mV | 1.15 V |

Nominal VDDL 1.25 V, VDDH 1.8 V.
