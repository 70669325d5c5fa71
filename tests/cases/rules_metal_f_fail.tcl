# ----------------------------------------------------------------------------------------------------------------------
# rules_metal_f_fail.tcl : Metal1 to 5 spaces below the 10 um bound
# ----------------------------------------------------------------------------------------------------------------------
# expect m1_f_violations = 1 0
# expect m2_f_violations = 2 0
# expect m3_f_violations = 3 0
# expect m4_f_violations = 4 0
# expect m5_f_violations = 5 0
# expect m1_e_violations = 0 0
# expect m2_e_violations = 0 0
# expect m5_e_violations = 0 0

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
    {11.0 0.40 20.0 above}
    {10.5 0.50 10.5 below}
    {20.0 0.35 15.0 left}
    {11.0 0.55 12.0 right}
    {12.0 0.45 19.0 above}
}

# One to five rows on Metal1 to 5
foreach {metal x count} {metal1 0 1 metal2 60 2 metal3 120 3 metal4 180 4 metal5 240 5} {
    set y 0
    foreach row [lrange $rows 0 [expr {$count - 1}]] {
        lassign $row width space run side
        pair $metal $x $y $width 20 $space $run $side 1
        set y [expr {$y + 50}]
    }
}
