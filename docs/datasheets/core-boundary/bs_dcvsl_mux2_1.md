# bs_dcvsl_mux2_1 (core-boundary)

DCVSL MUX2, X = S ? A1 : A0, X_N = !X.

![bs_dcvsl_mux2_1 layout](bs_dcvsl_mux2_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 8.16 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V, VDDL 1.25 V |
| size | 8.16 x 4.07 um = 33.2112 um^2 |
| width | 17 sites of 0.48 um |
| LEF class | CORE |
| transistors | 12 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A0 | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| A0_N | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| A1 | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| A1_N | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| S | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| S_N | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| X | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| X_N | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VPWR | supply | POWER | met1 | supply VDDH, 1.8 V |

## Function

| A0 | A1 | S | X | X_N |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 | 1 |
| 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 1 | 0 |

Differential inputs: A0_N = !A0, A1_N = !A1, S_N = !S; a pair with equal levels is not a valid input (the model gives x).

## Timing, energy and leakage (Liberty)

- tt: **no Liberty yet** for this cell (`lib/core-boundary/bs_core_boundary__tt_025C_1v80_lv1v25.lib` does not exist); no tt numbers are given.
- ss: **no Liberty yet** for this cell (`lib/core-boundary/bs_core_boundary__ss_025C_1v80_lv1v25.lib` does not exist); no ss numbers are given.

## Level conversion (proofs)

No level-shifting proof result for this cell yet.
