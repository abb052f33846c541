# bs_inv_4 (io-boundary)

Inverter (4 fingers), Y = !A.

![bs_inv_4 layout](bs_inv_4.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 3.84 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V |
| size | 3.84 x 4.07 um = 15.6288 um^2 |
| width | 8 sites of 0.48 um |
| LEF class | CORE |
| transistors | 2 (hand-written CDL) |
| level converting | no |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A | input | SIGNAL | li1 | VDDH swing (3.3 V) |
| Y | output | SIGNAL | li1 | VDDH swing (3.3 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VNB | supply | GROUND | pwell | p-well bias, tied to VGND |
| VPB | supply | POWER | nwell | n-well bias, tied to VPWR |
| VPWR | supply | POWER | met1 | supply VDDH, 3.3 V |

## Function

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Timing, energy and leakage (Liberty)

- tt: **no Liberty yet** for this cell (`lib/io-boundary/bs_io_boundary__tt_025C_3v30_lv1v80.lib` does not exist); no tt numbers are given.
- ss: **no Liberty yet** for this cell (`lib/io-boundary/bs_io_boundary__ss_025C_3v30_lv1v80.lib` does not exist); no ss numbers are given.
