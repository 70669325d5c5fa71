HOOD power-good trip bench
* ----------------------------------------------------------------------------------------------------------------------
* trip.sp : power-good trip point on a slow rising rail
* ----------------------------------------------------------------------------------------------------------------------
* The rail reaches 0.85 VDD in 10 us, then crosses the trip at 2.7 to 3.3 mV/us: the comparator's lag adds about 1 mV.
* It then sits at VDD for the currents in operation. A second run steps the rail from 100 mV under the trip to 10 mV
* over it at TAP, for the delay.

.param vdd=1.2
.param k=0.6                 $ drawn ratio: TAP three of five units up
.param rsrc=10                $ rail source resistance
.include spice/hood_pg.spice
.csparam vddc={vdd}
.csparam kc={k}

* supplies and rail
Vsup vdd 0 {vdd}
Vicmp vdd vdd_cmp 0           $ comparator current: the block's VDD feeds the comparator alone
Vrail vr 0 PWL(0 0 10u {0.85*vdd} 50u {0.95*vdd} 52u {vdd} 56u {vdd})
Rsrc vr VDDG {rsrc}

* reference, power-good block (divider and comparator) and its load; the comparator enabled by a kit buffer, as in
* operation
Vref0 vref0 0 {0.9*k*vdd}
Rref vref0 VREF 10k
Xen PG_EN vdd vdd 0 sg13g2_buf_1
Xpg vdd_cmp 0 VDDG VREF PG_EN PG_RAW hood_pg
Xload pg_buf PG_RAW vdd 0 sg13g2_buf_1

.save v(VDDG) v(PG_RAW) i(Vrail) i(Vicmp)

.include benches/meas/trip.ctl

.end
