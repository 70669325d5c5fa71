# ----------------------------------------------------------------------------------------------------------------------
# rules_metal_e_pass.tcl : Metal2 to 5 spaces at the wide-line bounds
# ----------------------------------------------------------------------------------------------------------------------
# expect m2_e_violations = 0 0
# expect m3_e_violations = 0 0
# expect m4_e_violations = 0 0
# expect m5_e_violations = 0 0
# expect m2_f_violations = 0 0
# expect m5_f_violations = 0 0

proc shape {type left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $type
}

foreach {metal x} {metal2 0 metal3 20 metal4 40 metal5 60} {
    # 0.25 um beside 0.5 um over 10 um
    shape $metal $x 0 [expr {$x + 10}] 0.5
    shape $metal $x 0.75 [expr {$x + 10}] 0.95

    # 0.21 um beside exactly 0.39 um
    shape $metal $x 5 [expr {$x + 10}] 5.39
    shape $metal $x 5.6 [expr {$x + 10}] 5.8

    # 0.21 um beside 0.5 um over exactly 1 um
    shape $metal $x 10 [expr {$x + 10}] 10.5
    shape $metal [expr {$x + 9}] 10.71 [expr {$x + 12}] 10.91
}
