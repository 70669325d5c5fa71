# ----------------------------------------------------------------------------------------------------------------------
# supply_pair.tcl : two labelled leaves joined in a parent, drawn for the supply continuity cases
# ----------------------------------------------------------------------------------------------------------------------
# Sourced by tests/cases/rules_supply_*.tcl in Magic. Each leaf has a VSS rail on Metal1 and a VDD rail on Metal2;
# the parent joins the VSS rails on Metal2 through Via1 (the second Via1 only where asked) and the VDD rails on
# TopMetal2 through every via up, which carries one more VDD label.

# The layout scripts' own helpers: um, rect, stack
source [file join [file dirname [info script]] .. .. layout draw.tcl]

proc tag {name type x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $type
}

proc supply_pair {top second_via} {
    load ${top}_leaf
    rect m1 0 0 10 1
    tag VSS m1 5 0.5
    rect m2 0 4 10 5
    tag VDD m2 5 4.5

    # Two leaves 20 um apart
    load $top
    foreach x {0 20} {
        box [um $x] 0um [um $x] 0um
        getcell ${top}_leaf
    }

    # VSS on Metal2 under both rails
    rect m2 4 -3 26 -2
    foreach x {4 24} {
        rect m2 $x -3 [expr {$x + 2}] 1
        if {$x == 4 || $second_via} { stack $x 0 [expr {$x + 2}] 1 1 2 }
    }

    # VDD up to TopMetal2
    foreach x {1 21} {
        stack $x 2 [expr {$x + 4}] 7 2 7
    }
    rect m7 0 2 28 7
    tag VDD m7 14 4.5
}
