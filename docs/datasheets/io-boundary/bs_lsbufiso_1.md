# bs_lsbufiso_1 (io-boundary)

Level-shifting buffer with isolation, X = A & !SLEEP.

![bs_lsbufiso_1 layout](bs_lsbufiso_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 5.28 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V, VDDL 1.8 V |
| size | 5.28 x 4.07 um = 21.4896 um^2 |
| width | 11 sites of 0.48 um |
| LEF class | CORE |
| transistors | 8 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| SLEEP | input | SIGNAL | li1 | VDDH swing (3.3 V) |
| X | output | SIGNAL | li1 | VDDH swing (3.3 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VNB | supply | GROUND | pwell | p-well bias, tied to VGND |
| VPB | supply | POWER | nwell | n-well bias, tied to VPWR |
| VPWR | supply | POWER | met1 | supply VDDH, 3.3 V |
| VDDL | supply | POWER | met2 | supply VDDL, 1.8 V |

## Function

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

## Timing, energy and leakage (Liberty)

- tt: `lib/io-boundary/bs_io_boundary__tt_025C_3v30_lv1v80.lib`, library `bs_io_boundary__tt_025C_3v30_lv1v80`.
- ss: `lib/io-boundary/bs_io_boundary__ss_025C_3v30_lv1v80.lib`, library `bs_io_boundary__ss_025C_3v30_lv1v80`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.5, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.66484 | 0.74746 | 0.90031 | 1.0182 | 0.23518 | 0.26055 | 0.14229 | 0.15794 |
| SLEEP -> X | combinational | 0.29387 | 0.31917 | 0.18973 | 0.21508 | 0.26533 | 0.28254 | 0.19473 | 0.20015 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A -> X | VDDL | -0.0026794 | -0.0032134 | 0.002805 | 0.0058112 |
| A -> X | VPWR | 0.099409 | 0.090238 | 0.14196 | 0.14599 |
| SLEEP -> X | VDDL | -0.00028082 | -0.00024451 | 0.00023972 | 0.00016119 |
| SLEEP -> X | VPWR | 0.067284 | 0.064056 | 0.0028989 | -0.0042787 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A | 0.012199 | 0.011971 |
| SLEEP | 0.0054111 | 0.0053058 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.051172 | 0.042908 |
| VDDL, min over 4 states | 0 | 0 |
| VDDL, max over 4 states | 0 | 0 |
| VPWR, min over 4 states | 0.044508 | 0.036336 |
| VPWR, max over 4 states | 0.067211 | 0.050885 |

## Level conversion (proofs)

From the level-shifting proofs on the extracted (R+C) cell (`tests/test_level_shifting.py`, docs/level-shifting.md): full swing means every high output reaches 0.95 VDDH and every low output stays at or below 0.05 VDDH with 21 fF and with 14 x bs_inv_1 on each output, in every input state; the minimum VDDL is the lowest VDDL (0.05 V steps) at which every edge stays within 2x its delay at nominal VDDL and swings fully.

| corner | full swing | lowest high output | highest low output | minimum VDDL |
|---|---|---|---|---|
| tt | pass | 3.300 V | 0.01 mV | 1.80 V (= nominal: no margin) |
| ss | pass | 3.300 V | 0.01 mV | 1.80 V (= nominal: no margin) |

Nominal VDDL 1.8 V, VDDH 3.3 V.
