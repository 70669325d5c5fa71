# A straight edge: cause at 10 ns, 10% at 30 ns and 90% at 90 ns: a 75 ns edge that starts 12.5 ns after the cause.
# Times out of order (a swapped edge, or an edge before its cause) fail.
lassign [hoodfit::fit_edge 10e-9 30e-9 90e-9] delay edge
near delay $delay 12.5e-9 0.001
near edge $edge 75e-9 0.001
fails swapped { hoodfit::fit_edge 10e-9 90e-9 30e-9 }
fails before_cause { hoodfit::fit_edge 40e-9 30e-9 90e-9 }
