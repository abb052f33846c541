# bs_conb_1 (io-boundary)

Tie cell, HI = 1, LO = 0.

![bs_conb_1 layout](bs_conb_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 1.44 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V |
| size | 1.44 x 4.07 um = 5.8608 um^2 |
| width | 3 sites of 0.48 um |
| LEF class | CORE |
| transistors | 2 (hand-written CDL) |
| level converting | no |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| HI | output | SIGNAL | li1 | VDDH swing (3.3 V) |
| LO | output | SIGNAL | li1 | VDDH swing (3.3 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VNB | supply | GROUND | pwell | p-well bias, tied to VGND |
| VPB | supply | POWER | nwell | n-well bias, tied to VPWR |
| VPWR | supply | POWER | met1 | supply VDDH, 3.3 V |

## Function

| HI | LO |
|---|---|
| 1 | 0 |

## Timing, energy and leakage (Liberty)

- tt: `lib/io-boundary/bs_io_boundary__tt_025C_3v30_lv1v80.lib`, library `bs_io_boundary__tt_025C_3v30_lv1v80`.
- ss: `lib/io-boundary/bs_io_boundary__ss_025C_3v30_lv1v80.lib`, library `bs_io_boundary__ss_025C_3v30_lv1v80`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | -2.2898e-08 | -2.8623e-08 |
| VPWR, min over 1 states | -2.2898e-08 | -2.8623e-08 |
| VPWR, max over 1 states | -2.2898e-08 | -2.8623e-08 |
