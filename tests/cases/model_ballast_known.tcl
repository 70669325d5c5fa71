# Ballast line: a 2.0 kohm ballast whose resistance rises 1%/V, 1.2 V supply. R and A come back; a factor of 2 or a
# current of the wrong sign is far outside the tolerance.
set rows {}
for {set k 0} {$k <= 240} {incr k} {
    set v [expr {0.005 * $k}]
    set vds [expr {1.2 - $v}]
    lappend rows [list $v [expr {$vds / (2000.0 * (1.0 + 0.01 * $vds))}]]
}
write_table $scratch/s0a.dat $rows
lassign [hoodfit::fit_ballast [hoodfit::read_table $scratch/s0a.dat] 1.2] r a worst
near R $r 2000.0 0.001
near A $a 0.01 0.01
near worst_error_pct [expr {$worst + 1.0}] 1.0 0.001
# The same currents drawn out of the rail must not fit
write_table $scratch/s0a_neg.dat [lmap row $rows {list [lindex $row 0] [expr {-[lindex $row 1]}]}]
fails negative_current { hoodfit::fit_ballast [hoodfit::read_table $scratch/s0a_neg.dat] 1.2 }
