# bs_dcvsl_mux2_1 (io-boundary)

DCVSL MUX2, X = S ? A1 : A0, X_N = !X.

![bs_dcvsl_mux2_1 layout](bs_dcvsl_mux2_1.png)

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
| A0 | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| A0_N | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| A1 | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| A1_N | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| S | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| S_N | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| X | output | SIGNAL | li1 | VDDH swing (3.3 V) |
| X_N | output | SIGNAL | li1 | VDDH swing (3.3 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VPWR | supply | POWER | met1 | supply VDDH, 3.3 V |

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

- tt: **no Liberty yet** for this cell (`lib/io-boundary/bs_io_boundary__tt_025C_3v30_lv1v80.lib` does not exist); no tt numbers are given.
- ss: **no Liberty yet** for this cell (`lib/io-boundary/bs_io_boundary__ss_025C_3v30_lv1v80.lib` does not exist); no ss numbers are given.

## Level conversion (proofs)

No level-shifting proof result for this cell yet.
