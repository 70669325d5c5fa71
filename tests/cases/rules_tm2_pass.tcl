# ----------------------------------------------------------------------------------------------------------------------
# rules_tm2_pass.tcl : TopMetal2 spaces at the wide-line bounds
# ----------------------------------------------------------------------------------------------------------------------
# expect tm2_br_violations = 0 0
# expect m5_e_violations   = 0 0

proc shape {type left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $type
}

# Magic names TopMetal1 and TopMetal2 metal6 and metal7.

# 5.5 um beside 6 um over 70 um
shape metal7 0 0 70 6
shape metal7 0 11.5 70 13.5

# 3 um beside exactly 5 um
shape metal7 0 30 70 35
shape metal7 0 38 70 40

# 3 um beside 6 um over exactly 50 um
shape metal7 0 60 70 66
shape metal7 20 69 90 71
