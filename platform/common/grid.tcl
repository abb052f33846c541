# Positions shared by pdn.tcl (VDDL met2 straps) and tapcell.tcl (taps beside the strap slots), um
# from the core origin. A strap centre is at 0.24 mod 0.48 (a met2 track, a site centre); the
# pitch is 28 sites. met4 VDD/VSS sit at vddl_pitch multiples, the straps midway between them.
set bs_vddl_offset 20.4
set bs_vddl_pitch 13.44
set bs_met4_offset 13.44
# VDDL pin centre from the cell origin (docs/template.md, rules.TEMPLATE.vddl_strap_x)
set bs_vddl_pin_x 1.68
