# ----------------------------------------------------------------------------------------------------------------------
# rules_metal_f_pass.tcl : Metal1 to 5 spaces at the 10 um bounds
# ----------------------------------------------------------------------------------------------------------------------
# expect m1_f_violations = 0 0
# expect m2_f_violations = 0 0
# expect m3_f_violations = 0 0
# expect m4_f_violations = 0 0
# expect m5_f_violations = 0 0
# expect m1_e_violations = 0 0
# expect m5_e_violations = 0 0

proc shape {type left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $type
}

foreach {metal x} {metal1 0 metal2 40 metal3 80 metal4 120 metal5 160} {
    # 0.65 um beside 11 um over 20 um
    shape $metal $x 0 [expr {$x + 20}] 11
    shape $metal $x 11.65 [expr {$x + 20}] 12.65

    # 0.4 um beside exactly 10 um
    shape $metal $x 20 [expr {$x + 20}] 30
    shape $metal $x 30.4 [expr {$x + 20}] 31.4

    # 0.4 um beside 11 um over exactly 10 um
    shape $metal $x 40 [expr {$x + 20}] 51
    shape $metal [expr {$x + 10}] 51.4 [expr {$x + 25}] 52.4
}
