HOOD model bench: divider and power-good comparator
* ----------------------------------------------------------------------------------------------------------------------
* cmp.sp : divider ratio and current, the comparator's trip on a slow ramp and its delay on a falling rail
* ----------------------------------------------------------------------------------------------------------------------
* model_inc.spice (written by run.tcl in the run folder) holds the corner's models and the cells.
* As in hood_core: the divider on the rail, the comparator on VDD, VREF = 0.9·k·VDD through 10 kohm, PG_RAW into the
* sequencer's input (no load beyond the cell's own).
.include model_inc.spice
.param kdiv=0.6
.csparam vnom={vdd}

vsup  vdd  0 {vdd}
vrail vddg 0 pwl(0 0 10u {0.85*vdd} 50u {0.95*vdd} 52u {vdd} 54u {vdd})
vref0 vref_src 0 {0.9*kdiv*vdd}
rref  vref_src vref 10k
xpg   vdd 0 vddg vref vdd pg_raw hood_pg

.control
let half = vnom/2

* Trip on the slow ramp (2.7 to 3.3 mV/us at the trip), then the divider with the rail at the supply.
* Figures that later runs use are kept in variables, which outlive the run's plot.
tran 10n 54u 0 0.1u
meas tran t_trip when v(pg_raw)=$&half rise=1
meas tran v_trip find v(vddg) at=t_trip
meas tran v_ref find v(vref) at=t_trip
meas tran i_div find i(vrail) at=53u
meas tran v_tap find v(xpg.tap) at=53u
let r_div = vnom/(-i_div)
let k_div = v_tap/vnom
print v_trip v_ref r_div k_div
set vtrip = "$&v_trip"

* Delay of a fall: held at the supply, then stepped in 1 ns to 50 mV under the trip
let half = vnom/2
let v_dn = $vtrip - 0.05
alter @vrail[pwl] = [ 0 $&vnom 2u $&vnom 2.001u $&v_dn 3u $&v_dn ]
tran 1n 3u 0 1n
meas tran t_pg_fall when v(pg_raw)=$&half fall=1
let t_fall_ns = (t_pg_fall - 2.0005u)*1e9
print t_fall_ns
.endc
.end
