# Detector: a 0 to 1.2 V ramp in 2 us through τ(V) = 200 ns + 40 ns/V, integrated finely; the fit gives τ0 and τ1.
# With the detector node leading the rail (a swapped sign) the fit fails.
set rows {}
set vrc 0.0
set h 1e-10
for {set k 0} {$k <= 30000} {incr k} {
    set t [expr {$k * $h}]
    set v [expr {$t < 2e-6 ? 0.6e6 * $t : 1.2}]
    if {$k % 10 == 0} { lappend rows [list $t $v $vrc] }
    set tau [expr {200e-9 + 40e-9 * $v}]
    set vrc [expr {$vrc + $h * ($v - $vrc) / $tau}]
}
lassign [hoodfit::fit_tau $rows 0.1e-6 1.95e-6] tau0 tau1
near tau0 $tau0 200e-9 0.01
near tau1 $tau1 40e-9 0.05
set leading [lmap row $rows {lassign $row t v r; list $t $v [expr {2.0 * $v - $r}]}]
fails leading { hoodfit::fit_tau $leading 0.1e-6 1.95e-6 }
fails outside { hoodfit::fit_tau $rows 3e-6 4e-6 }
