# ----------------------------------------------------------------------------------------------------------------------
# rules_lub_ring.tcl : N+ at the centre of a tie ring
# ----------------------------------------------------------------------------------------------------------------------
# expect lu_b_nplus_pieces = 1    0
# expect lu_b_ties         = 1    0
# expect lu_b_far_um       = 26.0 0.02
# expect lu_b_violations   = 1    0

proc shape {type left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $type
}

# Tie ring, 26 um from its centre
shape psubdiffcont -28 -28 28 -26
shape psubdiffcont -28 26 28 28
shape psubdiffcont -28 -26 -26 26
shape psubdiffcont 26 -26 28 26

# N+ at the centre
shape ndiff -1 -1 1 1
