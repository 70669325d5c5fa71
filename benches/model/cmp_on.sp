HOOD model bench: power-good comparator's restart
* ----------------------------------------------------------------------------------------------------------------------
* cmp_on.sp : the comparator's time from PG_EN rising to a settled PG_RAW, the rail held above the trip
* ----------------------------------------------------------------------------------------------------------------------
* model_inc.spice (written by run.tcl in the run folder) holds the corner's models and the cells. Same circuit as
* cmp.sp, with PG_EN driven by a kit buffer as in hood_core. The rail stands at 0.95 VDD, over the trip, so PG_RAW
* settles high; PG_EN rises at 1 us, after 1 us off. In the model, PG_RAW follows the comparator only this long after
* PG_EN rises.
.include model_inc.spice
.param kdiv=0.6
.csparam vnom={vdd}

vsup  vdd  0 {vdd}
vrail vddg 0 {0.95*vdd}
vref0 vref_src 0 {0.9*kdiv*vdd}
rref  vref_src vref 10k
ven   en_src 0 pwl(0 0 1u 0 1.001u {vdd})
xenb  pg_en en_src vdd 0 sg13g2_buf_1
xpg   vdd 0 vddg vref pg_en pg_raw hood_pg

.control
let half = vnom/2
tran 1n 3u 0 1n
meas tran t_en when v(pg_en)=$&half rise=1
meas tran raw_off max v(pg_raw) from=0.2u to=0.99u
meas tran t_raw when v(pg_raw)=$&half rise=1
if raw_off gt half
  echo "Error: PG_RAW is high while PG_EN is low"
else
  let t_on_ns = (t_raw - t_en)*1e9
  print t_on_ns
end
.endc
.end
