HOOD power-good restart bench
* ----------------------------------------------------------------------------------------------------------------------
* pg_on.sp : power-good block asleep, then enabled with the rail over and under the trip
* ----------------------------------------------------------------------------------------------------------------------
* The rail is held at 0.95 VDD, then at 0.85 VDD. PG_EN comes from a kit buffer on the bench supply, low for 2 us and
* then high, so the block starts from its sleeping operating point. The block draws from VDD through Vpg and the
* divider from the rail, so i(Vpg) holds the comparator alone.
.include spice/hood_pg.spice

.param vdd=1.2
.param k=0.6                  $ drawn ratio: TAP three of five units up
.param t_en=2u                $ PG_EN's rising edge at the buffer input
.csparam vnom={vdd}
.csparam t_en={t_en}
.csparam t_end=4u

* supplies and rail
Vsup vdd 0 {vdd}
Vpg vdd vdd_pg 0
Vrail vr 0 {0.95*vdd}
Rsrc vr VDDG 10

* enable, reference, block and its load
Ven en_src 0 PWL(0 0 {t_en} 0 {t_en + 100p} {vdd})
Xen PG_EN en_src vdd 0 sg13g2_buf_1
Vref0 vref0 0 {0.9*k*vdd}
Rref vref0 VREF 10k
Xpg vdd_pg 0 VDDG VREF PG_EN PG_RAW hood_pg
Xload pg_buf PG_RAW vdd 0 sg13g2_buf_1

.save v(VDDG) v(PG_EN) v(PG_RAW) i(Vpg)

.include benches/meas/pg_on.ctl

.end
