* ----------------------------------------------------------------------------------------------------------------------
* mode_short.ctl : figures and checks of the mode_short bench
* ----------------------------------------------------------------------------------------------------------------------
.control
run
let half = vnom/2
let gate_low = vnom - 0.1

* Timeout
meas tran t_en_rise   when v(en)=half rise=1
meas tran timeout_max max v(timeout) from=t_en_rise to=t_stop
if timeout_max gt half
  meas tran t_timeout when v(timeout)=half rise=1 from=t_en_rise
  let missed = 0
else
  let t_timeout = t_stop - 200e-9
  let missed = 1
end
let t_timeout_us = (t_timeout - t_en_rise)*1e6
let t_off = t_timeout + 100e-9

* Supply current
meas tran isup_peak  max v(isup_avg) from=t_en_rise to=t_stop
let isup_now = -i(vsup)
meas tran isup_spike max isup_now    from=t_en_rise to=t_stop
let isup_peak_ma  = isup_peak*1e3
let isup_spike_ma = isup_spike*1e3
let isup_bound_ma = isup_bound*1e3

* Main segments over the whole run
meas tran on2_max  max v(xdut.seg_on2) from=0 to=t_stop
meas tran on3_max  max v(xdut.seg_on3) from=0 to=t_stop
meas tran on4_max  max v(xdut.seg_on4) from=0 to=t_stop
meas tran g1_min   min v(xdut.xcore.xheader.g1) from=0 to=t_stop
meas tran g2_min   min v(xdut.xcore.xheader.g2) from=0 to=t_stop
meas tran g3_min   min v(xdut.xcore.xheader.g3) from=0 to=t_stop
meas tran pg_max   max v(pg) from=0 to=t_stop
let mains = (on2_max gt half) + (on3_max gt half) + (on4_max gt half)
let mains = mains + (g1_min lt gate_low) + (g2_min lt gate_low) + (g3_min lt gate_low)

* Every segment after the timeout
meas tran on0_after max v(xdut.seg_on0) from=t_off to=t_stop
meas tran on1_after max v(xdut.seg_on1) from=t_off to=t_stop
meas tran ga_after  min v(xdut.xcore.xheader.ga) from=t_off to=t_stop
meas tran gb_after  min v(xdut.xcore.xheader.gb) from=t_off to=t_stop
let trickles = (on0_after gt half) + (on1_after gt half) + (ga_after lt gate_low) + (gb_after lt gate_low)

let failures = missed + (isup_peak gt isup_bound) + mains + (pg_max gt half) + trickles

echo "t_timeout_us = $&t_timeout_us"
echo "isup_peak_ma = $&isup_peak_ma"
echo "isup_bound_ma = $&isup_bound_ma"
echo "isup_spike_ma = $&isup_spike_ma"
echo "failures = $&failures"
.endc
