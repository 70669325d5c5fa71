# ----------------------------------------------------------------------------------------------------------------------
# rules_lub_near.tcl : N+ 15 um from a tie, diagonally
# ----------------------------------------------------------------------------------------------------------------------
# expect lu_b_nplus_pieces = 1    0
# expect lu_b_ties         = 1    0
# expect lu_b_far_um       = 15.0 0.02
# expect lu_b_violations   = 0    0

proc shape {type left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $type
}

# Tie
shape psubdiffcont 0 0 2 2

# Far corner 12 um across and 9 um up
shape ndiff 11 9 14 11
