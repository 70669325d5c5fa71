* ----------------------------------------------------------------------------------------------------------------------
* pg_on_stub.spice : ideal stand-ins for hood_pg and the kit buffer, with a known restart
* ----------------------------------------------------------------------------------------------------------------------
* Only for the tests of benches/meas/pg_on.ctl. The ports are those of spice/hood_pg.spice.

* The block: while PG_EN is high, PG_RAW goes to 1.2 V when TAP passes VREF + offset and to 0 V otherwise, through a
* 100 ns RC; while PG_EN is low it goes to v_sleep (ignore_en = 1 leaves PG_EN out). It draws i_off from VDD while
* PG_EN is low and i_on while it is high; the divider draws from the rail.
.subckt hood_pg VDD VSS VDDG VREF PG_EN PG_RAW offset=0 v_sleep=20m ignore_en=0 i_off=2n i_on=1u
rdiv VDDG VSS 1.2meg
btap TAP VSS v=0.6*v(VDDG)
bcmp raw VSS v=(v(PG_EN) > 0.6 || ignore_en > 0.5) ? ((v(TAP) > v(VREF) + offset) ? 1.2 : 0) : v_sleep
rrc  raw PG_RAW 1k
crc  PG_RAW VSS 100p
bsup VDD VSS i=(v(PG_EN) > 0.6) ? i_on : i_off
.ends hood_pg

* The buffer: a unit-gain copy of its input
.subckt sg13g2_buf_1 X A VDD VSS
ebuf X VSS A VSS 1
.ends sg13g2_buf_1
