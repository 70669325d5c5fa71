# Off-state leakage 20 nA·e^(0.8·Vds)·(1 − e^(−Vds/U_T)) at 1.32 V and 105 C comes back; a negative current fails.
set ut [expr {8.617333e-5 * 378.15}]
set rows {}
for {set k 0} {$k <= 264} {incr k} {
    set v [expr {0.005 * $k}]
    set vds [expr {1.32 - $v}]
    lappend rows [list $v [expr {2e-8 * exp(0.8 * $vds) * (1.0 - exp(-$vds / $ut))}]]
}
lassign [hoodfit::fit_leak $rows 1.32 $ut] i0 d
near I0 $i0 2e-8 0.001
near D $d 0.8 0.001
lset rows 20 1 -1e-9
fails negative { hoodfit::fit_leak $rows 1.32 $ut }
