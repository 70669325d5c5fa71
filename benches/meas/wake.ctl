* ----------------------------------------------------------------------------------------------------------------------
* wake.ctl : figures and checks of the wake bench
* ----------------------------------------------------------------------------------------------------------------------
.control
run
let half = vnom/2

* Timing
meas tran t_en_rise  when v(en)=half rise=1
meas tran t_pg_rise  when v(pg)=half rise=1
meas tran t_rail90   when v(vddg)=0.9*vnom rise=1
meas tran t_s1_on    when v(xdut.seg_on2)=half rise=1
meas tran t_s2_on    when v(xdut.seg_on3)=half rise=1
meas tran v_s1_on    find v(vddg) at=t_s1_on
meas tran v_s2_on    find v(vddg) at=t_s2_on
* Leakage can hold an idle rail above 10% at hot corners; the ramp is then timed from enable.
meas tran v_rail_en  find v(vddg) at=t_en_rise
if v_rail_en lt 0.1*vnom
  meas tran t_rail10 when v(vddg)=0.1*vnom rise=1 from=t_en_rise
else
  let t_rail10 = t_en_rise
end
let t_pg_us   = (t_pg_rise - t_en_rise)*1e6
let t_ramp_us = (t_rail90 - t_rail10)*1e6
let vstep_s1_mv = (v_s2_on - v_s1_on)*1e3

* Clamp during the wake-up: from enable to the load
meas tran iclamp_peak  max i(vprobe)                                 from=t_en_rise to=t_load
let lag = v(vddg_esd)-v(xdut.xcore.xesd.n_rc)
meas tran lag_max      max lag                                       from=t_en_rise to=t_load
meas tran vng_peak     max v(xdut.xcore.xesd.n_g)                    from=t_en_rise to=t_load
let iclamp_peak_ma = iclamp_peak*1e3
let lag_max_mv = lag_max*1e3
let vng_peak_mv = vng_peak*1e3

* Clamp at sleep: from enable falling to the end, where the rail's fall couples into the clamp pin
meas tran t_en_fall    when v(en)=half fall=1
meas tran iclamp_sleep max i(vprobe)                                 from=t_en_fall to=t_stop
meas tran vng_sleep    max v(xdut.xcore.xesd.n_g)                    from=t_en_fall to=t_stop
let iclamp_sleep_ua = iclamp_sleep*1e6
let vng_sleep_mv = vng_sleep*1e3

* Checks
meas tran pg_max       max v(pg)      from=t_en_rise to=t_load
meas tran timeout_max  max v(timeout) from=0 to=t_stop
let drop = v(vdd)-v(vddg)
let t_settle = t_load + 200e-9
meas tran drop_max     max drop       from=t_settle to=t_unload
meas tran pg_after     max v(pg)      from=t_check to=t_stop
meas tran on0_after    max v(xdut.seg_on0) from=t_check to=t_stop
meas tran on1_after    max v(xdut.seg_on1) from=t_check to=t_stop
meas tran on2_after    max v(xdut.seg_on2) from=t_check to=t_stop
meas tran on3_after    max v(xdut.seg_on3) from=t_check to=t_stop
meas tran on4_after    max v(xdut.seg_on4) from=t_check to=t_stop
meas tran ga_after     min v(xdut.xcore.xheader.ga) from=t_check to=t_stop
meas tran gb_after     min v(xdut.xcore.xheader.gb) from=t_check to=t_stop
meas tran g1_after     min v(xdut.xcore.xheader.g1) from=t_check to=t_stop
meas tran g2_after     min v(xdut.xcore.xheader.g2) from=t_check to=t_stop
meas tran g3_after     min v(xdut.xcore.xheader.g3) from=t_check to=t_stop
let gate_low = vnom - 0.1
let ons_after = (on0_after gt half) + (on1_after gt half) + (on2_after gt half) + (on3_after gt half) + (on4_after gt half)
let segs_after = ons_after + (ga_after lt gate_low) + (gb_after lt gate_low) + (g1_after lt gate_low) + (g2_after lt gate_low) + (g3_after lt gate_low)
let drop_load_mv = drop_max*1e3
let failures = (pg_max lt half) + (timeout_max gt half) + (drop_max gt 0.030) + (pg_after gt half) + segs_after

echo "t_pg_us = $&t_pg_us"
echo "t_ramp_us = $&t_ramp_us"
echo "iclamp_peak_ma = $&iclamp_peak_ma"
echo "lag_max_mv = $&lag_max_mv"
echo "vng_peak_mv = $&vng_peak_mv"
echo "vstep_s1_mv = $&vstep_s1_mv"
echo "iclamp_sleep_ua = $&iclamp_sleep_ua"
echo "vng_sleep_mv = $&vng_sleep_mv"
echo "drop_load_mv = $&drop_load_mv"
echo "failures = $&failures"
.endc
