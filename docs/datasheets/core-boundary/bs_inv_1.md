# bs_inv_1 (core-boundary)

Inverter, Y = !A.

![bs_inv_1 layout](bs_inv_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 1.44 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V |
| size | 1.44 x 4.07 um = 5.8608 um^2 |
| width | 3 sites of 0.48 um |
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
Tables are read at their middle point: tt and ss: input slew 0.15, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| A -> Y | combinational | 0.11795 | 0.13223 | 0.08596 | 0.097446 | 0.093971 | 0.099818 | 0.062041 | 0.065343 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| A -> Y | VPWR | 0.0086854 | 0.0091021 | -0.0020539 | -0.0018728 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| A | 0.0035797 | 0.0034875 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.25555 | 0.026165 |
| VPWR, min over 2 states | 0.0034449 | 0.003308 |
| VPWR, max over 2 states | 0.50765 | 0.049021 |
