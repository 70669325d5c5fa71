# ----------------------------------------------------------------------------------------------------------------------
# rules_supply_split.tcl : as rules_supply_joined, with the VSS bridge's second via left out
# ----------------------------------------------------------------------------------------------------------------------
# expect supply_labels     = 5 0
# expect supply_pieces     = 3 0
# expect supply_violations = 1 0

proc shape {type left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $type
}

proc tag {name type x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $type
}

# Metal from one level to another with the vias between, each inset by its enclosure
proc stack {left bottom right top first last} {
    set inset {0 0.1 0.1 0.1 0.1 0.32 0.5}
    for {set level $first} {$level <= $last} {incr level} {
        shape metal$level $left $bottom $right $top
        if {$level > $first} {
            set gap [lindex $inset [expr {$level - 1}]]
            shape via[expr {$level - 1}] [expr {$left + $gap}] [expr {$bottom + $gap}] [expr {$right - $gap}] \
                [expr {$top - $gap}]
        }
    }
}

proc place {cell x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell
}

# Leaf: a VSS rail on Metal1 and a VDD rail on Metal2
load rules_supply_split_leaf
shape metal1 0 0 10 1
tag VSS metal1 5 0.5
shape metal2 0 4 10 5
tag VDD metal2 5 4.5

# Two leaves 20 um apart; the VSS bridge reaches the second leaf's rail on Metal2 but has no Via1 there, and the two
# rails tie the same substrate, which LVS would join; VDD on TopMetal2 through every via up
load rules_supply_split
place rules_supply_split_leaf 0 0
place rules_supply_split_leaf 20 0
shape metal2 4 -3 26 -2
foreach x {4 24} {
    shape metal2 $x -3 [expr {$x + 2}] 1
}
stack 4 0 6 1 1 2
shape psubdiffcont 1 0.1 2 0.9
foreach x {1 21} {
    stack $x 2 [expr {$x + 4}] 7 2 7
}
shape metal7 0 2 28 7
tag VDD metal7 14 4.5
