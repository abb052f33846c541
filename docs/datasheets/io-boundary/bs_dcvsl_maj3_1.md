# bs_dcvsl_maj3_1 (io-boundary)

DCVSL majority, X = A&B | A&C | B&C, X_N = !X.

![bs_dcvsl_maj3_1 layout](bs_dcvsl_maj3_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 29.28 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V, VDDL 1.8 V |
| size | 29.28 x 4.07 um = 119.1696 um^2 |
| width | 61 sites of 0.48 um |
| LEF class | CORE |
| transistors | 28 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| A_N | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| B | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| B_N | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| C | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| C_N | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| X | output | SIGNAL | li1 | VDDH swing (3.3 V) |
| X_N | output | SIGNAL | li1 | VDDH swing (3.3 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VPWR | supply | POWER | met1 | supply VDDH, 3.3 V |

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

- tt: `lib/io-boundary/bs_io_boundary__tt_025C_3v30_lv1v80.lib`, library `bs_io_boundary__tt_025C_3v30_lv1v80`.
- ss: `lib/io-boundary/bs_io_boundary__ss_025C_3v30_lv1v80.lib`, library `bs_io_boundary__ss_025C_3v30_lv1v80`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.5, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A -> X (worst of 2 states) | combinational | 1.1345 | 1.4496 | 1.6544 | 2.0725 | 0.27878 | 0.33857 | 0.18753 | 0.20893 |
| A_N -> X (worst of 2 states) | combinational | 1.1345 | 1.4496 | 1.6544 | 2.0725 | 0.27878 | 0.33857 | 0.18753 | 0.20893 |
| B -> X (worst of 2 states) | combinational | 1.1036 | 1.3913 | 1.596 | 1.9833 | 0.26517 | 0.32011 | 0.18799 | 0.20951 |
| B_N -> X (worst of 2 states) | combinational | 1.1036 | 1.3913 | 1.596 | 1.9833 | 0.26517 | 0.32011 | 0.18799 | 0.20951 |
| C -> X (worst of 2 states) | combinational | 0.86005 | 1.0466 | 1.5193 | 1.8328 | 0.22795 | 0.27517 | 0.17826 | 0.1985 |
| C_N -> X (worst of 2 states) | combinational | 0.86005 | 1.0466 | 1.5193 | 1.8328 | 0.22795 | 0.27517 | 0.17826 | 0.1985 |
| A -> X_N (worst of 2 states) | combinational | 1.1165 | 1.4243 | 1.6644 | 2.0882 | 0.27882 | 0.33876 | 0.18883 | 0.21071 |
| A_N -> X_N (worst of 2 states) | combinational | 1.1165 | 1.4243 | 1.6644 | 2.0882 | 0.27882 | 0.33876 | 0.18883 | 0.21071 |
| B -> X_N (worst of 2 states) | combinational | 1.0823 | 1.3618 | 1.6101 | 2.0034 | 0.26556 | 0.32039 | 0.18917 | 0.21101 |
| B_N -> X_N (worst of 2 states) | combinational | 1.0823 | 1.3618 | 1.6101 | 2.0034 | 0.26556 | 0.32039 | 0.18917 | 0.21101 |
| C -> X_N (worst of 2 states) | combinational | 0.84231 | 1.0224 | 1.5326 | 1.8516 | 0.22687 | 0.27402 | 0.17841 | 0.19837 |
| C_N -> X_N (worst of 2 states) | combinational | 0.84231 | 1.0224 | 1.5326 | 1.8516 | 0.22687 | 0.27402 | 0.17841 | 0.19837 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A (input) (worst of 2 states) | VPWR | -7.5128e-05 | -7.8983e-05 | 0.0053205 | 0.0051347 |
| A_N (input) (worst of 2 states) | VPWR | 0.0053205 | 0.0051347 | -7.5128e-05 | -7.8983e-05 |
| B (input) (worst of 2 states) | VPWR | 0.00018796 | 0.00022909 | 0.002374 | 0.0023465 |
| B_N (input) (worst of 2 states) | VPWR | 0.002374 | 0.0023465 | 0.00018796 | 0.00022909 |
| C (input) (worst of 2 states) | VPWR | 9.1837e-05 | 8.1341e-05 | 4.6371e-06 | 1.1114e-06 |
| C_N (input) (worst of 2 states) | VPWR | 4.6371e-06 | 1.1114e-06 | 9.1837e-05 | 8.1341e-05 |
| A -> X (worst of 2 states) | VPWR | 0.20741 | 0.22096 | 0.21395 | 0.22643 |
| B -> X (worst of 2 states) | VPWR | 0.21951 | 0.22534 | 0.22307 | 0.2283 |
| C -> X (worst of 2 states) | VPWR | 0.20509 | 0.21005 | 0.20718 | 0.21184 |
| A -> X_N (worst of 2 states) | VPWR | 0.21395 | 0.22643 | 0.20741 | 0.22096 |
| B -> X_N (worst of 2 states) | VPWR | 0.22307 | 0.2283 | 0.21951 | 0.22534 |
| C -> X_N (worst of 2 states) | VPWR | 0.20718 | 0.21184 | 0.20509 | 0.21005 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A | 0.015678 | 0.015486 |
| A_N | 0.011653 | 0.011425 |
| B | 0.013072 | 0.012905 |
| B_N | 0.0087283 | 0.0084606 |
| C | 0.0060724 | 0.0058582 |
| C_N | 0.0061061 | 0.0058906 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.16257 | 0.13181 |
| VPWR, min over 8 states | 0.1207 | 0.10664 |
| VPWR, max over 8 states | 0.18682 | 0.15791 |

## Level conversion (proofs)

From the level-shifting proofs on the extracted (R+C) cell (`tests/test_level_shifting.py`, docs/level-shifting.md): full swing means every high output reaches 0.95 VDDH and every low output stays at or below 0.05 VDDH with 21 fF and with 14 x bs_inv_1 on each output, in every input state; the minimum VDDL is the lowest VDDL (0.05 V steps) at which every edge stays within 2x its delay at nominal VDDL and swings fully.

| corner | full swing | lowest high output | highest low output | minimum VDDL |
|---|---|---|---|---|
| tt | pass | 3.300 V | 0.00 mV | 1.60 V |
| ss | pass | 3.300 V | 0.00 mV | 1.65 V |

Nominal VDDL 1.8 V, VDDH 3.3 V.
