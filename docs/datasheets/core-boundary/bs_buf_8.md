# bs_buf_8 (core-boundary)

Buffer (8-finger output), X = A.

![bs_buf_8 layout](bs_buf_8.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 5.76 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V |
| size | 5.76 x 4.07 um = 23.4432 um^2 |
| width | 12 sites of 0.48 um |
| LEF class | CORE |
| transistors | 4 (hand-written CDL) |
| level converting | no |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A | input | SIGNAL | li1 | VDDH swing (1.8 V) |
| X | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VNB | supply | GROUND | pwell | p-well bias, tied to VGND |
| VPB | supply | POWER | nwell | n-well bias, tied to VPWR |
| VPWR | supply | POWER | met1 | supply VDDH, 1.8 V |

## Function

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Timing, energy and leakage (Liberty)

- tt: `lib/core-boundary/bs_core_boundary__tt_025C_1v80_lv1v25.lib`, library `bs_core_boundary__tt_025C_1v80_lv1v25`.
- ss: `lib/core-boundary/bs_core_boundary__ss_025C_1v80_lv1v25.lib`, library `bs_core_boundary__ss_025C_1v80_lv1v25`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.15, load 0.056. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A -> X | combinational | 0.17807 | 0.20148 | 0.20119 | 0.22697 | 0.088891 | 0.099621 | 0.062402 | 0.070038 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A -> X | VPWR | 0.047264 | 0.047046 | 0.063038 | 0.062598 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A | 0.0059478 | 0.005834 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 2.5555 | 0.26165 |
| VPWR, min over 2 states | 1.0429 | 0.1245 |
| VPWR, max over 2 states | 4.0681 | 0.39879 |
