# bs_dcvsl_nand2_1 (io-boundary)

DCVSL NAND2, X = !(A & B), X_N = A & B.

![bs_dcvsl_nand2_1 layout](bs_dcvsl_nand2_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 13.92 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V, VDDL 1.8 V |
| size | 13.92 x 4.07 um = 56.6544 um^2 |
| width | 29 sites of 0.48 um |
| LEF class | CORE |
| transistors | 14 (hand-written CDL) |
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
| 0 | 0 | 1 | 0 |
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
| A -> X | combinational | 0.53989 | 0.60326 | 1.1927 | 1.4597 | 0.14129 | 0.15998 | 0.15268 | 0.17022 |
| A_N -> X | combinational | 0.53989 | 0.60326 | 1.1927 | 1.4597 | 0.14129 | 0.15998 | 0.15268 | 0.17022 |
| B -> X | combinational | 0.54104 | 0.6055 | 1.1858 | 1.4417 | 0.14039 | 0.15902 | 0.15272 | 0.17009 |
| B_N -> X | combinational | 0.54104 | 0.6055 | 1.1858 | 1.4417 | 0.14039 | 0.15902 | 0.15272 | 0.17009 |
| A -> X_N | combinational | 0.83312 | 1.0283 | 0.90621 | 1.0321 | 0.21083 | 0.25462 | 0.14207 | 0.15804 |
| A_N -> X_N | combinational | 0.83312 | 1.0283 | 0.90621 | 1.0321 | 0.21083 | 0.25462 | 0.14207 | 0.15804 |
| B -> X_N | combinational | 0.82652 | 1.0103 | 0.84731 | 0.9677 | 0.21068 | 0.25453 | 0.14027 | 0.15611 |
| B_N -> X_N | combinational | 0.82652 | 1.0103 | 0.84731 | 0.9677 | 0.21068 | 0.25453 | 0.14027 | 0.15611 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A (input) | VPWR | -0.00032981 | -0.00026846 | 0.00042555 | 0.00014591 |
| A_N (input) | VPWR | 0.00042555 | 0.00014591 | -0.00032981 | -0.00026846 |
| B (input) | VPWR | -0.002056 | -0.0020349 | 0.002032 | 0.0020735 |
| B_N (input) | VPWR | 0.002032 | 0.0020735 | -0.002056 | -0.0020349 |
| A -> X | VPWR | 0.11831 | 0.11401 | 0.14099 | 0.14796 |
| B -> X | VPWR | 0.10781 | 0.1035 | 0.14304 | 0.1483 |
| A -> X_N | VPWR | 0.14099 | 0.14796 | 0.11831 | 0.11401 |
| B -> X_N | VPWR | 0.14304 | 0.1483 | 0.10781 | 0.1035 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A | 0.0053565 | 0.0052482 |
| A_N | 0.0047261 | 0.0046186 |
| B | 0.0058052 | 0.0056978 |
| B_N | 0.0046018 | 0.0045205 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.097918 | 0.07484 |
| VPWR, min over 4 states | 0.070446 | 0.059979 |
| VPWR, max over 4 states | 0.13554 | 0.094689 |

## Level conversion (proofs)

From the level-shifting proofs on the extracted (R+C) cell (`tests/test_level_shifting.py`, docs/level-shifting.md): full swing means every high output reaches 0.95 VDDH and every low output stays at or below 0.05 VDDH with 21 fF and with 14 x bs_inv_1 on each output, in every input state; the minimum VDDL is the lowest VDDL (0.05 V steps) at which every edge stays within 2x its delay at nominal VDDL and swings fully.

| corner | full swing | lowest high output | highest low output | minimum VDDL |
|---|---|---|---|---|
| tt | pass | 3.300 V | 0.00 mV | 1.60 V |
| ss | pass | 3.300 V | 0.00 mV | 1.65 V |

Nominal VDDL 1.8 V, VDDH 3.3 V.
