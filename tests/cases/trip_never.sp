Known-answer case of the trip measurement: no trip
* ----------------------------------------------------------------------------------------------------------------------
* trip_never.sp : the reference lies above the highest tap, so the run must fail
* ----------------------------------------------------------------------------------------------------------------------
* expect error
.param vdd=1.2
.param k=0.6
.param rsrc=10
.csparam vddc={vdd}
.csparam kc={k}

.subckt hood_div VDDG TAP VSS
rdiv VDDG VSS 400k
btap TAP VSS v=0.6*v(VDDG)
.ends hood_div

.subckt hood_pgcmp VDD VSS TAP VREF PG_EN PG_RAW
rbias VDD VSS 600k
bcmp raw VSS v=(v(TAP) > v(VREF) + 3m && v(PG_EN) > 0.6) ? 1.2 : 0
rrc raw PG_RAW 1k
crc PG_RAW VSS 100p
.ends hood_pgcmp

Vsup vdd 0 {vdd}
Vicmp vdd vdd_cmp 0
Vrail vr 0 PWL(0 0 10u {0.85*vdd} 50u {0.95*vdd} 52u {vdd} 56u {vdd})
Rsrc vr VDDG {rsrc}
Xdiv VDDG TAP 0 hood_div
Vref0 vref0 0 {0.9*vdd}
Rref vref0 VREF 10k
Xcmp vdd_cmp 0 TAP VREF vdd PG_RAW hood_pgcmp
.include benches/meas/trip.ctl
.end
