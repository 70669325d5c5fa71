* ----------------------------------------------------------------------------------------------------------------------
* cdm_peaks.ctl : the peaks that the cdm and cdm_macro benches share
* ----------------------------------------------------------------------------------------------------------------------
* Runs the deck; benches/meas/cdm.ctl and cdm_macro.ctl include it and add the current at their own probe.
.control
run
meas tran vdecap_max  max v(vdecap)
meas tran vrail_max   max v(vddg)
meas tran vdd_max     max v(vdd)
meas tran vng_max     max v(xdut.xcore.xesd.n_g)
* A failed measure leaves its vector undefined, and each let below then stops the run with an error.
let vdecap_peak_v = vdecap_max
let vrail_peak_v  = vrail_max
let vdd_peak_v    = vdd_max
let vng_peak_v    = vng_max
echo "vdecap_peak_v = $&vdecap_peak_v"
echo "vrail_peak_v = $&vrail_peak_v"
echo "vdd_peak_v = $&vdd_peak_v"
echo "vng_peak_v = $&vng_peak_v"
.endc
