* ----------------------------------------------------------------------------------------------------------------------
* mode_fault_on.ctl : figures and checks of a rail fault in ON
* ----------------------------------------------------------------------------------------------------------------------
.control
run
let half = vnom/2
let gate_low = vnom - 0.1
* The trip may lie anywhere within 27 mV of 0.9 VDD, so a rail inside that window may either trip or stay in ON.
let trip = 0.9*vnom
let trip_window = 0.027

* ON before the fault
meas tran t_en_rise when v(en)=half rise=1
meas tran t_en_fall when v(en)=half fall=1
meas tran pg_before find v(pg) at=t_fault
let not_on = pg_before lt half

* Timeout
meas tran timeout_max max v(timeout) from=t_fault to=t_en_fall
let timed_out = timeout_max gt half
if timed_out
  meas tran t_timeout when v(timeout)=half rise=1 from=t_fault
else
  let t_timeout = t_stop
end

* Rail under the fault, header whole
* The span ends 300 ns after the fault, or at an earlier timeout, so that every segment is still on over it.
let t_rail_from = t_fault + 20e-9
let t_rail_to   = t_fault + 300e-9
if t_timeout lt t_rail_to
  let t_rail_to = t_timeout - 1e-9
end
meas tran vrail_fault min v(vddg) from=t_rail_from to=t_rail_to
let margin_mv = (vrail_fault - trip)*1e3

* Header current
* The supply current is the header's, to within the few uA of the comparator and the idle drivers.
let iheader = -i(vsup)
let above   = iheader gt 0.1
meas tran iheader_peak max   iheader from=t_fault to=t_stop
meas tran t_above      integ above   from=t_fault to=t_stop
meas tran q_header     integ iheader from=t_fault to=t_stop
let iheader_peak_ma = iheader_peak*1e3
let t_above_ns      = t_above*1e9
let q_header_nc     = q_header*1e9

* FAULT, or the macro staying in ON
if timed_out
  meas tran pg_raw_min min v(xdut.pg_raw) from=t_fault to=t_timeout
  * Eight low samples, with the two-flop synchroniser and the output register: 8 to 11 cycles of 40 ns.
  if pg_raw_min lt half
    meas tran t_pg_raw_fall when v(xdut.pg_raw)=half fall=1 from=t_fault
    let t_filter_ns = (t_timeout - t_pg_raw_fall)*1e9
    let filter_off  = (t_filter_ns lt 320) + (t_filter_ns gt 440)
    let unprompted  = 0
  else
    let t_pg_raw_fall = t_timeout
    let t_filter_ns   = 0
    let filter_off    = 0
    let unprompted    = 1
  end
  let t_detect_ns = (t_pg_raw_fall - t_fault)*1e9
  let t_trip_ns   = (t_timeout - t_fault)*1e9
  let false_trip  = vrail_fault gt trip + trip_window

  * Every segment off, TIMEOUT held and PG low until EN falls
  let t_off  = t_timeout + 100e-9
  let t_held = t_timeout + 10e-9
  meas tran on0_fault max v(xdut.seg_on0) from=t_off to=t_en_fall
  meas tran on1_fault max v(xdut.seg_on1) from=t_off to=t_en_fall
  meas tran on2_fault max v(xdut.seg_on2) from=t_off to=t_en_fall
  meas tran on3_fault max v(xdut.seg_on3) from=t_off to=t_en_fall
  meas tran on4_fault max v(xdut.seg_on4) from=t_off to=t_en_fall
  meas tran ga_fault  min v(xdut.xcore.xheader.ga) from=t_off to=t_en_fall
  meas tran gb_fault  min v(xdut.xcore.xheader.gb) from=t_off to=t_en_fall
  meas tran g1_fault  min v(xdut.xcore.xheader.g1) from=t_off to=t_en_fall
  meas tran g2_fault  min v(xdut.xcore.xheader.g2) from=t_off to=t_en_fall
  meas tran g3_fault  min v(xdut.xcore.xheader.g3) from=t_off to=t_en_fall
  meas tran timeout_held min v(timeout) from=t_held to=t_en_fall
  meas tran pg_fault     max v(pg)      from=t_held to=t_en_fall
  let ons_fault  = (on0_fault gt half) + (on1_fault gt half) + (on2_fault gt half) + (on3_fault gt half) + (on4_fault gt half)
  let segs_fault = ons_fault + (ga_fault lt gate_low) + (gb_fault lt gate_low) + (g1_fault lt gate_low) + (g2_fault lt gate_low) + (g3_fault lt gate_low)
  let in_mode = unprompted + filter_off + false_trip + segs_fault + (timeout_held lt half) + (pg_fault gt half)
else
  * A rail that stayed above the trip window must leave the macro in ON.
  meas tran pg_min min v(pg) from=t_fault to=t_en_fall
  let missed = vrail_fault lt trip - trip_window
  let in_mode = missed + (pg_min lt half)
end

* After EN falls
let t_clear = t_en_fall + 100e-9
meas tran timeout_after max v(timeout) from=t_clear to=t_stop
meas tran pg_after      max v(pg)      from=t_clear to=t_stop
meas tran on0_after max v(xdut.seg_on0) from=t_clear to=t_stop
meas tran on1_after max v(xdut.seg_on1) from=t_clear to=t_stop
meas tran on2_after max v(xdut.seg_on2) from=t_clear to=t_stop
meas tran on3_after max v(xdut.seg_on3) from=t_clear to=t_stop
meas tran on4_after max v(xdut.seg_on4) from=t_clear to=t_stop
meas tran ga_after  min v(xdut.xcore.xheader.ga) from=t_clear to=t_stop
meas tran gb_after  min v(xdut.xcore.xheader.gb) from=t_clear to=t_stop
meas tran g1_after  min v(xdut.xcore.xheader.g1) from=t_clear to=t_stop
meas tran g2_after  min v(xdut.xcore.xheader.g2) from=t_clear to=t_stop
meas tran g3_after  min v(xdut.xcore.xheader.g3) from=t_clear to=t_stop
let ons_after  = (on0_after gt half) + (on1_after gt half) + (on2_after gt half) + (on3_after gt half) + (on4_after gt half)
let segs_after = ons_after + (ga_after lt gate_low) + (gb_after lt gate_low) + (g1_after lt gate_low) + (g2_after lt gate_low) + (g3_after lt gate_low)
let asleep = (timeout_after gt half) + (pg_after gt half) + segs_after

let failures = not_on + in_mode + asleep

echo "timed_out = $&timed_out"
if timed_out
  echo "t_detect_ns = $&t_detect_ns"
  echo "t_filter_ns = $&t_filter_ns"
  echo "t_trip_ns = $&t_trip_ns"
end
echo "vrail_fault_v = $&vrail_fault"
echo "margin_mv = $&margin_mv"
echo "iheader_peak_ma = $&iheader_peak_ma"
echo "t_above_ns = $&t_above_ns"
echo "q_header_nc = $&q_header_nc"
echo "failures = $&failures"
.endc
