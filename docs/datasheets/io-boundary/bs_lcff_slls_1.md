# bs_lcff_slls_1 (io-boundary)

Slave-latch level-shifting master-slave flip-flop (Hamada et al.

![bs_lcff_slls_1 layout](bs_lcff_slls_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 30.24 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V, VDDL 1.8 V |
| size | 30.24 x 4.07 um = 123.0768 um^2 |
| width | 63 sites of 0.48 um |
| LEF class | CORE |
| transistors | 28 (hand-written CDL) |
| level converting | yes: inputs at VDDL swing, outputs at VDDH |

## Pins and supplies

Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.

| pin | direction | use | layer | level |
|---|---|---|---|---|
| CLK | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| D | input | SIGNAL | li1 | VDDL swing (1.8 V) |
| Q | output | SIGNAL | li1 | VDDH swing (3.3 V) |
| VGND | supply | GROUND | met1 | ground, 0 V |
| VPWR | supply | POWER | met1 | supply VDDH, 3.3 V |
| VDDL | supply | POWER | met2 | supply VDDL, 1.8 V |

## Function

| CLK | Q next |
|---|---|
| no edge | Q |
| rising edge | D |
| falling edge | Q |

Q is the stored state before the event and D the data input's level at the event (an output equal to Q, or to !Q for an inverted output, keeps its value). Found by running the Verilog model in Icarus over every case.

## Timing, energy and leakage (Liberty)

- tt: `lib/io-boundary/bs_io_boundary__tt_025C_3v30_lv1v80.lib`, library `bs_io_boundary__tt_025C_3v30_lv1v80`.
- ss: `lib/io-boundary/bs_io_boundary__ss_025C_3v30_lv1v80.lib`, library `bs_io_boundary__ss_025C_3v30_lv1v80`.

Units as in the Liberty files: time 1ns, capacitance 1pf, energy per transition (internal_power) pJ, leakage 1nW.
Tables are read at their middle point: tt and ss: input slew 0.5, load 0.007. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 0.7871 | 0.93759 | 1.1368 | 1.3346 | 0.21093 | 0.24583 | 0.19852 | 0.22171 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| CLK (input) | VPWR | -0.0021634 | 0.002552 | -0.0011463 | 6.161e-06 |
| CLK (input) | VDDL | -0.0013703 | -0.008547 | 0.021891 | 0.024814 |
| D (input) (worst of 4 states) | VPWR | 0.013215 | 0.012522 | 0.072493 | 0.071476 |
| D (input) (worst of 4 states) | VDDL | 0.04284 | 0.043337 | 0.066111 | 0.064978 |
| CLK -> Q | VDDL | 0.0075911 | 0.0038573 | 0.0067107 | 0.0034387 |
| CLK -> Q | VPWR | 0.24284 | 0.24795 | 0.26641 | 0.267 |

### Timing checks

| check | pin | related | tt rise_constraint | ss rise_constraint | tt fall_constraint | ss fall_constraint |
|---|---|---|---|---|---|---|
| setup_rising | D | CLK | 1.4142 | 1.7876 | 0.93391 | 1.1892 |
| hold_rising | D | CLK | -0.69972 | -0.78838 | -0.20888 | -0.21626 |

### Minimum pulse width

| pin | level | tt | ss |
|---|---|---|---|
| CLK | high | 0.96524 | 1.1133 |
| CLK | low | 1.3355 | 1.5651 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| CLK | 0.018377 | 0.017892 |
| D | 0.015454 | 0.015296 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.22431 | 0.18315 |
| VDDL, min over 8 states | -0.014636 | -0.018354 |
| VDDL, max over 8 states | -0.0092886 | -0.014386 |
| VPWR, min over 8 states | 0.21583 | 0.17483 |
| VPWR, max over 8 states | 0.27694 | 0.23657 |

## Level conversion (proofs)

Not covered by the level-shifting proof benches, which prove combinational cells: a sequential cell; its function with VDDL-swing inputs and a VDDH output is checked by the clocked sequence sign-off on the extracted cell (signoff/seqsim.py). No minimum VDDL has been measured.
