# ----------------------------------------------------------------------------------------------------------------------
# rules_lub_no_nplus.tcl : ties and P+ with no N+
# ----------------------------------------------------------------------------------------------------------------------
# expect lu_b_nplus_pieces = 0 0
# expect lu_b_ties         = 1 0
# expect lu_b_far_um       = 0 0
# expect lu_b_violations   = 0 0

proc shape {type left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $type
}

shape psubdiffcont 0 0 2 2
shape psubdiff 40 0 42 2
