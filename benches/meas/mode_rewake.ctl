* ----------------------------------------------------------------------------------------------------------------------
* mode_rewake.ctl : figures and checks of the mode_rewake bench
* ----------------------------------------------------------------------------------------------------------------------
.control
run
let half = vnom/2
let gate_low = vnom - 0.1

* Enable edges
meas tran t_en_rise when v(en)=half rise=1
meas tran t_en_fall when v(en)=half fall=1
meas tran t_en_wake when v(en)=half rise=2
meas tran vrail_wake find v(vddg) at=t_en_wake

* Asleep between the two wakes
let t_off = t_en_fall + 100e-9
meas tran pg_first  max v(pg) from=t_en_rise to=t_en_wake
meas tran on0_sleep max v(xdut.seg_on0) from=t_off to=t_en_wake
meas tran on1_sleep max v(xdut.seg_on1) from=t_off to=t_en_wake
meas tran on2_sleep max v(xdut.seg_on2) from=t_off to=t_en_wake
meas tran on3_sleep max v(xdut.seg_on3) from=t_off to=t_en_wake
meas tran on4_sleep max v(xdut.seg_on4) from=t_off to=t_en_wake
meas tran ga_sleep  min v(xdut.xcore.xheader.ga) from=t_off to=t_en_wake
meas tran gb_sleep  min v(xdut.xcore.xheader.gb) from=t_off to=t_en_wake
meas tran g1_sleep  min v(xdut.xcore.xheader.g1) from=t_off to=t_en_wake
meas tran g2_sleep  min v(xdut.xcore.xheader.g2) from=t_off to=t_en_wake
meas tran g3_sleep  min v(xdut.xcore.xheader.g3) from=t_off to=t_en_wake
let ons_sleep  = (on0_sleep gt half) + (on1_sleep gt half) + (on2_sleep gt half) + (on3_sleep gt half) + (on4_sleep gt half)
let segs_sleep = ons_sleep + (ga_sleep lt gate_low) + (gb_sleep lt gate_low) + (g1_sleep lt gate_low) + (g2_sleep lt gate_low) + (g3_sleep lt gate_low)

* Second wake: PG within 5 us
let t_deadline = t_en_wake + 5e-6
meas tran pg_second   max v(pg)      from=t_en_wake to=t_deadline
meas tran timeout_max max v(timeout) from=0 to=t_stop
let late = pg_second lt half
if late eq 0
  meas tran t_pg_rise when v(pg)=half rise=1 from=t_en_wake
  let t_pg_us = (t_pg_rise - t_en_wake)*1e6
  echo "t_pg_us = $&t_pg_us"
end

* Clamp over both wakes
meas tran iclamp_peak max i(vprobe) from=t_en_rise to=t_stop
let iclamp_peak_ma = iclamp_peak*1e3

let failures = (pg_first gt half) + segs_sleep + late + (timeout_max gt half) + (iclamp_peak ge 1e-3)

echo "vrail_wake_v = $&vrail_wake"
echo "iclamp_peak_ma = $&iclamp_peak_ma"
echo "failures = $&failures"
.endc
