# Main segment: 1.5 ohm near the supply, 0.4 A into a grounded rail's limit; both come back, and a table with no
# grounded rail fails.
set rows {}
for {set k 0} {$k <= 240} {incr k} {
    set v [expr {0.005 * $k}]
    set vds [expr {1.2 - $v}]
    lappend rows [list $v [expr {$vds / (1.5 + $vds / 0.4)}]]
}
lassign [hoodfit::fit_segment $rows 1.2] r_on i_sat
near R_ON $r_on 1.5 0.001
near I_SAT $i_sat 0.4 0.001
fails no_ground { hoodfit::fit_segment [lrange $rows 1 end] 1.2 }
fails sourcing { hoodfit::fit_segment [lmap row $rows {list [lindex $row 0] [expr {-[lindex $row 1]}]}] 1.2 }
