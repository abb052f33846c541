# bs_lcff_cpn_2 (io-boundary)

Clocked-pseudo-NMOS level-converting flip-flop (Zhao et al., TVLSI 2009), 2-finger output driver.

![bs_lcff_cpn_2 layout](bs_lcff_cpn_2.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 44.16 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V, VDDL 1.8 V |
| size | 44.16 x 4.07 um = 179.7312 um^2 |
| width | 92 sites of 0.48 um |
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
Tables are read at their middle point: tt and ss: input slew 0.5, load 0.014. Arcs with a `when` per side-input state show the largest value over those states.

### Delay and output transition

| arc | type | tt cell_rise | ss cell_rise | tt cell_fall | ss cell_fall | tt rise_transition | ss rise_transition | tt fall_transition | ss fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| CLK -> Q | rising_edge | 1.2753 | 1.4732 | 1.0362 | 1.2099 | 0.15252 | 0.166 | 0.1453 | 0.16015 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| CLK (input) | VPWR | 0.0011787 | 0.0025188 | 0.0075008 | 0.0052247 |
| CLK (input) | VDDL | 0.015191 | 0.0088045 | 0.071391 | 0.056587 |
| D (input) (worst of 4 states) | VPWR | 0.01554 | 0.01546 | 0.0018826 | 0.001438 |
| D (input) (worst of 4 states) | VDDL | -0.0053529 | -0.0051786 | 0.053816 | 0.053091 |
| CLK -> Q | VDDL | -0.0088364 | -0.0072831 | -0.0065387 | -0.005478 |
| CLK -> Q | VPWR | 0.49474 | 0.49669 | 0.36024 | 0.36987 |

### Timing checks

| check | pin | related | tt rise_constraint | ss rise_constraint | tt fall_constraint | ss fall_constraint |
|---|---|---|---|---|---|---|
| setup_rising | D | CLK | -0.10732 | -0.14208 | 0.637 | 0.75859 |
| hold_rising | D | CLK | 0.84227 | 1.0122 | 0.96154 | 1.1098 |

### Minimum pulse width

| pin | level | tt | ss |
|---|---|---|---|
| CLK | high | 0.87638 | 1.0097 |
| CLK | low | 1.1874 | 1.491 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| CLK | 0.017586 | 0.017258 |
| D | 0.012376 | 0.012522 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.20665 | 0.18142 |
| VDDL, min over 8 states | -0.010097 | -0.013214 |
| VDDL, max over 8 states | 0.0049537 | 3.727e-05 |
| VPWR, min over 8 states | 0.16079 | 0.15038 |
| VPWR, max over 8 states | 0.27699 | 0.25008 |

## Level conversion (proofs)

Not covered by the level-shifting proof benches, which prove combinational cells: a sequential cell; its function with VDDL-swing inputs and a VDDH output is checked by the clocked sequence sign-off on the extracted cell (signoff/seqsim.py). No minimum VDDL has been measured.
