Known-answer case of the restart measurement: PG_RAW rises under the trip
* ----------------------------------------------------------------------------------------------------------------------
* pg_on_glitch.sp : PG_RAW rises under the trip
* ----------------------------------------------------------------------------------------------------------------------
* The stub trips 50 mV low at TAP, so PG_RAW also rises with the rail at 0.85 VDD (TAP 36 mV under VREF).
* expect t_pg_on_ns = 67.6  1.0
* expect failures   = 1     0.1
.param vdd=1.2
.param k=0.6
.param t_en=2u
.csparam vnom={vdd}
.csparam t_en={t_en}
.csparam t_end=4u
.include tests/cases/pg_on_stub.spice

Vsup vdd 0 {vdd}
Vpg vdd vdd_pg 0
Vrail vr 0 {0.95*vdd}
Rsrc vr VDDG 10
Ven en_src 0 PWL(0 0 {t_en} 0 {t_en + 100p} {vdd})
Xen PG_EN en_src vdd 0 sg13g2_buf_1
Vref0 vref0 0 {0.9*k*vdd}
Rref vref0 VREF 10k
Xpg vdd_pg 0 VDDG VREF PG_EN PG_RAW hood_pg offset=-50m
Xload pg_buf PG_RAW vdd 0 sg13g2_buf_1
.include benches/meas/pg_on.ctl
.end
