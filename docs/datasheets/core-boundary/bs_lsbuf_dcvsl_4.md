# bs_lsbuf_dcvsl_4 (core-boundary)

Level-shifting buffer, X = A, 4x output drive.

![bs_lsbuf_dcvsl_4 layout](bs_lsbuf_dcvsl_4.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 4.32 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V, VDDL 1.25 V |
| size | 4.32 x 4.07 um = 17.5824 um^2 |
| width | 9 sites of 0.48 um |
| LEF class | CORE |
| transistors | 6 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| X | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VNB | supply | GROUND | pwell | p-well bias, tied to VGND |
| VPB | supply | POWER | nwell | n-well bias, tied to VPWR |
| VPWR | supply | POWER | met1 | supply VDDH, 1.8 V |
| VDDL | supply | POWER | met2 | supply VDDL, 1.25 V |

## Function

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Timing, energy and leakage (Liberty)

- tt: `lib/core-boundary/bs_core_boundary__tt_025C_1v80_lv1v25.lib`, library `bs_core_boundary__tt_025C_1v80_lv1v25`.
- ss: `lib/core-boundary/bs_core_boundary__ss_025C_1v80_lv1v25.lib`, library `bs_core_boundary__ss_025C_1v80_lv1v25`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.15, load 0.028. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.26726 | 0.3115 | 0.74795 | 0.86347 | 0.095073 | 0.10782 | 0.13797 | 0.15592 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A -> X | VDDL | -0.001562 | -0.0014399 | 0.0015581 | 0.0014887 |
| A -> X | VPWR | 0.03495 | 0.034798 | 0.051293 | 0.048134 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A | 0.0085387 | 0.0084956 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 1.0307 | 0.11344 |
| VDDL, min over 2 states | 0 | 0 |
| VDDL, max over 2 states | 0 | 0 |
| VPWR, min over 2 states | 0.022139 | 0.021987 |
| VPWR, max over 2 states | 2.0392 | 0.20489 |

## Level conversion (proofs)

From the level-shifting proofs on the extracted (R+C) cell (`tests/test_level_shifting.py`, docs/level-shifting.md): full swing means every high output reaches 0.95 VDDH and every low output stays at or below 0.05 VDDH with 21 fF and with 14 x bs_inv_1 on each output, in every input state; the minimum VDDL is the lowest VDDL (0.05 V steps) at which every edge stays within 2x its delay at nominal VDDL and swings fully.

| corner | full swing | lowest high output | highest low output | minimum VDDL |
|---|---|---|---|---|
| tt | pass | 1.800 V | 0.00 mV | 1.10 V |
| ss | pass | 1.800 V | -0.00 mV | 1.15 V |

Nominal VDDL 1.25 V, VDDH 1.8 V.
