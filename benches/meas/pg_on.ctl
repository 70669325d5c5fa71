* ----------------------------------------------------------------------------------------------------------------------
* pg_on.ctl : restart time, sleep current and output level of the restart bench
* ----------------------------------------------------------------------------------------------------------------------
* The deck holds the rail with Vrail over the trip, feeds the block from Vpg, and passes vnom, t_en (PG_EN's edge)
* and t_end as .csparam. PG_RAW counts as low under a tenth of the supply: mid-rail is a failure, as high is.
.control
let half = vnom/2
let low = vnom/10
let failures = 0

* Over the trip: asleep, then enabled
tran 1n $&t_end 0 1n
let t_rise = -1
meas tran t_rise when v(pg_en)=$&half rise=1
let t_raw = -1
meas tran t_raw when v(pg_raw)=$&half rise=last
let raw_end = 0
meas tran raw_end find v(pg_raw) at=$&t_end
let t_from = t_en - 1u
let t_to = t_en - 0.1u
let q_off = 0
meas tran q_off integ i(vpg) from=$&t_from to=$&t_to
let raw_off = 1
meas tran raw_off max v(pg_raw) from=0 to=$&t_to
let i_off_na = q_off/(t_to - t_from)*1e9
let raw_off_mv = raw_off*1e3
let t_pg_on_ns = (t_raw - t_rise)*1e9
if raw_off gt low
  let failures = failures + 1
end
set failed = "$&failures"
set off_na = "$&i_off_na"
set off_mv = "$&raw_off_mv"
set on_ns = "$&t_pg_on_ns"
set rise = "$&t_rise"
set settled = 1
if t_raw le 0 or raw_end lt vnom*0.9
  set settled = 0
end

* Under the trip: asleep, then enabled, PG_RAW low throughout
alter vrail dc = $&vnom*0.85
tran 1n $&t_end 0 1n
let raw_max = 1
meas tran raw_max max v(pg_raw)
let failures = $failed
if raw_max gt low
  let failures = failures + 1
end

if $rise le 0
  echo "Error: PG_EN never rose"
else
  if $settled eq 0
    echo "Error: PG_RAW did not settle high with the rail over the trip"
  else
    if $on_ns le 0
      echo "Error: PG_RAW rose before PG_EN, $on_ns ns"
    else
      if $off_na le 0
        echo "Error: no supply current while PG_EN is low, $off_na nA"
      else
        echo "t_pg_on_ns = $on_ns"
        echo "i_off_na = $off_na"
        echo "raw_off_mv = $off_mv"
        echo "failures = $&failures"
      end
    end
  end
end
.endc
