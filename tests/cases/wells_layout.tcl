# One tub of 40 um by 30 um with its nwell 0.4 um beyond it, a rectangular
# pwell on VREF and an L-shaped one on inner, each with a tap. WELLS_VARIANT
# untapped adds a third pwell with no tap, stray labels the L-shaped pwell's
# tap stray, and open draws the VREF pwell down to the deep nwell's edge.
set variant [expr {[info exists env(WELLS_VARIANT)] ? $env(WELLS_VARIANT) : "plain"}]
load wells_case -silent

proc area {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc tap {layer x y net} {
    area $layer $x $y [expr {$x + 1}] [expr {$y + 1}]
    box ${x}um ${y}um [expr {$x + 1}]um [expr {$y + 1}]um
    label $net c locali
}

# TUB
area dnwell 0 0 40 30
area nwell -0.4 -0.4 40.4 30.4
tap mvnsubdiffcont 37 27 nc1

# PWELLS
area pwell 5 [expr {$variant eq "open" ? 0 : 5}] 15 12
tap mvpsubdiffcont 6 6 VREF
area pwell 20 5 35 10
area pwell 20 10 26 25
tap mvpsubdiffcont 22 20 [expr {$variant eq "stray" ? "stray" : "inner"}]
if {$variant eq "untapped"} {
    area pwell 5 18 12 26
}

gds write $env(WELLS_GDS)
quit -noprompt
