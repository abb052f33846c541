# bs_lcff_cpn_1 (io-boundary)

Clocked-pseudo-NMOS level-converting flip-flop (Zhao et al., TVLSI 2009), 1x output driver.

![bs_lcff_cpn_1 layout](bs_lcff_cpn_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 43.20 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V, VDDL 1.8 V |
| size | 43.20 x 4.07 um = 175.8240 um^2 |
| width | 90 sites of 0.48 um |
| LEF class | CORE |
| transistors | 36 (hand-written CDL) |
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
| CLK -> Q | rising_edge | 1.2497 | 1.4464 | 0.99859 | 1.1664 | 0.16003 | 0.17424 | 0.14771 | 0.1637 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| CLK (input) | VPWR | 0.0018526 | -0.0019429 | 0.0075821 | 0.0040365 |
| CLK (input) | VDDL | 0.019265 | 0.018824 | 0.07107 | 0.06979 |
| D (input) (worst of 4 states) | VPWR | 0.015317 | 0.015466 | 0.0018769 | 0.0015077 |
| D (input) (worst of 4 states) | VDDL | -0.0050496 | -0.0049286 | 0.051706 | 0.050686 |
| CLK -> Q | VDDL | -0.0070548 | 0.0011893 | -0.0059565 | 0.0029066 |
| CLK -> Q | VPWR | 0.45379 | 0.45768 | 0.32818 | 0.32203 |

### Timing checks

| check | pin | related | tt rise_constraint | ss rise_constraint | tt fall_constraint | ss fall_constraint |
|---|---|---|---|---|---|---|
| setup_rising | D | CLK | -0.1057 | -0.1406 | 0.62117 | 0.73734 |
| hold_rising | D | CLK | 0.81883 | 1.0122 | 0.95747 | 1.1066 |

### Minimum pulse width

| pin | level | tt | ss |
|---|---|---|---|
| CLK | high | 0.86898 | 0.99487 |
| CLK | low | 1.1726 | 1.4762 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| CLK | 0.017751 | 0.017593 |
| D | 0.012193 | 0.012044 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.18965 | 0.16886 |
| VDDL, min over 8 states | -0.010101 | -0.013206 |
| VDDL, max over 8 states | 0.0064719 | 2.7878e-05 |
| VPWR, min over 8 states | 0.14867 | 0.13886 |
| VPWR, max over 8 states | 0.24929 | 0.23619 |

## Level conversion (proofs)

Not covered by the level-shifting proof benches, which prove combinational cells: a sequential cell; its function with VDDL-swing inputs and a VDDH output is checked by the clocked sequence sign-off on the extracted cell (signoff/seqsim.py). No minimum VDDL has been measured.
