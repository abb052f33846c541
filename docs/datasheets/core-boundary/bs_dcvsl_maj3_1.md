# bs_dcvsl_maj3_1 (core-boundary)

DCVSL majority, X = A&B | A&C | B&C, X_N = !X.

![bs_dcvsl_maj3_1 layout](bs_dcvsl_maj3_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 11.04 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V, VDDL 1.25 V |
| size | 11.04 x 4.07 um = 44.9328 um^2 |
| width | 23 sites of 0.48 um |
| LEF class | CORE |
| transistors | 16 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| A_N | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| B | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| B_N | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| C | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| C_N | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| X | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| X_N | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VPWR | supply | POWER | met1 | supply VDDH, 1.8 V |

## Function

| A | B | C | X | X_N |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 | 1 |
| 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 1 | 0 |

Differential inputs: A_N = !A, B_N = !B, C_N = !C; a pair with equal levels is not a valid input (the model gives x).

## Timing, energy and leakage (Liberty)

- tt: `lib/core-boundary/bs_core_boundary__tt_025C_1v80_lv1v25.lib`, library `bs_core_boundary__tt_025C_1v80_lv1v25`.
- ss: `lib/core-boundary/bs_core_boundary__ss_025C_1v80_lv1v25.lib`, library `bs_core_boundary__ss_025C_1v80_lv1v25`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.15, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A -> X (worst of 2 states) | combinational | 0.36474 | 0.45557 | 1.0496 | 1.2666 | 0.13395 | 0.15997 | 0.11491 | 0.13173 |
| A_N -> X (worst of 2 states) | combinational | 0.36474 | 0.45557 | 1.0496 | 1.2666 | 0.13395 | 0.15997 | 0.11491 | 0.13173 |
| B -> X (worst of 2 states) | combinational | 0.35724 | 0.44827 | 1.0297 | 1.248 | 0.1376 | 0.16506 | 0.11385 | 0.13062 |
| B_N -> X (worst of 2 states) | combinational | 0.35724 | 0.44827 | 1.0297 | 1.248 | 0.1376 | 0.16506 | 0.11385 | 0.13062 |
| C -> X (worst of 2 states) | combinational | 0.36925 | 0.45912 | 1.0135 | 1.2231 | 0.12574 | 0.14994 | 0.11492 | 0.13176 |
| C_N -> X (worst of 2 states) | combinational | 0.36925 | 0.45912 | 1.0135 | 1.2231 | 0.12574 | 0.14994 | 0.11492 | 0.13176 |
| A -> X_N (worst of 2 states) | combinational | 0.35907 | 0.44817 | 1.0632 | 1.283 | 0.13096 | 0.15671 | 0.11422 | 0.13117 |
| A_N -> X_N (worst of 2 states) | combinational | 0.35907 | 0.44817 | 1.0632 | 1.283 | 0.13096 | 0.15671 | 0.11422 | 0.13117 |
| B -> X_N (worst of 2 states) | combinational | 0.35266 | 0.44258 | 1.0092 | 1.2223 | 0.13445 | 0.16167 | 0.11304 | 0.12976 |
| B_N -> X_N (worst of 2 states) | combinational | 0.35266 | 0.44258 | 1.0092 | 1.2223 | 0.13445 | 0.16167 | 0.11304 | 0.12976 |
| C -> X_N (worst of 2 states) | combinational | 0.36627 | 0.45522 | 1.0295 | 1.2413 | 0.12783 | 0.15254 | 0.1144 | 0.13112 |
| C_N -> X_N (worst of 2 states) | combinational | 0.36627 | 0.45522 | 1.0295 | 1.2413 | 0.12783 | 0.15254 | 0.1144 | 0.13112 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A (input) (worst of 2 states) | VPWR | 0.00024492 | 0.00024444 | 0.00021365 | 0.00020772 |
| A_N (input) (worst of 2 states) | VPWR | 0.00021365 | 0.00020772 | 0.00024492 | 0.00024444 |
| B (input) (worst of 2 states) | VPWR | -6.1381e-05 | -8.6639e-05 | 0.00095802 | 0.00093065 |
| B_N (input) (worst of 2 states) | VPWR | 0.00095802 | 0.00093065 | -6.1381e-05 | -8.6639e-05 |
| C (input) (worst of 2 states) | VPWR | 2.0329e-06 | 5.6753e-06 | -1.7259e-06 | -2.3565e-06 |
| C_N (input) (worst of 2 states) | VPWR | -1.7259e-06 | -2.3565e-06 | 2.0329e-06 | 5.6753e-06 |
| A -> X (worst of 2 states) | VPWR | 0.032002 | 0.032444 | 0.031855 | 0.032328 |
| B -> X (worst of 2 states) | VPWR | 0.029963 | 0.030555 | 0.031683 | 0.03233 |
| C -> X (worst of 2 states) | VPWR | 0.029414 | 0.029789 | 0.029483 | 0.029852 |
| A -> X_N (worst of 2 states) | VPWR | 0.031855 | 0.032328 | 0.032002 | 0.032444 |
| B -> X_N (worst of 2 states) | VPWR | 0.031683 | 0.03233 | 0.029963 | 0.030555 |
| C -> X_N (worst of 2 states) | VPWR | 0.029483 | 0.029852 | 0.029414 | 0.029789 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A | 0.0048756 | 0.0048191 |
| A_N | 0.0064493 | 0.006367 |
| B | 0.0073386 | 0.0072595 |
| B_N | 0.0072227 | 0.0071388 |
| C | 0.0022813 | 0.0022488 |
| C_N | 0.002234 | 0.0022042 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.52866 | 0.06964 |
| VPWR, min over 8 states | 0.52513 | 0.06641 |
| VPWR, max over 8 states | 0.53363 | 0.074474 |

## Level conversion (proofs)

From the level-shifting proofs on the extracted (R+C) cell (`tests/test_level_shifting.py`, docs/level-shifting.md): full swing means every high output reaches 0.95 VDDH and every low output stays at or below 0.05 VDDH with 21 fF and with 14 x bs_inv_1 on each output, in every input state; the minimum VDDL is the lowest VDDL (0.05 V steps) at which every edge stays within 2x its delay at nominal VDDL and swings fully.

| corner | full swing | lowest high output | highest low output | minimum VDDL |
|---|---|---|---|---|
| tt | pass | 1.800 V | 0.10 mV | 1.10 V |
| ss | pass | 1.800 V | 0.25 mV | 1.15 V |

Nominal VDDL 1.25 V, VDDH 1.8 V.
