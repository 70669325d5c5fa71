Known-answer case of the cdm_core measurement: no clamp gate
* ----------------------------------------------------------------------------------------------------------------------
* cdm_core_no_gate.sp : the core has no N_G net, so the run must fail
* ----------------------------------------------------------------------------------------------------------------------
* expect error
.subckt hood_esd VDDG_ESD VSS
iclamp VDDG_ESD VSS 1
.ends hood_esd
brail  vddg 0 v=pwl(time, 0, 0, 2n, 1.5, 8n, 0)
resr   vddg vdecap 1
rdecap vdecap 0 1
vprobe vddg vddg_esd 0
xesd   vddg_esd 0 hood_esd
.tran 1p 10n 0 10p
.include benches/meas/cdm_core.ctl
.end
