HOOD clamp core charged-device-like stress bench
* ----------------------------------------------------------------------------------------------------------------------
* cdm_core.sp : the clamp core alone under the 2 A, 200 ps-rise pulse
* ----------------------------------------------------------------------------------------------------------------------
* As cdm.sp, with only the clamp core on the bench decap, so the drawn core is judged by itself. The core's current
* is read at the probe between the rail and VDDG_ESD.
.param t_pulse=1n t_stop=15n

.include spice/hood_esd.spice

* Stress: 100 V open circuit behind 50 ohm, 2 A into a short
vstress stress_src 0 pulse(0 100 {t_pulse} 200p 200p 5n 1)
rstress stress_src vddg 50

* Rail: bench decap with its ESR, probe to the clamp core's pin
resr   vddg vdecap 0.2
cdecap vdecap 0 1n
vprobe vddg vddg_esd 0

xesd   vddg_esd 0 hood_esd

.save v(vddg) v(vdecap) i(vprobe) v(xesd.n_g)
* 10 ps steps at most, for the 200 ps edge
.tran 1p {t_stop} 0 10p

.include benches/meas/cdm_core.ctl
.end
