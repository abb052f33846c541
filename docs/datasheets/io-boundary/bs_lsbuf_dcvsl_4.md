# bs_lsbuf_dcvsl_4 (io-boundary)

Level-shifting buffer, X = A, 4x output drive.

![bs_lsbuf_dcvsl_4 layout](bs_lsbuf_dcvsl_4.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 9.12 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V, VDDL 1.8 V |
| size | 9.12 x 4.07 um = 37.1184 um^2 |
| width | 19 sites of 0.48 um |
| LEF class | CORE |
| transistors | 8 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| X | output | SIGNAL | li1 | VDDH swing (3.3 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VNB | supply | GROUND | pwell | p-well bias, tied to VGND |
| VPB | supply | POWER | nwell | n-well bias, tied to VPWR |
| VPWR | supply | POWER | met1 | supply VDDH, 3.3 V |
| VDDL | supply | POWER | met2 | supply VDDL, 1.8 V |

## Function

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Timing, energy and leakage (Liberty)

- tt: `lib/io-boundary/bs_io_boundary__tt_025C_3v30_lv1v80.lib`, library `bs_io_boundary__tt_025C_3v30_lv1v80`.
- ss: `lib/io-boundary/bs_io_boundary__ss_025C_3v30_lv1v80.lib`, library `bs_io_boundary__ss_025C_3v30_lv1v80`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.5, load 0.028. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.62673 | 0.70742 | 3.0764 | 3.5331 | 0.1582 | 0.17829 | 0.59619 | 0.64451 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A -> X | VDDL | -0.0077196 | -0.008123 | 0.0079932 | 0.0085428 |
| A -> X | VPWR | 0.22953 | 0.23212 | 0.9894 | 0.88226 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A | 0.021438 | 0.020917 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.11178 | 0.087274 |
| VDDL, min over 2 states | 0 | 0 |
| VDDL, max over 2 states | 0 | 0 |
| VPWR, min over 2 states | 0.1 | 0.083619 |
| VPWR, max over 2 states | 0.12355 | 0.090928 |

## Level conversion (proofs)

From the level-shifting proofs on the extracted (R+C) cell (`tests/test_level_shifting.py`, docs/level-shifting.md): full swing means every high output reaches 0.95 VDDH and every low output stays at or below 0.05 VDDH with 21 fF and with 14 x bs_inv_1 on each output, in every input state; the minimum VDDL is the lowest VDDL (0.05 V steps) at which every edge stays within 2x its delay at nominal VDDL and swings fully.

| corner | full swing | lowest high output | highest low output | minimum VDDL |
|---|---|---|---|---|
| tt | pass | 3.300 V | 0.00 mV | 1.40 V |
| ss | pass | 3.300 V | 0.00 mV | 1.45 V |

Nominal VDDL 1.8 V, VDDH 3.3 V.
