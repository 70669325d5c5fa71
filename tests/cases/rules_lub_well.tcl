# ----------------------------------------------------------------------------------------------------------------------
# rules_lub_well.tcl : N+ in NWell and thick-oxide N+ outside it
# ----------------------------------------------------------------------------------------------------------------------
# expect lu_b_nplus_pieces = 1    0
# expect lu_b_ties         = 1    0
# expect lu_b_far_um       = 18.0 0.02
# expect lu_b_violations   = 0    0

proc shape {type left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $type
}

# Tie
shape psubdiffcont 0 0 2 2

# Thick-oxide N+, 18 um away
shape hvndiff 17 0 20 2

# N+ in NWell, 40 um away
shape nwell 30 -5 50 7
shape ndiff 38 0 42 2

# Uncontacted P+, 60 um away
shape psubdiff 60 0 62 2
