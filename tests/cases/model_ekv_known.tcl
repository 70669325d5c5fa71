# EKV: currents drawn from a known transistor come back from the fit within 2% everywhere, from subthreshold to strong
# inversion; a table with no positive current fails.
set ut [expr {8.617333e-5 * 300.15}]
set true {1e-2 0.45 1.35 0.1 1.0 0.05}
set points {}
foreach vds {0.05 0.1 0.3 0.7 1.2} {
    for {set k 0} {$k <= 60} {incr k} {
        set vgs [expr {0.02 * $k}]
        lappend points $vgs $vds [hoodfit::ekv {*}$true $ut $vgs $vds]
    }
}
set fitted [hoodfit::fit_ekv $points $ut]
set worst 0.0
foreach {vgs vds i} $points {
    set worst [expr {max($worst, abs([hoodfit::ekv {*}[lrange $fitted 0 5] $ut $vgs $vds] / $i - 1.0))}]
}
near worst_ratio [expr {1.0 + $worst}] 1.0 0.02
near VT0 [lindex $fitted 1] 0.45 0.05
near n [lindex $fitted 2] 1.35 0.05
fails no_current { hoodfit::fit_ekv [lmap {a b c} $points {list $a $b [expr {-$c}]}] $ut }
