* ----------------------------------------------------------------------------------------------------------------------
* mode_load_ramp.ctl : figures and checks of the mode_load_ramp bench
* ----------------------------------------------------------------------------------------------------------------------
.control
run
let half = vnom/2
let gate_low = vnom - 0.1

* Outcome: PG in time, or a timeout
meas tran t_en_rise   when v(en)=half rise=1
let t_deadline = t_en_rise + 5e-6
meas tran pg_early    max v(pg)      from=t_en_rise to=t_deadline
meas tran timeout_max max v(timeout) from=t_en_rise to=t_stop
let pg_in_time = pg_early gt half
let timed_out  = timeout_max gt half

* S1 against power-good
* The sequencer takes S1 on four high samples of pg_raw, which lie 60 to 180 ns ahead of the S1 edge (synchroniser on
* the falling edge, four rising edges, output register). pg_raw must be high over that span.
meas tran on2_max max v(xdut.seg_on2) from=0 to=t_stop
if on2_max gt half
  meas tran t_s1_on when v(xdut.seg_on2)=half rise=1
  let t_held_from = t_s1_on - 175e-9
  let t_held_to   = t_s1_on - 65e-9
  meas tran pg_raw_held min v(xdut.pg_raw) from=t_held_from to=t_held_to
  let s1_early = pg_raw_held lt half
else
  let s1_early = 0
end

* Clamp and rail
meas tran iclamp_peak max i(vprobe) from=t_en_rise to=t_stop
let t_settled = t_load + 500e-9
meas tran vrail_load  max v(vddg)   from=t_settled to=t_deadline
let iclamp_peak_ma = iclamp_peak*1e3
let vrail_load_mv  = vrail_load*1e3

* Every segment after a timeout
if timed_out
  meas tran t_timeout when v(timeout)=half rise=1 from=t_en_rise
  let t_off = t_timeout + 100e-9
  meas tran on0_after max v(xdut.seg_on0) from=t_off to=t_stop
  meas tran on1_after max v(xdut.seg_on1) from=t_off to=t_stop
  meas tran on2_after max v(xdut.seg_on2) from=t_off to=t_stop
  meas tran on3_after max v(xdut.seg_on3) from=t_off to=t_stop
  meas tran on4_after max v(xdut.seg_on4) from=t_off to=t_stop
  meas tran ga_after  min v(xdut.xcore.xheader.ga) from=t_off to=t_stop
  meas tran gb_after  min v(xdut.xcore.xheader.gb) from=t_off to=t_stop
  meas tran g1_after  min v(xdut.xcore.xheader.g1) from=t_off to=t_stop
  meas tran g2_after  min v(xdut.xcore.xheader.g2) from=t_off to=t_stop
  meas tran g3_after  min v(xdut.xcore.xheader.g3) from=t_off to=t_stop
  meas tran pg_after  max v(pg) from=t_off to=t_stop
  let ons_after  = (on0_after gt half) + (on1_after gt half) + (on2_after gt half) + (on3_after gt half) + (on4_after gt half)
  let segs_after = ons_after + (ga_after lt gate_low) + (gb_after lt gate_low) + (g1_after lt gate_low) + (g2_after lt gate_low) + (g3_after lt gate_low) + (pg_after gt half)
  let t_timeout_us = (t_timeout - t_en_rise)*1e6
  echo "t_timeout_us = $&t_timeout_us"
else
  let segs_after = 0
end
if pg_in_time
  meas tran t_pg_rise when v(pg)=half rise=1 from=t_en_rise
  let t_pg_us = (t_pg_rise - t_en_rise)*1e6
  echo "t_pg_us = $&t_pg_us"
end

let failures = s1_early + ((pg_in_time + timed_out) eq 0) + (iclamp_peak ge 1e-3) + segs_after

echo "pg_in_time = $&pg_in_time"
echo "timed_out = $&timed_out"
echo "iclamp_peak_ma = $&iclamp_peak_ma"
echo "vrail_load_mv = $&vrail_load_mv"
echo "failures = $&failures"
.endc
