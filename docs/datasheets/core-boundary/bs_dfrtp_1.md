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

- tt: `lib/core-boundary/bs_core_boundary__tt_025C_1v80_lv1v25.lib`, library `bs_core_boundary__tt_025C_1v80_lv1v25`.
- ss: `lib/core-boundary/bs_core_boundary__ss_025C_1v80_lv1v25.lib`, library `bs_core_boundary__ss_025C_1v80_lv1v25`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.15, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.47776 | 0.59797 | 0.42949 | 0.532 | 0.11095 | 0.12917 | 0.098753 | 0.11648 |
| RESET_B -> Q (worst of 4 states) | clear | - | - | 0.69102 | 0.86811 | - | - | 0.10576 | 0.12436 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| CLK (input) | VPWR | 0.024102 | 0.023513 | 0.030871 | 0.030189 |
| D (input) (worst of 4 states) | VPWR | 0.022252 | 0.022412 | 0.027966 | 0.028319 |
| RESET_B (input) (worst of 2 states) | VPWR | -0.0061374 | -0.0059789 | 0.0062395 | 0.0060101 |
| CLK -> Q | VPWR | 0.027925 | 0.028569 | 0.0306 | 0.031861 |
| RESET_B -> Q (worst of 4 states) | VPWR | - | - | 0.064505 | 0.064088 |

### Timing checks

| check | pin | related | tt rise_constraint | ss rise_constraint | tt fall_constraint | ss fall_constraint |
|---|---|---|---|---|---|---|
| setup_rising | D | CLK | 0.099083 | 0.13087 | 0.17903 | 0.23678 |
| hold_rising | D | CLK | -0.068396 | -0.092528 | -0.0089699 | -0.017175 |
| recovery_rising | RESET_B | CLK | -0.29141 | -0.35954 | - | - |

### Minimum pulse width

| pin | level | tt | ss |
|---|---|---|---|
| CLK | high | 0.25946 | 0.33105 |
| CLK | low | 0.29596 | 0.36895 |
| RESET_B | low | 0.35492 | 0.43493 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| CLK | 0.002482 | 0.0024543 |
| D | 0.0039992 | 0.00395 |
| RESET_B | 0.0069382 | 0.0068999 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 1.0041 | 0.14481 |
| VPWR, min over 12 states | 0.57089 | 0.10958 |
| VPWR, max over 12 states | 1.2658 | 0.16934 |
