* ----------------------------------------------------------------------------------------------------------------------
* cdm_core.ctl : figures of the cdm_core bench
* ----------------------------------------------------------------------------------------------------------------------
.control
run
meas tran vdecap_max  max v(vdecap)
meas tran vrail_max   max v(vddg)
meas tran iclamp_max  max i(vprobe)
meas tran vng_max     max v(xesd.n_g)
* A failed measure leaves its vector undefined, and each let below then stops the run with an error.
let vdecap_peak_v = vdecap_max
let vrail_peak_v  = vrail_max
let iclamp_peak_a = iclamp_max
let vng_peak_v    = vng_max
echo "vdecap_peak_v = $&vdecap_peak_v"
echo "vrail_peak_v = $&vrail_peak_v"
echo "iclamp_peak_a = $&iclamp_peak_a"
echo "vng_peak_v = $&vng_peak_v"
.endc
