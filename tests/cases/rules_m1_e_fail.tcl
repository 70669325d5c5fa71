# ----------------------------------------------------------------------------------------------------------------------
# rules_m1_e_fail.tcl : Metal1 spaces below the wide-line bound
# ----------------------------------------------------------------------------------------------------------------------
# expect m1_e_violations = 3 0
# expect m1_f_violations = 0 0
# expect m2_e_violations = 1 0
# expect m2_f_violations = 0 0

proc shape {type left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $type
}

# 0.2 um beside 0.5 um over 10 um
shape metal1 0 0 10 0.5
shape metal1 0 0.7 10 0.9

# 0.2 um beside 0.31 um
shape metal1 0 5 10 5.31
shape metal1 0 5.51 10 5.71

# 0.19 um beside 0.5 um over 1.1 um
shape metal1 0 10 10 10.5
shape metal1 8.9 10.69 12 10.89

# 0.23 um beside 0.5 um on Metal2
shape metal2 0 15 10 15.5
shape metal2 0 15.73 10 15.93
