* ----------------------------------------------------------------------------------------------------------------------
* cdm_macro.ctl : figures of the cdm_macro bench
* ----------------------------------------------------------------------------------------------------------------------
.include benches/meas/cdm_peaks.ctl

* The probe sits at the macro's VDDG pin and reads all the current into it.
.control
meas tran imacro_max  max i(vprobe)
let imacro_peak_a = imacro_max
echo "imacro_peak_a = $&imacro_peak_a"
.endc
