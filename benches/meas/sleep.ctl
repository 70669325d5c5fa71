* ----------------------------------------------------------------------------------------------------------------------
* sleep.ctl : figures of the sleep bench
* ----------------------------------------------------------------------------------------------------------------------
* The deck feeds the macro from vcore, the logic through vlogic and the power-good block through vpg, both hung off
* it, and holds the rail at 0 V by vhold. It passes t_from, t_to (the window), t_clk (the clock's period) and vnom as
* .csparam. The window must hold whole clock cycles, so that each clock edge's charge counts once a cycle.
.control
let n_cycles = (t_to - t_from)/t_clk
if n_cycles lt 0.999 or abs(n_cycles - floor(n_cycles + 0.5)) gt 1e-6
  echo "Error: the window from $&t_from to $&t_to s is not a whole number of $&t_clk s clock cycles"
  quit 1
end
run
* Asleep: every segment off, PG, TIMEOUT and PG_EN low, the rail at 0 V
meas tran seg0_max max v(seg_on0) from=t_from to=t_to
meas tran seg1_max max v(seg_on1) from=t_from to=t_to
meas tran seg2_max max v(seg_on2) from=t_from to=t_to
meas tran seg3_max max v(seg_on3) from=t_from to=t_to
meas tran seg4_max max v(seg_on4) from=t_from to=t_to
meas tran pg_max   max v(pg)      from=t_from to=t_to
meas tran to_max   max v(timeout) from=t_from to=t_to
meas tran pge_max  max v(pg_en)   from=t_from to=t_to
meas tran rail_max max v(vddg)    from=t_from to=t_to
meas tran rail_min min v(vddg)    from=t_from to=t_to
* Charges over the window, not meas avg: avg runs one time step past its window, which over a few cycles of
* clock-edge spikes reads some 2% high. vlogic and vpg hang off vcore, so i(vcore) holds all three.
meas tran q_all   integ i(vcore)  from=t_from to=t_to
meas tran q_logic integ i(vlogic) from=t_from to=t_to
meas tran q_pg    integ i(vpg)    from=t_from to=t_to
meas tran q_rail  integ i(vhold)  from=t_from to=t_to
let t_win = t_to - t_from
let sleep_ua        = -q_all/t_win*1e6
let sleep_logic_ua  = -q_logic/t_win*1e6
let sleep_core_ua   = sleep_ua - sleep_logic_ua
let sleep_header_ua = q_rail/t_win*1e6
let sleep_pg_ua     = -q_pg/t_win*1e6
let awake_seg = max(max(max(seg0_max, seg1_max), max(seg2_max, seg3_max)), seg4_max)
let awake = max(max(awake_seg, pg_max), max(to_max, pge_max))
* Each part draws from its supply, and the header leaks from VDD into the rail, never back. The power-good block,
* switched off, draws almost nothing: only a figure more than 1 nA under zero is taken as reversed.
let drawn = min(min(sleep_logic_ua, sleep_core_ua), sleep_header_ua)
if sleep_pg_ua lt -1e-3
  let drawn = sleep_pg_ua
end
if awake gt vnom/2
  echo "Error: a segment, PG, TIMEOUT or PG_EN is high over the window, so the macro is not asleep"
else
  if abs(rail_max) gt 1m or abs(rail_min) gt 1m
    echo "Error: the rail is not held at 0 V over the window"
  else
    if drawn le 0
      echo "Error: a current is reversed: logic $&sleep_logic_ua, core $&sleep_core_ua, header $&sleep_header_ua uA,"
      echo "  power-good $&sleep_pg_ua uA"
    else
      echo "sleep_ua = $&sleep_ua"
      echo "sleep_logic_ua = $&sleep_logic_ua"
      echo "sleep_core_ua = $&sleep_core_ua"
      echo "sleep_header_ua = $&sleep_header_ua"
      echo "sleep_pg_ua = $&sleep_pg_ua"
    end
  end
end
.endc
