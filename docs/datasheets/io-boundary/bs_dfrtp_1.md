# bs_dfrtp_1 (io-boundary)

D flip-flop, rising edge, active-low asynchronous reset (RESET_B = 0 -> Q = 0).

![bs_dfrtp_1 layout](bs_dfrtp_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 23.52 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V |
| size | 23.52 x 4.07 um = 95.7264 um^2 |
| width | 49 sites of 0.48 um |
| LEF class | CORE |
| transistors | 30 (hand-written CDL) |
| level converting | no |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| CLK | input | SIGNAL | li1 | VDDH swing (3.3 V) |
| D | input | SIGNAL | li1 | VDDH swing (3.3 V) |
| RESET_B | input | SIGNAL | li1 | VDDH swing (3.3 V) |
| Q | output | SIGNAL | li1 | VDDH swing (3.3 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VPWR | supply | POWER | met1 | supply VDDH, 3.3 V |

## Function

| RESET_B | CLK | Q next |
|---|---|---|
| 0 | any | 0 |
| 1 | no edge | Q |
| 1 | rising edge | D |
| 1 | falling edge | Q |

Q is the stored state before the event and D the data input's level at the event (an output equal to Q, or to !Q for an inverted output, keeps its value). Found by running the Verilog model in Icarus over every case.

## Timing, energy and leakage (Liberty)

- tt: **no Liberty yet** for this cell (`lib/io-boundary/bs_io_boundary__tt_025C_3v30_lv1v80.lib` does not exist); no tt numbers are given.
- ss: **no Liberty yet** for this cell (`lib/io-boundary/bs_io_boundary__ss_025C_3v30_lv1v80.lib` does not exist); no ss numbers are given.
