# bs_dcvsl_xor2_1 (core-boundary)

DCVSL XOR2, X = A ^ B, X_N = !(A ^ B).

![bs_dcvsl_xor2_1 layout](bs_dcvsl_xor2_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 7.68 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V, VDDL 1.25 V |
| size | 7.68 x 4.07 um = 31.2576 um^2 |
| width | 16 sites of 0.48 um |
| LEF class | CORE |
| transistors | 12 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| A_N | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| B | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| B_N | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| X | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| X_N | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VPWR | supply | POWER | met1 | supply VDDH, 1.8 V |

## Function

| A | B | X | X_N |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |

Differential inputs: A_N = !A, B_N = !B; a pair with equal levels is not a valid input (the model gives x).

## Timing, energy and leakage (Liberty)

- tt: `lib/core-boundary/bs_core_boundary__tt_025C_1v80_lv1v25.lib`, library `bs_core_boundary__tt_025C_1v80_lv1v25`.
- ss: `lib/core-boundary/bs_core_boundary__ss_025C_1v80_lv1v25.lib`, library `bs_core_boundary__ss_025C_1v80_lv1v25`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.15, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.33906 | 0.41798 | 0.87103 | 1.0441 | 0.11472 | 0.13617 | 0.10312 | 0.1178 |
| A_N -> X | combinational | 0.33906 | 0.41798 | 0.87103 | 1.0441 | 0.11472 | 0.13617 | 0.10312 | 0.1178 |
| B -> X | combinational | 0.29338 | 0.3545 | 0.70732 | 0.84335 | 0.10475 | 0.12211 | 0.10328 | 0.11784 |
| B_N -> X | combinational | 0.29338 | 0.3545 | 0.70732 | 0.84335 | 0.10475 | 0.12211 | 0.10328 | 0.11784 |
| A -> X_N | combinational | 0.33606 | 0.41357 | 0.88208 | 1.0576 | 0.11483 | 0.13598 | 0.10358 | 0.11827 |
| A_N -> X_N | combinational | 0.33606 | 0.41357 | 0.88208 | 1.0576 | 0.11483 | 0.13598 | 0.10358 | 0.11827 |
| B -> X_N | combinational | 0.29506 | 0.35628 | 0.70585 | 0.84273 | 0.1053 | 0.12283 | 0.1037 | 0.11832 |
| B_N -> X_N | combinational | 0.29506 | 0.35628 | 0.70585 | 0.84273 | 0.1053 | 0.12283 | 0.1037 | 0.11832 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A -> X (worst of 2 states) | VPWR | 0.025083 | 0.025301 | 0.024877 | 0.025164 |
| B -> X (worst of 2 states) | VPWR | 0.018634 | 0.018652 | 0.018706 | 0.018789 |
| A -> X_N (worst of 2 states) | VPWR | 0.024877 | 0.025164 | 0.025083 | 0.025301 |
| B -> X_N (worst of 2 states) | VPWR | 0.018706 | 0.018789 | 0.018634 | 0.018652 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A | 0.0022623 | 0.0022281 |
| A_N | 0.00226 | 0.0022257 |
| B | 0.0045814 | 0.0045531 |
| B_N | 0.0047779 | 0.0047437 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.52721 | 0.067996 |
| VPWR, min over 4 states | 0.5272 | 0.067996 |
| VPWR, max over 4 states | 0.52721 | 0.067996 |

## Level conversion (proofs)

From the level-shifting proofs on the extracted (R+C) cell (`tests/test_level_shifting.py`, docs/level-shifting.md): full swing means every high output reaches 0.95 VDDH and every low output stays at or below 0.05 VDDH with 21 fF and with 14 x bs_inv_1 on each output, in every input state; the minimum VDDL is the lowest VDDL (0.05 V steps) at which every edge stays within 2x its delay at nominal VDDL and swings fully.

| corner | full swing | lowest high output | highest low output | minimum VDDL |
|---|---|---|---|---|
| tt | pass | 1.800 V | 0.04 mV | 1.10 V |
| ss | pass | 1.800 V | 0.14 mV | 1.10 V |

Nominal VDDL 1.25 V, VDDH 1.8 V.
