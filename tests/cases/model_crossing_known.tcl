# Crossings, interpolated: a rise through 0.5 at t = 2.5 and a fall at 6.5; the sense matters, and a level that is
# never crossed fails.
set rows {{0 0 1} {1 0.2 1} {2 0.4 1} {3 0.6 1} {4 0.8 1} {5 1.0 0.8} {6 1.0 0.6} {7 1.0 0.4} {8 1.0 0.2}}
near rise [hoodfit::crossing $rows 1 0.5 rise] 2.5 1e-9
near fall [hoodfit::crossing $rows 2 0.5 fall] 6.5 1e-9
near rise_from [hoodfit::crossing $rows 1 0.9 rise 1.5] 4.5 1e-9
fails wrong_sense { hoodfit::crossing $rows 1 0.5 fall }
fails never { hoodfit::crossing $rows 1 1.5 rise }
