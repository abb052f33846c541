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

- tt: **no Liberty yet** for this cell (`lib/core-boundary/bs_core_boundary__tt_025C_1v80_lv1v25.lib` does not exist); no tt numbers are given.
- ss: **no Liberty yet** for this cell (`lib/core-boundary/bs_core_boundary__ss_025C_1v80_lv1v25.lib` does not exist); no ss numbers are given.

## Level conversion (proofs)

No level-shifting proof result for this cell yet.
