# ----------------------------------------------------------------------------------------------------------------------
# rules_no_layers.tcl : poly only, no checked layer, which must fail
# ----------------------------------------------------------------------------------------------------------------------
# expect error has no Activ

proc shape {type left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $type
}

shape poly 0 0 0.13 5
