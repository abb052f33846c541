# bs_buf_8 (io-boundary)

Buffer (8-finger output), X = A.

![bs_buf_8 layout](bs_buf_8.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 9.12 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V |
| size | 9.12 x 4.07 um = 37.1184 um^2 |
| width | 19 sites of 0.48 um |
| LEF class | CORE |
| transistors | 4 (hand-written CDL) |
| level converting | no |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A | input | SIGNAL | li1 | VDDH swing (3.3 V) |
| X | output | SIGNAL | li1 | VDDH swing (3.3 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VNB | supply | GROUND | pwell | p-well bias, tied to VGND |
| VPB | supply | POWER | nwell | n-well bias, tied to VPWR |
| VPWR | supply | POWER | met1 | supply VDDH, 3.3 V |

## Function

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Timing, energy and leakage (Liberty)

- tt: `lib/io-boundary/bs_io_boundary__tt_025C_3v30_lv1v80.lib`, library `bs_io_boundary__tt_025C_3v30_lv1v80`.
- ss: `lib/io-boundary/bs_io_boundary__ss_025C_3v30_lv1v80.lib`, library `bs_io_boundary__ss_025C_3v30_lv1v80`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.5, load 0.056. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.37981 | 0.4147 | 0.447 | 0.47928 | 0.14407 | 0.15381 | 0.12772 | 0.13622 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A -> X | VPWR | 0.31078 | 0.28317 | 0.3992 | 0.36991 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A | 0.0094017 | 0.0091899 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.16831 | 0.12741 |
| VPWR, min over 2 states | 0.1329 | 0.11642 |
| VPWR, max over 2 states | 0.20371 | 0.13839 |
