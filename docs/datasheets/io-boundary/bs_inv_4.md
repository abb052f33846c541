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

- tt: `lib/io-boundary/bs_io_boundary__tt_025C_3v30_lv1v80.lib`, library `bs_io_boundary__tt_025C_3v30_lv1v80`.
- ss: `lib/io-boundary/bs_io_boundary__ss_025C_3v30_lv1v80.lib`, library `bs_io_boundary__ss_025C_3v30_lv1v80`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.5, load 0.028. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 0.2277 | 0.24191 | 0.15722 | 0.17726 | 0.18114 | 0.19025 | 0.16656 | 0.17254 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A -> Y | VPWR | 0.2107 | 0.1949 | -0.0081991 | -0.024564 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A | 0.019356 | 0.018921 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.067313 | 0.050965 |
| VPWR, min over 2 states | 0.043707 | 0.043635 |
| VPWR, max over 2 states | 0.090919 | 0.058295 |
