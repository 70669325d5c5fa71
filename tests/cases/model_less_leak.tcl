# A trickle segment's own current: a 1.8 kohm ballast beside 7 uA of leakage from the segments held off, which falls
# with the voltage across them as (1 − e^(−Vds/U_T)). Less the leakage, the ballast fits to 1.8 kohm with no error;
# fitted with the leakage in, it reads low and its worst error is near 20% at 20 mV across it.
set ut 0.0295
set on {}
set off {}
for {set k 0} {$k <= 264} {incr k} {
    set v [expr {0.005 * $k}]
    set vds [expr {1.32 - $v}]
    set leak [expr {7e-6 * (1.0 - exp(-$vds / $ut))}]
    lappend on [list $v [expr {$vds / 1800.0 + $leak}]]
    lappend off [list $v $leak]
}
lassign [hoodfit::fit_ballast [hoodfit::less_leak $on $off] 1.32] r a worst
near R $r 1800.0 0.001
near worst_error_pct [expr {$worst + 1.0}] 1.0 0.001
lassign [hoodfit::fit_ballast $on 1.32] r_in a_in worst_in
near worst_error_pct_with_leakage $worst_in 20.0 0.25
# The tables in the other order give the ballast's current drawn out of the rail, which must not fit
fails reversed { hoodfit::fit_ballast [hoodfit::less_leak $off $on] 1.32 }
# Tables of different lengths, or on different rail voltages, must not be subtracted
fails short_table { hoodfit::less_leak $on [lrange $off 0 end-1] }
set shifted [lmap row $off {list [expr {[lindex $row 0] + 0.0025}] [lindex $row 1]}]
fails shifted_voltages { hoodfit::less_leak $on $shifted }
