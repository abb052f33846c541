# bs_lsbufiso_1 (core-boundary)

Level-shifting buffer with isolation, X = A & !SLEEP.

![bs_lsbufiso_1 layout](bs_lsbufiso_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 3.84 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V, VDDL 1.25 V |
| size | 3.84 x 4.07 um = 15.6288 um^2 |
| width | 8 sites of 0.48 um |
| LEF class | CORE |
| transistors | 8 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| SLEEP | input | SIGNAL | li1 | VDDH swing (1.8 V) |
| X | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VNB | supply | GROUND | pwell | p-well bias, tied to VGND |
| VPB | supply | POWER | nwell | n-well bias, tied to VPWR |
| VPWR | supply | POWER | met1 | supply VDDH, 1.8 V |
| VDDL | supply | POWER | met2 | supply VDDL, 1.25 V |

## Function

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

## Timing, energy and leakage (Liberty)

- tt: **no Liberty yet** for this cell (`lib/core-boundary/bs_core_boundary__tt_025C_1v80_lv1v25.lib` does not exist); no tt numbers are given.
- ss: **no Liberty yet** for this cell (`lib/core-boundary/bs_core_boundary__ss_025C_1v80_lv1v25.lib` does not exist); no ss numbers are given.

## Level conversion (proofs)

From the level-shifting proofs on the extracted (R+C) cell (`tests/test_level_shifting.py`, docs/level-shifting.md): full swing means every high output reaches 0.95 VDDH and every low output stays at or below 0.05 VDDH with 21 fF and with 14 x bs_inv_1 on each output, in every input state; the minimum VDDL is the lowest VDDL (0.05 V steps) at which every edge stays within 2x its delay at nominal VDDL and swings fully.

| corner | full swing | lowest high output | highest low output | minimum VDDL |
|---|---|---|---|---|
| tt | pass | 1.795 V | 0.09 mV | 1.15 V |
| ss | pass | 1.789 V | 0.12 mV | 1.15 V |

Nominal VDDL 1.25 V, VDDH 1.8 V.
