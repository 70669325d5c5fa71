* ----------------------------------------------------------------------------------------------------------------------
* core_stub.spice : ideal stand-in for hood_esd, known stress waveforms
* ----------------------------------------------------------------------------------------------------------------------
* Only for the tests of benches/meas/cdm_core.ctl. The clamp's current at the probe and N_G follow PWLs of the
* case's parameters; the rail is driven by the case itself.

.subckt hood_esd VDDG_ESD VSS
iclamp VDDG_ESD VSS pwl(0 0 {t_i1} {i_1} {t_i2} {i_2} {t_i3} {i_3} {t_i4} 0)
vng n_g 0 pwl(0 0 {t_g1} {g_1} {t_g2} {g_2} {t_g3} {g_3} {t_g4} 0)
.ends hood_esd
