# bs_dcvsl_mux2_1 (core-boundary)

DCVSL MUX2, X = S ? A1 : A0, X_N = !X.

![bs_dcvsl_mux2_1 layout](bs_dcvsl_mux2_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 8.16 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V, VDDL 1.25 V |
| size | 8.16 x 4.07 um = 33.2112 um^2 |
| width | 17 sites of 0.48 um |
| LEF class | CORE |
| transistors | 12 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A0 | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| A0_N | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| A1 | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| A1_N | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| S | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| S_N | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| X | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| X_N | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VPWR | supply | POWER | met1 | supply VDDH, 1.8 V |

## Function

| A0 | A1 | S | X | X_N |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 | 1 |
| 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 1 | 0 |

Differential inputs: A0_N = !A0, A1_N = !A1, S_N = !S; a pair with equal levels is not a valid input (the model gives x).

## Timing, energy and leakage (Liberty)

- tt: `lib/core-boundary/bs_core_boundary__tt_025C_1v80_lv1v25.lib`, library `bs_core_boundary__tt_025C_1v80_lv1v25`.
- ss: `lib/core-boundary/bs_core_boundary__ss_025C_1v80_lv1v25.lib`, library `bs_core_boundary__ss_025C_1v80_lv1v25`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.15, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A0 -> X (worst of 2 states) | combinational | 0.32475 | 0.40064 | 0.86237 | 1.0329 | 0.12704 | 0.15071 | 0.1038 | 0.11854 |
| A0_N -> X (worst of 2 states) | combinational | 0.32475 | 0.40064 | 0.86237 | 1.0329 | 0.12704 | 0.15071 | 0.1038 | 0.11854 |
| A1 -> X (worst of 2 states) | combinational | 0.32535 | 0.40201 | 0.85292 | 1.0219 | 0.12729 | 0.15113 | 0.10388 | 0.11857 |
| A1_N -> X (worst of 2 states) | combinational | 0.32535 | 0.40201 | 0.85292 | 1.0219 | 0.12729 | 0.15113 | 0.10388 | 0.11857 |
| S -> X | combinational | 0.34185 | 0.42079 | 0.87722 | 1.0522 | 0.11532 | 0.13665 | 0.10379 | 0.11858 |
| S_N -> X | combinational | 0.34185 | 0.42079 | 0.87722 | 1.0522 | 0.11532 | 0.13665 | 0.10379 | 0.11858 |
| A0 -> X_N (worst of 2 states) | combinational | 0.32452 | 0.40123 | 0.86458 | 1.0357 | 0.12529 | 0.14912 | 0.10402 | 0.11874 |
| A0_N -> X_N (worst of 2 states) | combinational | 0.32452 | 0.40123 | 0.86458 | 1.0357 | 0.12529 | 0.14912 | 0.10402 | 0.11874 |
| A1 -> X_N (worst of 2 states) | combinational | 0.31648 | 0.39066 | 0.87007 | 1.0415 | 0.12255 | 0.14583 | 0.10422 | 0.11891 |
| A1_N -> X_N (worst of 2 states) | combinational | 0.31648 | 0.39066 | 0.87007 | 1.0415 | 0.12255 | 0.14583 | 0.10422 | 0.11891 |
| S -> X_N | combinational | 0.33731 | 0.41536 | 0.88934 | 1.0655 | 0.11512 | 0.13654 | 0.10416 | 0.11894 |
| S_N -> X_N | combinational | 0.33731 | 0.41536 | 0.88934 | 1.0655 | 0.11512 | 0.13654 | 0.10416 | 0.11894 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A0 (input) (worst of 2 states) | VPWR | 0.0011962 | 0.001205 | 0.0011829 | 0.0011989 |
| A0_N (input) (worst of 2 states) | VPWR | 0.0011829 | 0.0011989 | 0.0011962 | 0.001205 |
| A1 (input) (worst of 2 states) | VPWR | 0.0014368 | 0.0014482 | 0.00076137 | 0.0007668 |
| A1_N (input) (worst of 2 states) | VPWR | 0.00076137 | 0.0007668 | 0.0014368 | 0.0014482 |
| S (input) (worst of 2 states) | VPWR | 5.4364e-05 | 5.4735e-05 | -5.4249e-05 | -5.3098e-05 |
| S_N (input) (worst of 2 states) | VPWR | -5.4249e-05 | -5.3098e-05 | 5.4364e-05 | 5.4735e-05 |
| A0 -> X (worst of 2 states) | VPWR | 0.025424 | 0.025645 | 0.025416 | 0.025648 |
| A1 -> X (worst of 2 states) | VPWR | 0.025889 | 0.026118 | 0.024953 | 0.025205 |
| S -> X (worst of 2 states) | VPWR | 0.02533 | 0.025557 | 0.025071 | 0.02533 |
| A0 -> X_N (worst of 2 states) | VPWR | 0.025416 | 0.025648 | 0.025424 | 0.025645 |
| A1 -> X_N (worst of 2 states) | VPWR | 0.024953 | 0.025205 | 0.025889 | 0.026118 |
| S -> X_N (worst of 2 states) | VPWR | 0.025071 | 0.02533 | 0.02533 | 0.025557 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A0 | 0.0024192 | 0.0023841 |
| A0_N | 0.0024084 | 0.0023781 |
| A1 | 0.0023174 | 0.0022846 |
| A1_N | 0.0034456 | 0.0034136 |
| S | 0.002218 | 0.0021806 |
| S_N | 0.0020256 | 0.0019881 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.52402 | 0.076735 |
| VPWR, min over 8 states | 0.50641 | 0.031537 |
| VPWR, max over 8 states | 0.53543 | 0.18885 |

## Level conversion (proofs)

From the level-shifting proofs on the extracted (R+C) cell (`tests/test_level_shifting.py`, docs/level-shifting.md): full swing means every high output reaches 0.95 VDDH and every low output stays at or below 0.05 VDDH with 21 fF and with 14 x bs_inv_1 on each output, in every input state; the minimum VDDL is the lowest VDDL (0.05 V steps) at which every edge stays within 2x its delay at nominal VDDL and swings fully.

| corner | full swing | lowest high output | highest low output | minimum VDDL |
|---|---|---|---|---|
| tt | pass | 1.800 V | 0.05 mV | 1.10 V |
| ss | pass | 1.800 V | 0.14 mV | 1.15 V |

Nominal VDDL 1.25 V, VDDH 1.8 V.
