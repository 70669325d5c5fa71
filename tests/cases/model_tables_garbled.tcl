# Tables that can't be read must fail: missing, a word that is not a number, a short row, too few rows, and a
# second vector whose scale differs from the first.
fails missing { hoodfit::read_table $scratch/none.dat }
set fd [open $scratch/word.dat w]
puts $fd "0.0 1.0e-3\n0.1 abc\n0.2 1e-3\n0.3 1e-3\n0.4 1e-3\n0.5 1e-3"
close $fd
fails word { hoodfit::read_table $scratch/word.dat }
set fd [open $scratch/short.dat w]
puts $fd "0.0 1.0e-3\n0.1\n0.2 1e-3\n0.3 1e-3\n0.4 1e-3\n0.5 1e-3"
close $fd
fails short_row { hoodfit::read_table $scratch/short.dat }
write_table $scratch/few.dat {{0 1} {1 2} {2 3}}
fails few_rows { hoodfit::read_table $scratch/few.dat }
set fd [open $scratch/scale.dat w]
foreach t {0 1 2 3 4 5} { puts $fd "$t 1.0 [expr {$t + 0.5}] 2.0" }
close $fd
fails two_scales { hoodfit::read_table $scratch/scale.dat 2 }
write_table $scratch/good.dat {{0 1 5} {1 2 6} {2 3 7} {3 4 8} {4 5 9}}
set rows [hoodfit::read_table $scratch/good.dat 2]
near second_vector [lindex $rows 3 2] 8.0 1e-9
