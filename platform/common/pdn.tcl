# PDN of a border-shift block: met1 follow-pin rails (VDD = VDDH, VSS), met4/met5 mesh, and
# VDDL met2 straps over the rows for the VDDL pins of the level-converting cells.
#
# A cell's VDDL pin is a full-height met2 bar centred 1.68 um from its origin (docs/template.md);
# vddl_snap.tcl places each such cell so that bar lies on one of the straps drawn here.
# Strap centres are at 0.24 mod 0.48 from the core origin (a met2 track and a site centre).
# met4 VDD/VSS are 13.44 um apart (a multiple of the 0.48 track), the VDDL straps midway between
# them: pdngen silently drops a met2 strap that would cross the met2 pads of a met1->met4 via stack.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
add_global_connection -net {VDDL} -inst_pattern {.*} -pin_pattern {^VDDL$} -power
global_connect
source [file join [file dirname [info script]] grid.tcl]

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDDL}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins -nets {VDD VSS}
add_pdn_stripe -grid {grid} -layer {met2} -width {0.48} -pitch $bs_vddl_pitch -offset $bs_vddl_offset -nets {VDDL}
add_pdn_stripe -grid {grid} -layer {met4} -width {1.6} -pitch [expr {2 * $bs_vddl_pitch}] -spacing [expr {$bs_vddl_pitch - 1.6}] -offset $bs_met4_offset -nets {VDD VSS}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.6} -pitch {16.28} -offset {4.0} -nets {VDD VSS VDDL}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
add_pdn_connect -grid {grid} -layers {met2 met5}
