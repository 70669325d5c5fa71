# The ballast fit's worst error is the largest deviation wherever it stands: a 5% bump at the first point and at the
# last point give the same worst error, and a 1% bump elsewhere does not hide it.
proc table {bump_at} {
    set rows {}
    for {set k 0} {$k <= 236} {incr k} {
        set v [expr {0.005 * $k}]
        set vds [expr {1.2 - $v}]
        set i [expr {$vds / 1000.0}]
        if {$k == $bump_at} { set i [expr {$i * 1.05}] }
        if {$k == 100} { set i [expr {$i * 1.01}] }
        lappend rows [list $v $i]
    }
    return $rows
}
foreach {where k} {first 0 last 236} {
    lassign [hoodfit::fit_ballast [table $k] 1.2] r a worst
    near worst_$where $worst 4.8 0.1
    near r_$where $r 1000.0 0.01
}
