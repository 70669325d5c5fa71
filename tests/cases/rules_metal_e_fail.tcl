# ----------------------------------------------------------------------------------------------------------------------
# rules_metal_e_fail.tcl : Metal2 to 5 spaces below the wide-line bound
# ----------------------------------------------------------------------------------------------------------------------
# expect m1_e_violations = 0 0
# expect m2_e_violations = 1 0
# expect m3_e_violations = 2 0
# expect m4_e_violations = 3 0
# expect m5_e_violations = 4 0
# expect m2_f_violations = 0 0
# expect m5_f_violations = 0 0

proc shape {type left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $type
}

# Wide line along x or y from (x, y), with a narrow line on one side over the run
proc pair {metal x y width length space run side narrow} {
    set start [expr {$length - $run}]
    set end [expr {$length + 2}]
    switch $side {
        above {
            shape $metal $x $y [expr {$x + $length}] [expr {$y + $width}]
            set edge [expr {$y + $width + $space}]
            shape $metal [expr {$x + $start}] $edge [expr {$x + $end}] [expr {$edge + $narrow}]
        }
        below {
            shape $metal $x $y [expr {$x + $length}] [expr {$y + $width}]
            set edge [expr {$y - $space}]
            shape $metal [expr {$x + $start}] [expr {$edge - $narrow}] [expr {$x + $end}] $edge
        }
        left {
            shape $metal $x $y [expr {$x + $width}] [expr {$y + $length}]
            set edge [expr {$x - $space}]
            shape $metal [expr {$edge - $narrow}] [expr {$y + $start}] $edge [expr {$y + $end}]
        }
        right {
            shape $metal $x $y [expr {$x + $width}] [expr {$y + $length}]
            set edge [expr {$x + $width + $space}]
            shape $metal $edge [expr {$y + $start}] [expr {$edge + $narrow}] [expr {$y + $end}]
        }
    }
}

# Width, space, run and side of each row
set rows {
    {0.40 0.22 5.0  above}
    {0.50 0.20 1.1  below}
    {1.00 0.23 10.0 left}
    {2.00 0.15 3.0  right}
}

# One to four rows on Metal2 to 5
foreach {metal x count} {metal2 0 1 metal3 30 2 metal4 60 3 metal5 90 4} {
    set y 0
    foreach row [lrange $rows 0 [expr {$count - 1}]] {
        lassign $row width space run side
        pair $metal $x $y $width 10 $space $run $side 0.2
        set y [expr {$y + 20}]
    }
}
