# ----------------------------------------------------------------------------------------------------------------------
# rules_lub_far.tcl : N+ 30 um from a tie, diagonally
# ----------------------------------------------------------------------------------------------------------------------
# expect lu_b_nplus_pieces = 1    0
# expect lu_b_ties         = 1    0
# expect lu_b_far_um       = 30.0 0.02
# expect lu_b_violations   = 1    0

proc shape {type left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $type
}

# Tie
shape psubdiffcont 0 0 2 2

# Far corner 24 um across and 18 um up
shape ndiff 23 18 26 20
