# bs_lcff_cpn_2 (io-boundary)

Clocked-pseudo-NMOS level-converting flip-flop (Zhao et al., TVLSI 2009), 2-finger output driver.

![bs_lcff_cpn_2 layout](bs_lcff_cpn_2.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 36.48 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V, VDDL 1.8 V |
| size | 36.48 x 4.07 um = 148.4736 um^2 |
| width | 76 sites of 0.48 um |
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
Tables are read at their middle point: tt and ss: input slew 0.5, load 0.014. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 1.4875 | 1.7365 | 1.3478 | 1.5656 | 0.15999 | 0.17667 | 0.16099 | 0.17779 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| CLK (input) | VDDL | -0.0022292 | 0.0007038 | 0.0044591 | 0.00375 |
| CLK (input) | VPWR | 0.16245 | 0.16635 | 0.2342 | 0.24859 |
| CLK -> Q | VDDL | -0.0029768 | -0.0046943 | -0.0029234 | -0.0042616 |
| CLK -> Q | VPWR | 0.38575 | 0.38449 | 0.33119 | 0.31418 |

### Timing checks

| check | pin | related | tt rise_constraint | ss rise_constraint | tt fall_constraint | ss fall_constraint |
|---|---|---|---|---|---|---|
| setup_rising | D | CLK | -0.15853 | -0.19847 | 0.5855 | 0.69443 |
| hold_rising | D | CLK | 0.42743 | 0.52315 | 1.1621 | 1.3517 |

### Minimum pulse width

| pin | level | tt | ss |
|---|---|---|---|
| CLK | high | 0.66272 | 0.81443 |
| CLK | low | 0.9428 | 1.2404 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| CLK | 0.036878 | 0.038034 |
| D | 0.019326 | 0.019311 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.18322 | 0.15413 |
| VDDL, min over 8 states | -6.245e-09 | -1.249e-08 |
| VDDL, max over 8 states | 1.8735e-08 | 1.249e-08 |
| VPWR, min over 8 states | 0.17227 | 0.14552 |
| VPWR, max over 8 states | 0.19896 | 0.16507 |

## Level conversion (proofs)

Not covered by the level-shifting proof benches, which prove combinational cells: a sequential cell; its function with VDDL-swing inputs and a VDDH output is checked by the clocked sequence sign-off on the extracted cell (signoff/seqsim.py). No minimum VDDL has been measured.
