# bs_dfrtp_1 (core-boundary)

D flip-flop, rising edge, active-low asynchronous reset (RESET_B = 0 -> Q = 0).

![bs_dfrtp_1 layout](bs_dfrtp_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 22.08 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V |
| size | 22.08 x 4.07 um = 89.8656 um^2 |
| width | 46 sites of 0.48 um |
| LEF class | CORE |
| transistors | 30 (hand-written CDL) |
| level converting | no |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| CLK | input | SIGNAL | li1 | VDDH swing (1.8 V) |
| D | input | SIGNAL | li1 | VDDH swing (1.8 V) |
| RESET_B | input | SIGNAL | li1 | VDDH swing (1.8 V) |
| Q | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VPWR | supply | POWER | met1 | supply VDDH, 1.8 V |

## Function

| RESET_B | CLK | Q next |
|---|---|---|
| 0 | any | 0 |
| 1 | no edge | Q |
| 1 | rising edge | D |
| 1 | falling edge | Q |

Q is the stored state before the event and D the data input's level at the event (an output equal to Q, or to !Q for an inverted output, keeps its value). Found by running the Verilog model in Icarus over every case.

## Timing, energy and leakage (Liberty)

- tt: **no Liberty yet** for this cell (`lib/core-boundary/bs_core_boundary__tt_025C_1v80_lv1v25.lib` does not exist); no tt numbers are given.
- ss: **no Liberty yet** for this cell (`lib/core-boundary/bs_core_boundary__ss_025C_1v80_lv1v25.lib` does not exist); no ss numbers are given.
