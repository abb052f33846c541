# bs_lcff_cpn_2 (io-boundary)

Clocked-pseudo-NMOS level-converting flip-flop (Zhao et al., TVLSI 2009), 2-finger output driver.

![bs_lcff_cpn_2 layout](bs_lcff_cpn_2.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 45.12 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V, VDDL 1.8 V |
| size | 45.12 x 4.07 um = 183.6384 um^2 |
| width | 94 sites of 0.48 um |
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
| CLK -> Q | rising_edge | 1.308 | 1.5123 | 1.079 | 1.2694 | 0.15923 | 0.17367 | 0.15176 | 0.16785 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| CLK (input) | VDDL | 0.018375 | 0.012575 | 0.062051 | 0.061578 |
| CLK (input) | VPWR | -0.0049786 | -0.0031013 | 0.007741 | 0.0059401 |
| CLK -> Q | VDDL | -0.004892 | -0.0029025 | -0.003588 | -0.0013545 |
| CLK -> Q | VPWR | 0.51797 | 0.50626 | 0.39296 | 0.38474 |

### Timing checks

| check | pin | related | tt rise_constraint | ss rise_constraint | tt fall_constraint | ss fall_constraint |
|---|---|---|---|---|---|---|
| setup_rising | D | CLK | -0.14914 | -0.1922 | 0.54724 | 0.64943 |
| hold_rising | D | CLK | 2.001 | 2.5503 | 1.0518 | 1.3242 |

### Minimum pulse width

| pin | level | tt | ss |
|---|---|---|---|
| CLK | high | 0.44683 | 0.55769 |
| CLK | low | 1.3396 | 1.8239 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| CLK | 0.017932 | 0.018928 |
| D | 0.012755 | 0.012706 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.20622 | 0.18175 |
| VDDL, min over 8 states | -0.010303 | -0.013408 |
| VDDL, max over 8 states | 0.0062611 | -6.6847e-05 |
| VPWR, min over 8 states | 0.16132 | 0.1512 |
| VPWR, max over 8 states | 0.26941 | 0.24968 |

## Level conversion (proofs)

Not covered by the level-shifting proof benches, which prove combinational cells: a sequential cell; its function with VDDL-swing inputs and a VDDH output is checked by the clocked sequence sign-off on the extracted cell (signoff/seqsim.py). No minimum VDDL has been measured.
