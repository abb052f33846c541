# bs_dcvsl_xor2_1 (io-boundary)

DCVSL XOR2, X = A ^ B, X_N = !(A ^ B).

![bs_dcvsl_xor2_1 layout](bs_dcvsl_xor2_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 18.72 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V, VDDL 1.8 V |
| size | 18.72 x 4.07 um = 76.1904 um^2 |
| width | 39 sites of 0.48 um |
| LEF class | CORE |
| transistors | 18 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| A_N | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| B | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| B_N | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| X | output | SIGNAL | li1 | VDDH swing (3.3 V) |
| X_N | output | SIGNAL | li1 | VDDH swing (3.3 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VPWR | supply | POWER | met1 | supply VDDH, 3.3 V |

## Function

| A | B | X | X_N |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |

Differential inputs: A_N = !A, B_N = !B; a pair with equal levels is not a valid input (the model gives x).

## Timing, energy and leakage (Liberty)

- tt: `lib/io-boundary/bs_io_boundary__tt_025C_3v30_lv1v80.lib`, library `bs_io_boundary__tt_025C_3v30_lv1v80`.
- ss: `lib/io-boundary/bs_io_boundary__ss_025C_3v30_lv1v80.lib`, library `bs_io_boundary__ss_025C_3v30_lv1v80`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.5, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.99066 | 1.2392 | 1.4946 | 1.8463 | 0.25222 | 0.30995 | 0.16342 | 0.18162 |
| A_N -> X | combinational | 0.99066 | 1.2392 | 1.4946 | 1.8463 | 0.25222 | 0.30995 | 0.16342 | 0.18162 |
| B -> X | combinational | 0.82113 | 0.97783 | 1.2037 | 1.4402 | 0.20831 | 0.24755 | 0.16546 | 0.18389 |
| B_N -> X | combinational | 0.82113 | 0.97783 | 1.2037 | 1.4402 | 0.20831 | 0.24755 | 0.16546 | 0.18389 |
| A -> X_N | combinational | 0.98912 | 1.2386 | 1.4912 | 1.8417 | 0.254 | 0.31179 | 0.16317 | 0.18173 |
| A_N -> X_N | combinational | 0.98912 | 1.2386 | 1.4912 | 1.8417 | 0.254 | 0.31179 | 0.16317 | 0.18173 |
| B -> X_N | combinational | 0.81939 | 0.97493 | 1.2 | 1.4366 | 0.21 | 0.24951 | 0.16548 | 0.18408 |
| B_N -> X_N | combinational | 0.81939 | 0.97493 | 1.2 | 1.4366 | 0.21 | 0.24951 | 0.16548 | 0.18408 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A -> X (worst of 2 states) | VPWR | 0.18226 | 0.19068 | 0.18465 | 0.19131 |
| B -> X (worst of 2 states) | VPWR | 0.14274 | 0.14246 | 0.14516 | 0.14445 |
| A -> X_N (worst of 2 states) | VPWR | 0.18465 | 0.19131 | 0.18226 | 0.19068 |
| B -> X_N (worst of 2 states) | VPWR | 0.14516 | 0.14445 | 0.14274 | 0.14246 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A | 0.0042126 | 0.0041 |
| A_N | 0.0044596 | 0.0043447 |
| B | 0.011707 | 0.011571 |
| B_N | 0.010427 | 0.010295 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.16047 | 0.12 |
| VPWR, min over 4 states | 0.16047 | 0.11999 |
| VPWR, max over 4 states | 0.16047 | 0.12001 |

## Level conversion (proofs)

From the level-shifting proofs on the extracted (R+C) cell (`tests/test_level_shifting.py`, docs/level-shifting.md): full swing means every high output reaches 0.95 VDDH and every low output stays at or below 0.05 VDDH with 21 fF and with 14 x bs_inv_1 on each output, in every input state; the minimum VDDL is the lowest VDDL (0.05 V steps) at which every edge stays within 2x its delay at nominal VDDL and swings fully.

| corner | full swing | lowest high output | highest low output | minimum VDDL |
|---|---|---|---|---|
| tt | pass | 3.300 V | 0.00 mV | 1.60 V |
| ss | pass | 3.300 V | 0.00 mV | 1.65 V |

Nominal VDDL 1.8 V, VDDH 3.3 V.
