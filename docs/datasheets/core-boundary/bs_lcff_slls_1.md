# bs_lcff_slls_1 (core-boundary)

Slave-latch level-shifting master-slave flip-flop (Hamada et al.

![bs_lcff_slls_1 layout](bs_lcff_slls_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 19.20 x 4.07 um.

| | |
|---|---|
| configuration | core-boundary: VDDH (VPWR) 1.8 V, VDDL 1.25 V |
| size | 19.20 x 4.07 um = 78.1440 um^2 |
| width | 40 sites of 0.48 um |
| LEF class | CORE |
| transistors | 19 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| CLK | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| D | input | SIGNAL | li1 | VDDL swing (1.25 V) |
| Q | output | SIGNAL | li1 | VDDH swing (1.8 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VPWR | supply | POWER | met1 | supply VDDH, 1.8 V |
| VDDL | supply | POWER | met2 | supply VDDL, 1.25 V |

## Function

| CLK | Q next |
|---|---|
| no edge | Q |
| rising edge | D |
| falling edge | Q |

Q is the stored state before the event and D the data input's level at the event (an output equal to Q, or to !Q for an inverted output, keeps its value). Found by running the Verilog model in Icarus over every case.

## Timing, energy and leakage (Liberty)

- tt: `lib/core-boundary/bs_core_boundary__tt_025C_1v80_lv1v25.lib`, library `bs_core_boundary__tt_025C_1v80_lv1v25`.
- ss: `lib/core-boundary/bs_core_boundary__ss_025C_1v80_lv1v25.lib`, library `bs_core_boundary__ss_025C_1v80_lv1v25`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.15, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.40587 | 0.50618 | 0.88996 | 1.0789 | 0.13581 | 0.16154 | 0.12674 | 0.14639 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| CLK (input) | VPWR | -0.00067262 | -0.00049446 | 0.00081634 | 0.00050148 |
| CLK (input) | VDDL | -0.00089084 | -0.00081668 | 0.0065106 | 0.0056648 |
| D (input) (worst of 4 states) | VPWR | 0.0003083 | 9.7894e-05 | 0.010687 | 0.011355 |
| D (input) (worst of 4 states) | VDDL | 0.0062096 | 0.0064339 | 0.010167 | 0.010051 |
| CLK -> Q | VDDL | 0.00082855 | 0.0012062 | 0.00087772 | 0.0011126 |
| CLK -> Q | VPWR | 0.042678 | 0.043903 | 0.0441 | 0.045102 |

### Timing checks

| check | pin | related | tt rise_constraint | ss rise_constraint | tt fall_constraint | ss fall_constraint |
|---|---|---|---|---|---|---|
| setup_rising | D | CLK | 0.51347 | 0.80952 | 0.32663 | 0.50372 |
| hold_rising | D | CLK | -0.28222 | -0.38291 | -0.036812 | -0.055926 |

### Minimum pulse width

| pin | level | tt | ss |
|---|---|---|---|
| CLK | high | 0.48406 | 0.58934 |
| CLK | low | 0.48125 | 0.70305 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| CLK | 0.0070919 | 0.0070562 |
| D | 0.0073831 | 0.0074686 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.2897 | 0.056545 |
| VDDL, min over 8 states | 0.0023346 | -0.0008037 |
| VDDL, max over 8 states | 0.0072116 | 0.0018498 |
| VPWR, min over 8 states | 0.026442 | 0.026266 |
| VPWR, max over 8 states | 0.54202 | 0.083436 |

## Level conversion (proofs)

Not covered by the level-shifting proof benches, which prove combinational cells: a sequential cell; its function with VDDL-swing inputs and a VDDH output is checked by the clocked sequence sign-off on the extracted cell (signoff/seqsim.py). No minimum VDDL has been measured.
