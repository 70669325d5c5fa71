* ----------------------------------------------------------------------------------------------------------------------
* mode_powerup.ctl : figures and checks of the mode_powerup bench
* ----------------------------------------------------------------------------------------------------------------------
.control
run
let half = vnom/2
let gate_low = vnom - 0.1

* Supply up
let t_up = t_supply + t_vdd + 200e-9
meas tran vdd_up min v(vdd) from=t_up to=t_stop
let down = vdd_up lt 0.95*vnom

* Rail and clamp
meas tran vrail_peak  max v(vddg)   from=0 to=t_stop
meas tran iclamp_peak max i(vprobe) from=0 to=t_stop
let vrail_peak_mv  = vrail_peak*1e3
let vrail_limit_mv = vrail_limit*1e3
let iclamp_peak_ua = iclamp_peak*1e6

* Header drive during the ramp
let vsg_a = v(vdd) - v(xdut.xcore.xheader.ga)
let vsg_b = v(vdd) - v(xdut.xcore.xheader.gb)
let vsg_1 = v(vdd) - v(xdut.xcore.xheader.g1)
let vsg_2 = v(vdd) - v(xdut.xcore.xheader.g2)
let vsg_3 = v(vdd) - v(xdut.xcore.xheader.g3)
meas tran vsg_a_peak max vsg_a from=0 to=t_stop
meas tran vsg_b_peak max vsg_b from=0 to=t_stop
meas tran vsg_1_peak max vsg_1 from=0 to=t_stop
meas tran vsg_2_peak max vsg_2 from=0 to=t_stop
meas tran vsg_3_peak max vsg_3 from=0 to=t_stop
let vsg_peak = vecmax(vsg_a_peak)
if vsg_b_peak gt vsg_peak
  let vsg_peak = vsg_b_peak
end
if vsg_1_peak gt vsg_peak
  let vsg_peak = vsg_1_peak
end
if vsg_2_peak gt vsg_peak
  let vsg_peak = vsg_2_peak
end
if vsg_3_peak gt vsg_peak
  let vsg_peak = vsg_3_peak
end
let vsg_peak_mv = vsg_peak*1e3

* Logic held in reset
meas tran on0_max max v(xdut.seg_on0) from=0 to=t_stop
meas tran on1_max max v(xdut.seg_on1) from=0 to=t_stop
meas tran on2_max max v(xdut.seg_on2) from=0 to=t_stop
meas tran on3_max max v(xdut.seg_on3) from=0 to=t_stop
meas tran on4_max max v(xdut.seg_on4) from=0 to=t_stop
meas tran pg_max      max v(pg)      from=0 to=t_stop
meas tran timeout_max max v(timeout) from=0 to=t_stop
let ons = (on0_max gt half) + (on1_max gt half) + (on2_max gt half) + (on3_max gt half) + (on4_max gt half)
let outputs = ons + (pg_max gt half) + (timeout_max gt half)

* Every header gate high once the supply is up
meas tran ga_up min v(xdut.xcore.xheader.ga) from=t_up to=t_stop
meas tran gb_up min v(xdut.xcore.xheader.gb) from=t_up to=t_stop
meas tran g1_up min v(xdut.xcore.xheader.g1) from=t_up to=t_stop
meas tran g2_up min v(xdut.xcore.xheader.g2) from=t_up to=t_stop
meas tran g3_up min v(xdut.xcore.xheader.g3) from=t_up to=t_stop
let gates = (ga_up lt gate_low) + (gb_up lt gate_low) + (g1_up lt gate_low) + (g2_up lt gate_low) + (g3_up lt gate_low)

let failures = down + (vrail_peak gt vrail_limit) + outputs + gates

echo "vrail_peak_mv = $&vrail_peak_mv"
echo "vrail_limit_mv = $&vrail_limit_mv"
echo "iclamp_peak_ua = $&iclamp_peak_ua"
echo "vsg_peak_mv = $&vsg_peak_mv"
echo "failures = $&failures"
.endc
