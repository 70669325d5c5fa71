# ----------------------------------------------------------------------------------------------------------------------
# rules_tm2_fail.tcl : TopMetal2 spaces below the wide-line bound
# ----------------------------------------------------------------------------------------------------------------------
# expect tm2_br_violations = 2 0
# expect m5_e_violations   = 0 0
# expect m5_f_violations   = 0 0

proc shape {type left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $type
}

# Magic names TopMetal1 and TopMetal2 metal6 and metal7.

# 3 um beside 6 um over 70 um
shape metal7 0 0 70 6
shape metal7 0 9 70 11

# 4 um beside 5.5 um over 51 um
shape metal7 0 30 70 35.5
shape metal7 19 39.5 90 41.5

# The first pair again on TopMetal1 and Metal5
shape metal6 100 0 170 6
shape metal6 100 9 170 11
shape metal5 100 30 170 36
shape metal5 100 39 170 41
