# Logs: a failed measure or an error voids a run, a clean log does not; a figure is the last one printed and must be
# a finite number; the wake-up error is taken against the transistors, the same in both orders of the two times.
set clean "t_wake_us = 2.5\nNote: Simulation executed from .control section\nfailures = 0"
near clean_log [llength [hoodfit::spice_faults $clean]] 0 0
near failed_measure [llength [hoodfit::spice_faults " meas tran t_raw_rise when v(xdut.pg_raw)=0.6 rise=1 failed!"]] 1 0
near error_line [llength [hoodfit::spice_faults "Error: no such vector as v(x)"]] 1 0
near timestep [llength [hoodfit::spice_faults "doAnalyses: TRAN:  Timestep too small; time = 1e-6"]] 1 0
near figure [hoodfit::figure "t_wake_us = 2.0\nt_wake_us = 2.5\nt_wake_us_x = 9" t_wake_us] 2.5 1e-12
fails missing_figure { hoodfit::figure $clean t_pg_us }
fails nan_figure { hoodfit::figure "t_wake_us = nan" t_wake_us }
fails garbled_figure { hoodfit::figure "t_wake_us = 2.5us" t_wake_us }
near error_low [hoodfit::error_pct 2.0 2.2] 9.090909 1e-6
near error_high [hoodfit::error_pct 2.2 2.0] 10.0 1e-6
fails zero_time { hoodfit::error_pct 2.0 0.0 }
fails empty_time { hoodfit::error_pct "" 2.0 }
