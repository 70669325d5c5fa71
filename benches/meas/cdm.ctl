* ----------------------------------------------------------------------------------------------------------------------
* cdm.ctl : figures of the cdm bench
* ----------------------------------------------------------------------------------------------------------------------
.include benches/meas/cdm_peaks.ctl

* The probe sits at the clamp core's pin.
.control
meas tran iclamp_max  max i(vprobe)
let iclamp_peak_a = iclamp_max
echo "iclamp_peak_a = $&iclamp_peak_a"
.endc
