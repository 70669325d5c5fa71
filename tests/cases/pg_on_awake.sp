Known-answer case of the restart measurement: PG_RAW high from the start, before PG_EN, so the run must fail
* ----------------------------------------------------------------------------------------------------------------------
* pg_on_awake.sp : PG_RAW high from the start, before PG_EN, so the run must fail
* ----------------------------------------------------------------------------------------------------------------------
* expect error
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
Xpg vdd_pg 0 VDDG VREF PG_EN PG_RAW hood_pg ignore_en=1
Xload pg_buf PG_RAW vdd 0 sg13g2_buf_1
.include benches/meas/pg_on.ctl
.end
