# ----------------------------------------------------------------------------------------------------------------------
# rules_lub_no_tie.tcl : N+ with no tie at all
# ----------------------------------------------------------------------------------------------------------------------
# expect lu_b_nplus_pieces = 1   0
# expect lu_b_ties         = 0   0
# expect lu_b_far_um       = inf 0
# expect lu_b_violations   = 1   0

proc shape {type left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $type
}

shape ndiff 0 0 2 2
shape metal1 0 4 10 5
