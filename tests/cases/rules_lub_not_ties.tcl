# ----------------------------------------------------------------------------------------------------------------------
# rules_lub_not_ties.tcl : diffusion near N+ that is not a tie
# ----------------------------------------------------------------------------------------------------------------------
# expect lu_b_nplus_pieces = 2    0
# expect lu_b_ties         = 1    0
# expect lu_b_far_um       = 30.0 0.02
# expect lu_b_violations   = 2    0

proc shape {type left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $type
}

# Tie
shape psubdiffcont 0 0 2 2

# N+, 30 um away
shape ndiff 30 0 32 2

# Uncontacted P+
shape psubdiff 26 0 28 2

# Contacted N+, 26.3 um away
shape ndiffc 26 4 28 6

# Contacted P+ in NWell
shape nwell 34 -3 41 5
shape pdiffc 36 0 38 2
