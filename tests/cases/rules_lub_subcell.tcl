# ----------------------------------------------------------------------------------------------------------------------
# rules_lub_subcell.tcl : ties and N+ placed as subcells
# ----------------------------------------------------------------------------------------------------------------------
# expect lu_b_nplus_pieces = 2    0
# expect lu_b_ties         = 2    0
# expect lu_b_far_um       = 30.0 0.02
# expect lu_b_violations   = 1    0

proc shape {type left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $type
}

proc place {cell x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell
}

# Leaf cells
load rules_lub_subcell_tie
shape psubdiffcont 0 0 2 2
load rules_lub_subcell_nplus
shape ndiff 0 0 2 2

# Ties 38 um apart, N+ 19 um from both and 30 um outside them
load rules_lub_subcell
place rules_lub_subcell_tie 0 0
place rules_lub_subcell_tie 40 0
place rules_lub_subcell_nplus 19 0
place rules_lub_subcell_nplus -30 0
