# The inverter's switching point: from a transfer table, where the output falls through half the rail; from fitted
# transistors, at half the rail for a matched pair and above it when the PMOS is the stronger (a swapped pair would
# put it below). A pair that can't switch fails.
set rows {}
for {set k 0} {$k <= 100} {incr k} {
    set vrc [expr {0.01 * $k}]
    lappend rows [list $vrc [expr {1.0 / (1.0 + exp(($vrc - 0.62) / 0.02))}]]
}
near table [hoodfit::switching_point $rows 1.0] 0.62 0.002
fails never { hoodfit::switching_point [lmap row $rows {list [lindex $row 0] 1.0}] 1.0 }
set ut [expr {8.617333e-5 * 300.15}]
set device {1e-4 0.35 1.3 0.05 1.0 0.1}
near matched [hoodfit::model_switching_point $device $device 1.2 $ut] 0.6 0.001
set strong {4e-4 0.35 1.3 0.05 1.0 0.1}
set up [hoodfit::model_switching_point $strong $device 1.2 $ut]
near stronger_pmos [expr {$up > 0.62 && $up < 0.8}] 1 0
fails no_pmos { hoodfit::model_switching_point {1e-30 0.35 1.3 0.05 1.0 0.1} $device 1.2 $ut }
