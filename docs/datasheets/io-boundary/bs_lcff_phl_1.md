# bs_lcff_phl_1 (io-boundary)

Pulsed half-latch level-converting flip-flop (Ishihara, Sheikh, Nikolic 2004; the PHL

![bs_lcff_phl_1 layout](bs_lcff_phl_1.png)

Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); cell 34.08 x 4.07 um.

| | |
|---|---|
| configuration | io-boundary: VDDH (VPWR) 3.3 V, VDDL 1.8 V |
| size | 34.08 x 4.07 um = 138.7056 um^2 |
| width | 71 sites of 0.48 um |
| LEF class | CORE |
| transistors | 29 (hand-written CDL) |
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
| CLK -> Q | rising_edge | 1.5026 | 1.7376 | 1.4589 | 1.7881 | 0.13104 | 0.14305 | 0.12486 | 0.14101 |

### Internal energy per transition

| arc | supply | tt rise_power | ss rise_power | tt fall_power | ss fall_power |
|---|---|---|---|---|---|
| CLK (input) | VDDL | -0.005191 | -0.0051591 | 0.016123 | 0.016638 |
| CLK (input) | VPWR | 0.28967 | 0.28409 | 0.22575 | 0.23226 |
| CLK -> Q | VDDL | 0.0017189 | 0.0019833 | 0.038947 | 0.040137 |
| CLK -> Q | VPWR | 0.26794 | 0.27384 | 0.21287 | 0.21156 |

### Timing checks

| check | pin | related | tt rise_constraint | ss rise_constraint | tt fall_constraint | ss fall_constraint |
|---|---|---|---|---|---|---|
| setup_rising | D | CLK | -0.264 | -0.29956 | 0.035134 | 0.13612 |
| hold_rising | D | CLK | 1.2981 | 1.5644 | 1.2379 | 1.4009 |

### Minimum pulse width

| pin | level | tt | ss |
|---|---|---|---|
| CLK | high | 0.28345 | 0.33596 |
| CLK | low | 1.1645 | 1.4446 |

### Input capacitance

| pin | tt | ss |
|---|---|---|
| CLK | 0.0095955 | 0.0092953 |
| D | 0.011051 | 0.010673 |

### Leakage

| leakage | tt | ss |
|---|---|---|
| cell_leakage_power (mean over states) | 0.20335 | 0.16511 |
| VDDL, min over 8 states | -0.0081001 | -0.0081 |
| VDDL, max over 8 states | 0.0046176 | -0.0031114 |
| VPWR, min over 8 states | 0.17498 | 0.15042 |
| VPWR, max over 8 states | 0.23141 | 0.18677 |

## Level conversion (proofs)

Not covered by the level-shifting proof benches, which prove combinational cells: a sequential cell; its function with VDDL-swing inputs and a VDDH output is checked by the clocked sequence sign-off on the extracted cell (signoff/seqsim.py). No minimum VDDL has been measured.
