# t_xor2 (core-boundary)

Test XOR (hand-written case).

![t_xor2 layout](t_xor2.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 1.92 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V, VDDL 1.25 V |
| size | 1.92 x 4.07 um = 7.8144 um^2 |
| width | 4 sites of 0.48 um |
| LEF class | CORE |
| transistors | 12 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| B | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| Y | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VNB | supply | GROUND | pwell | p-well bias, tied to VGND |
| VPB | supply | POWER | nwell | n-well bias, tied to VPWR |
| VPWR | supply | POWER | met1 | supply VDDH, 1.8 V |

## Function

| A | B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

## Timing, energy and leakage (Liberty)

- tt: `tests/cases/datasheet/t_lib.lib`, library `t_lib_tt`.
- ss: **no Liberty yet** for this cell (no ss file in this case); no ss numbers are given.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt: input slew 0.1, load 0.01. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y (worst of 2 states) | combinational | 0.25 | - | 0.5 | - | 0.061 | - | 0.0515 | - |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A (input) | VDDL | 0.002 | - | 0.005 | - |
| A -> Y (worst of 2 states) | VPWR | 0.0123 | - | 0.0222 | - |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A | 0.0021 | - |
| B | 0.0019 | - |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.25 | - |
| VPWR, min over 2 states | 0.1 | - |
| VPWR, max over 2 states | 0.4 | - |
| VDDL, min over 2 states | 0.003 | - |
| VDDL, max over 2 states | 0.02 | - |

## Level conversion (proofs)

From the level-shifting proofs on the extracted (R+C) cell (`tests/test_level_shifting.py`, docs/level-shifting.md): full swing means every high output reaches 0.95 VDDH and every low output stays at or below 0.05 VDDH with 21 fF and with 14 x bs_inv_1 on each output, in every input state; the minimum VDDL is the lowest VDDL (0.05 V steps) at which every edge stays within 2x its delay at nominal VDDL and swings fully.

| corner | full swing | lowest high output | highest low output | minimum VDDL |
|---|---|---|---|---|
| tt | pass | 1.799 V | 0.06 mV | 1.10 V |
| ss | not run | - | - | - |

Nominal VDDL 1.25 V, VDDH 1.8 V.
