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

- tt: `lib/io-boundary/bs_io_boundary__tt_025C_3v30_lv1v80.lib`, library `bs_io_boundary__tt_025C_3v30_lv1v80`.
- ss: `lib/io-boundary/bs_io_boundary__ss_025C_3v30_lv1v80.lib`, library `bs_io_boundary__ss_025C_3v30_lv1v80`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.5, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.91785 | 1.0434 | 0.81963 | 0.93503 | 0.17377 | 0.19272 | 0.19072 | 0.21208 |
| RESET_B -> Q (worst of 4 states) | clear | - | - | 1.204 | 1.3752 | - | - | 0.20201 | 0.22325 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| CLK (input) | VPWR | 0.10561 | 0.10001 | 0.12531 | 0.12588 |
| D (input) (worst of 4 states) | VPWR | 0.07604 | 0.075078 | 0.11674 | 0.11469 |
| RESET_B (input) (worst of 2 states) | VPWR | -0.03218 | -0.032906 | 0.03448 | 0.034702 |
| CLK -> Q | VPWR | 0.12126 | 0.12505 | 0.14722 | 0.13163 |
| RESET_B -> Q (worst of 4 states) | VPWR | - | - | 0.2881 | 0.27928 |

### Timing checks

| check | pin | related | tt rise_constraint | ss rise_constraint | tt fall_constraint | ss fall_constraint |
|---|---|---|---|---|---|---|
| setup_rising | D | CLK | 0.18424 | 0.21117 | 0.27271 | 0.30528 |
| hold_rising | D | CLK | -0.11112 | -0.12841 | 0.046551 | 0.05125 |
| recovery_rising | RESET_B | CLK | -0.56387 | -0.63186 | - | - |

### Minimum pulse width

| pin | level | tt | ss |
|---|---|---|---|
| CLK | high | 0.85417 | 0.85417 |
| CLK | low | 0.85417 | 0.85417 |
| RESET_B | low | 0.85417 | 0.85417 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| CLK | 0.0032589 | 0.0031984 |
| D | 0.004413 | 0.0043063 |
| RESET_B | 0.0085916 | 0.0083458 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.17575 | 0.147 |
| VPWR, min over 12 states | 0.15567 | 0.13874 |
| VPWR, max over 12 states | 0.19424 | 0.16026 |
