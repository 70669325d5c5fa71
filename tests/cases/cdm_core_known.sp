Known-answer case of the cdm_core measurement
* ----------------------------------------------------------------------------------------------------------------------
* cdm_core_known.sp : two peaks of each, the higher first
* ----------------------------------------------------------------------------------------------------------------------
* The rail is a PWL; the decap node sits at half of it, through 1 ohm into 1 ohm, so the two figures differ.
* expect vdecap_peak_v = 0.900 0.005
* expect vrail_peak_v  = 1.800 0.005
* expect iclamp_peak_a = 1.900 0.005
* expect vng_peak_v    = 1.700 0.005
.param t_r1=1.5n r_1=1.8 t_r2=3n r_2=1.4 t_r3=5n r_3=1.6 t_r4=8n
.param t_i1=1.5n i_1=1.9 t_i2=3n i_2=1.0 t_i3=5n i_3=1.5 t_i4=8n
.param t_g1=1.5n g_1=1.7 t_g2=3n g_2=1.2 t_g3=5n g_3=1.5 t_g4=8n
.include tests/cases/core_stub.spice
brail  vddg 0 v=pwl(time, 0, 0, {t_r1}, {r_1}, {t_r2}, {r_2}, {t_r3}, {r_3}, {t_r4}, 0)
resr   vddg vdecap 1
rdecap vdecap 0 1
vprobe vddg vddg_esd 0
xesd   vddg_esd 0 hood_esd
.tran 1p 10n 0 10p
.include benches/meas/cdm_core.ctl
.end
