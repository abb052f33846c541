# bs_lcff_cpn_1 (io-boundary)

Clocked-pseudo-NMOS level-converting flip-flop (Zhao et al., TVLSI 2009), 1x output driver.

![bs_lcff_cpn_1 layout](bs_lcff_cpn_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 35.52 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V, VDDL 1.8 V |
| size | 35.52 x 4.07 um = 144.5664 um^2 |
| width | 74 sites of 0.48 um |
| LEF class | CORE |
| transistors | 27 (hand-written CDL) |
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
| CLK -> Q | rising_edge | 1.4375 | 1.6801 | 1.2865 | 1.4956 | 0.15592 | 0.17206 | 0.15365 | 0.17108 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| CLK (input) | VDDL | 2.8495e-05 | -0.0051395 | 0.0054406 | 0.0030121 |
| CLK (input) | VPWR | 0.16255 | 0.1621 | 0.23737 | 0.25226 |
| CLK -> Q | VDDL | -0.0044246 | 0.0016587 | -0.0047568 | 0.0019361 |
| CLK -> Q | VPWR | 0.34515 | 0.34325 | 0.28837 | 0.27879 |

### Timing checks

| check | pin | related | tt rise_constraint | ss rise_constraint | tt fall_constraint | ss fall_constraint |
|---|---|---|---|---|---|---|
| setup_rising | D | CLK | -0.1529 | -0.19268 | 0.59195 | 0.70407 |
| hold_rising | D | CLK | 0.40479 | 0.49523 | 1.1575 | 1.3481 |

### Minimum pulse width

| pin | level | tt | ss |
|---|---|---|---|
| CLK | high | 0.65688 | 0.80859 |
| CLK | low | 0.9428 | 1.2404 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| CLK | 0.03674 | 0.038281 |
| D | 0.019318 | 0.019553 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.16699 | 0.1419 |
| VDDL, min over 8 states | -6.245e-09 | -1.249e-08 |
| VDDL, max over 8 states | 6.245e-09 | 1.249e-08 |
| VPWR, min over 8 states | 0.15989 | 0.13419 |
| VPWR, max over 8 states | 0.17634 | 0.15185 |

## Level conversion (proofs)

Not covered by the level-shifting proof benches, which prove combinational cells: a sequential cell; its function with VDDL-swing inputs and a VDDH output is checked by the clocked sequence sign-off on the extracted cell (signoff/seqsim.py). No minimum VDDL has been measured.
