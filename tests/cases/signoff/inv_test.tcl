# Hand-drawn self-tapped LV inverter used only to exercise the sign-off checks.
# usage: CELL=name OUT=/abs/out.gds VARIANT=clean|m1space|nocontact \
#        magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc inv_test.tcl
# Coordinates in um. Row 4.07 um, met1 rails centred on y=0 and y=4.07.
# Pins: A Y (li), VGND VPWR (met1 rails), VNB (li on own ptap), VPB (li on own ntap).
# Variants: m1space = extra met1 shape 0.10 um from the VGND rail (below met1.2);
#           nocontact = the nfet drain licon is left out (LVS must fail).
set cell $::env(CELL)
set variant clean
if {[info exists ::env(VARIANT)]} { set variant $::env(VARIANT) }
drc off
snap internal
load $cell
proc r {type x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $type }
proc lab {name type x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.1um 0 0 0 c $type
}
# wells and diffusions
r nwell   -0.2 1.9  2.96 4.4
r ndiff    0.3 0.5  1.25 1.15
r pdiff    0.3 2.4  1.25 3.4
r psubdiff 1.8 0.5  2.4  1.0
r nsubdiff 1.8 2.65 2.4  3.15
# gate poly and its contact pad
r poly     0.7  0.37 0.85 3.53
r poly     0.22 1.51 0.85 1.84
# li: rails, sources, drain, input, taps
r locali   0.0 -0.085 2.76 0.085
r locali   0.0  3.985 2.76 4.155
r locali   0.3 -0.085 0.63 0.99
r locali   0.3  2.735 0.63 4.155
r locali   0.92 0.66  1.25 3.065
r locali   0.22 1.51  0.55 1.84
r locali   1.935 0.585 2.265 0.915
r locali   1.935 2.735 2.265 3.065
# contacts
r ndiffc   0.38 0.74 0.55 0.91
if {$variant ne "nocontact"} { r ndiffc 1.0 0.74 1.17 0.91 }
r pdiffc   0.38 2.815 0.55 2.985
r pdiffc   1.0  2.815 1.17 2.985
r polycont 0.3  1.59  0.47 1.76
r psubdiffcont 2.015 0.665 2.185 0.835
r nsubdiffcont 2.015 2.815 2.185 2.985
# met1 rails with mcons
r metal1 0.0 -0.24 2.76 0.24
r metal1 0.0  3.83 2.76 4.31
foreach x {0.145 0.605 1.065 1.525 1.985 2.445} {
    set x2 [expr {$x + 0.17}]
    r mcon $x -0.085 $x2 0.085
    r mcon $x  3.985 $x2 4.155
}
if {$variant eq "m1space"} {
    # a met1 strap tied to the drain li, ending 0.10 um above the VGND rail
    r metal1 0.92 0.34 1.25 1.2
    r mcon   1.0  0.9  1.17 1.07
}
lab A    locali 0.385 1.675
lab Y    locali 1.085 2.0
lab VGND metal1 1.38 0.0
lab VPWR metal1 1.38 4.07
lab VNB  locali 2.1 0.62
lab VPB  locali 2.1 3.03
select top cell
gds write $::env(OUT)
quit -noprompt
