# ----------------------------------------------------------------------------------------------------------------------
# rules_no_cell.tcl : an absent top cell, which must fail
# ----------------------------------------------------------------------------------------------------------------------
# cell absent_top
# expect error has no cell

proc shape {type left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $type
}

shape psubdiffcont 0 0 2 2
shape ndiff 10 0 12 2
