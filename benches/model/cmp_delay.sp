HOOD model bench: power-good comparator's delay
* ----------------------------------------------------------------------------------------------------------------------
* cmp_delay.sp : the comparator's delay on the rail's slope at the trip in the model's wake-up
* ----------------------------------------------------------------------------------------------------------------------
* model_inc.spice (written by run.tcl in the run folder) holds the corner's models and the cells; model_trip.spice
* the trip from cmp.sp (v_trip, V) and the slope of the model's rail as it passes it (s_trip, V/s), which the
* model's wake-up gave with the blocks fitted so far. Same circuit as cmp.sp.
* As in hood_core: the divider on the rail, the comparator on VDD, VREF = 0.9·k·VDD through 10 kohm, PG_RAW into the
* sequencer's input (no load beyond the cell's own).
.include model_inc.spice
.include model_trip.spice
.param kdiv=0.6
.csparam vnom={vdd}
.csparam v_trip={v_trip}
.csparam s_trip={s_trip}

vsup  vdd  0 {vdd}
vrail vddg 0 pwl(0 0 10u {0.85*vdd} 50u {0.95*vdd} 52u {vdd} 54u {vdd})
vref0 vref_src 0 {0.9*kdiv*vdd}
rref  vref_src vref 10k
xpg   vdd 0 vddg vref vdd pg_raw hood_pg

.control
let half = vnom/2

* Delay on the wake-up's slope: held 100 mV under the trip for 2 us, then rising at s_trip
let v_lo = v_trip - 0.1
let t_ramp = 0.2/s_trip
let v_hi = v_lo + 0.2
let t_hi = 2u + t_ramp
let t_end = t_hi + 1u
alter @vrail[pwl] = [ 0 $&v_lo 2u $&v_lo $&t_hi $&v_hi $&t_end $&v_hi ]
tran 1n $&t_end 0 1n
meas tran t_cross when v(vddg)=$&v_trip rise=1
meas tran t_pg_rise when v(pg_raw)=$&half rise=1
let t_rise_ns = (t_pg_rise - t_cross)*1e9
print t_rise_ns

.endc
.end
