# The hand-written CDL: convention, LVS and simulation

Each cell has one CDL per configuration, `cells/<cell>/<cell>.<config>.cdl`, written by hand. It is the
schematic that LVS checks the layout against, and a user simulates it as it is.

## Convention

The kit's: one device line per device or group of parallel fingers, full model names, plain numbers in
um (the kit's combined ngspice library sets `.option scale=1.0u`, and Magic's extraction writes the same
form), parallel fingers as `m=N` with the width of one finger:

    XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15

`nf` is not used. ngspice takes `w` as the total width of all `nf` fingers and netgen ignores `nf`, so
a line with `nf` is one circuit to LVS and another to a simulator: `w=0.65 nf=4` is four fingers of
0.16 um to ngspice (below every model bin of the kit: ngspice stops), one 0.65 um device to netgen.
`border_shift.signoff.netlist.load_cdl` refuses such a line with a one-line error naming file and line,
and also a unit suffix, an unknown parameter, a short model name, and a device line outside `.subckt`.

## LVS: netgen reads the file as committed

`signoff/lvs.py` runs

    netgen -batch lvs "<Magic extraction> <cell>" "cells/<cell>/<cell>.<config>.cdl <cell>" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl <report> -json

with the kit's setup file unmodified and the CDL's own path: nothing is written between the file and
netgen. The CDL is also parsed by our reader (the refusals above, and whether the cell has devices).
netgen does not compare a cell without devices ("has no elements and/or nodes. Not checked."), so for
fill and tap (6 of the 42 views) the extraction's port nets are compared with the CDL's pins instead
(`lvs.compare_passive`: no device, one port net per pin).

The block LVS (`block/checks.py`, `flow/netgen_block_lvs.tcl`) reads one file made of every placed
cell's CDL text, copied line for line. One thing is added: a LEF pin that a CDL lacks (the tap's VPB and
VNB, tied to its rails inside the cell) is appended to that cell's `.subckt` line, so that the routed
netlist's connection to it is legal. A port that no device line names joins nothing, so it cannot
change a device or a connection.

## The CDL simulated beside its extraction

netgen compares what it reads; a simulator may read the same file differently. So every cell's CDL goes
through the same bench as two Magic extractions of its layout (`signoff/schematic_sim.py`, test
`tests/test_signoff_cells.py::test_cdl_simulates_like_its_extraction`, tt):

| netlist | what it has |
|---|---|
| extraction | R+C extraction, as characterization uses: devices, junctions, wiring R and C |
| devices | the LVS extraction: the same devices with their drain/source areas (ad/as/pd/ps), no wiring |
| cdl | the committed CDL: devices only |

Figures, each of which parasitics can only raise: the delay and the output transition of every arc at
the middle table slew and the middle table load (7 fF x the output's drive; the char benches), the
decap's VPWR-VGND capacitance, the tie cell's output resistance 10 % off its rail. Per figure:

    wiring = extraction / devices      what the extraction's wiring adds, measured on the layout itself
    ratio  = extraction / cdl          must lie within [0.98 x wiring, 1.35 x wiring]

The margin is set by what the wiring adds (measured per figure, 1.06-1.73) times what the junctions
add, which the CDL does not list either: 1.011-1.258 measured (delays of bs_lcff_cpn_1 core the
highest; transitions 1.012-1.183; decap and tie 1.000), bound 1.35; the CDL, having neither, is never
the slower one, bound 0.98 for the measurement's resolution (0.8 % on delays). extraction/CDL itself
is 1.07-2.02.

Damaged copies that must fail (`tests/test_damaged.py`, `tests/cases/schematic_sim/`): bs_inv_4 with
XMP1 at half its width (rise arc under 0.98), at double its width (rise arc over 1.35), and with the
four fingers written `w=<finger> nf=4` (ngspice finds no model for the finger; the reader refuses it).

How much the margin sees (`benchmarks/cdl_vs_extraction.py`, reports/cdl_vs_extraction.md): every
device of every CDL, one at a time at half strength (w / 2, or L x 2 where w / 2 is below the kit's
smallest model bin) and at double width. Every device of the inverters, buffers, DCVSL gates and tie
and decap cells at half strength is caught, and most of the shifters'; of the flip-flops only the
devices on the clock-to-Q and reset paths are, since these benches measure no constraint.
