# bs_inv_4 (core-boundary)

Inverter (4 fingers), Y = !A.

![bs_inv_4 layout](bs_inv_4.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 2.88 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V |
| size | 2.88 x 4.07 um = 11.7216 um^2 |
| width | 6 sites of 0.48 um |
| LEF class | CORE |
| transistors | 2 (hand-written CDL) |
| level converting | no |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| A | input | SIGNAL | li1 | VDDH swing (1.8 V) |
| Y | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VNB | supply | GROUND | pwell | p-well bias, tied to VGND |
| VPB | supply | POWER | nwell | n-well bias, tied to VPWR |
| VPWR | supply | POWER | met1 | supply VDDH, 1.8 V |

## Function

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Timing, energy and leakage (Liberty)

- tt: `lib/core-boundary/bs_core_boundary__tt_025C_1v80_lv1v25.lib`, library `bs_core_boundary__tt_025C_1v80_lv1v25`.
- ss: `lib/core-boundary/bs_core_boundary__ss_025C_1v80_lv1v25.lib`, library `bs_core_boundary__ss_025C_1v80_lv1v25`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.15, load 0.028. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 0.11928 | 0.13327 | 0.087415 | 0.098598 | 0.093764 | 0.09934 | 0.061784 | 0.064745 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A -> Y | VPWR | 0.03007 | 0.029268 | -0.0081215 | -0.007592 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A | 0.011404 | 0.011159 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 1.0222 | 0.10465 |
| VPWR, min over 2 states | 0.013774 | 0.013223 |
| VPWR, max over 2 states | 2.0306 | 0.19608 |
