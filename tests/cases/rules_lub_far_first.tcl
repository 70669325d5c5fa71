# ----------------------------------------------------------------------------------------------------------------------
# rules_lub_far_first.tcl : two N+ islands, the far one first
# ----------------------------------------------------------------------------------------------------------------------
# expect lu_b_nplus_pieces = 2    0
# expect lu_b_ties         = 1    0
# expect lu_b_far_um       = 25.0 0.02
# expect lu_b_violations   = 1    0

proc shape {type left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $type
}

# Far island, 25 um below left
shape ndiff -20 -15 -18 -13

# Tie
shape psubdiffcont 0 0 2 2

# Near island, 10 um above right
shape ndiff 8 6 10 8
