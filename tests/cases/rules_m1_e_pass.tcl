# ----------------------------------------------------------------------------------------------------------------------
# rules_m1_e_pass.tcl : Metal1 spaces at the wide-line bounds
# ----------------------------------------------------------------------------------------------------------------------
# expect m1_e_violations = 0 0
# expect m1_f_violations = 0 0
# expect m2_e_violations = 0 0

proc shape {type left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $type
}

# 0.23 um beside 0.5 um over 10 um
shape metal1 0 0 10 0.5
shape metal1 0 0.73 10 0.93

# 0.19 um beside exactly 0.3 um
shape metal1 0 5 10 5.3
shape metal1 0 5.49 10 5.69

# 0.19 um beside 0.5 um over exactly 1 um
shape metal1 0 10 10 10.5
shape metal1 9 10.69 12 10.89
