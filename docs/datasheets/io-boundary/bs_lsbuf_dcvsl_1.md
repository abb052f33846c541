# bs_lsbuf_dcvsl_1 (io-boundary)

Level-shifting buffer, X = A, 1x output drive.

![bs_lsbuf_dcvsl_1 layout](bs_lsbuf_dcvsl_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 4.32 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V, VDDL 1.8 V |
| size | 4.32 x 4.07 um = 17.5824 um^2 |
| width | 9 sites of 0.48 um |
| LEF class | CORE |
| transistors | 6 (hand-written CDL) |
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

- tt: **no Liberty yet** for this cell (`lib/io-boundary/bs_io_boundary__tt_025C_3v30_lv1v80.lib` does not exist); no tt numbers are given.
- ss: **no Liberty yet** for this cell (`lib/io-boundary/bs_io_boundary__ss_025C_3v30_lv1v80.lib` does not exist); no ss numbers are given.

## Level conversion (proofs)

From the level-shifting proofs on the extracted (R+C) cell (`tests/test_level_shifting.py`, docs/level-shifting.md): full swing means every high output reaches 0.95 VDDH and every low output stays at or below 0.05 VDDH with 21 fF and with 14 x bs_inv_1 on each output, in every input state; the minimum VDDL is the lowest VDDL (0.05 V steps) at which every edge stays within 2x its delay at nominal VDDL and swings fully.

| corner | full swing | lowest high output | highest low output | minimum VDDL |
|---|---|---|---|---|
| tt | pass | 3.300 V | 0.00 mV | 1.80 V (= nominal: no margin) |
| ss | pass | 3.300 V | 0.00 mV | 1.80 V (= nominal: no margin) |

Nominal VDDL 1.8 V, VDDH 3.3 V.
