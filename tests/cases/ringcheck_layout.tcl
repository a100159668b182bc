# Two nfets, A at the left and B at the right, each with its gate labelled
# and a ptap ring 0.5 um wide whose inner edge stands 1 um from the gate.
# RING_VARIANT changes A's ring: gap_side cuts one contact pitch out of a
# side, gap_corner cuts a corner, ntap draws it as ntap in an nwell,
# wrong_net labels it OTHER, block_only removes it and draws a ring 10 um
# out around both devices, and one_missing removes only B's ring.
# nested_swapped labels A's ring OTHER and adds a ring labelled VSS 0.5 um
# outside it.
set variant [expr {[info exists env(RING_VARIANT)] ? $env(RING_VARIANT) : "plain"}]
load ring_case -silent

proc area {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc erase_area {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}
proc net_label {layer x1 y1 x2 y2 net} {
    area $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
}

# The ring's inner box, width 0.5 um, with a contact and a labelled li pad
proc ring {diff contact x1 y1 x2 y2 net} {
    set w 0.5
    area $diff [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1
    area $diff [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}]
    area $diff [expr {$x1 - $w}] $y1 $x1 $y2
    area $diff $x2 $y1 [expr {$x2 + $w}] $y2
    area $contact [expr {$x1 + 1.0}] [expr {$y1 - 0.335}] [expr {$x1 + 1.17}] [expr {$y1 - 0.165}]
    net_label locali [expr {$x1 + 0.9}] [expr {$y1 - 0.45}] [expr {$x1 + 1.27}] [expr {$y1 - 0.05}] $net
}

proc device {name x y} {
    area mvnmos $x $y [expr {$x + 4}] [expr {$y + 1}]
    net_label poly [expr {$x + 1}] [expr {$y + 1}] [expr {$x + 3}] [expr {$y + 1.5}] $name
}

device A 10 10
device B 30 10

# RINGS
switch -- $variant {
    ntap {
        area nwell 7 7 17 14.5
        ring mvnsubdiff mvnsubdiffcont 9 9 15 12.5 VSS
    }
    block_only {
        ring mvpsubdiff mvpsubdiffcont -1 -1 45 23.5 VSS
    }
    wrong_net {
        ring mvpsubdiff mvpsubdiffcont 9 9 15 12.5 OTHER
    }
    nested_swapped {
        ring mvpsubdiff mvpsubdiffcont 9 9 15 12.5 OTHER
        ring mvpsubdiff mvpsubdiffcont 8 8 16 13.5 VSS
    }

    default {
        ring mvpsubdiff mvpsubdiffcont 9 9 15 12.5 VSS
    }
}
if {$variant ne "one_missing" && $variant ne "block_only"} {
    ring mvpsubdiff mvpsubdiffcont 29 9 35 12.5 VSS
}
switch -- $variant {
    gap_side {
        erase_area mvpsubdiff 12 12.5 12.34 13
    }
    gap_corner {
        erase_area mvpsubdiff 14.8 12.3 15.5 13
        erase_area mvpsubdiff 15 12.3 15.5 12.5
    }
}

gds write $env(RING_GDS)
quit -noprompt
