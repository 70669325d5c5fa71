* ----------------------------------------------------------------------------------------------------------------------
* iq.ctl : figure of one run of the iq bench, the analog core's or the logic's
* ----------------------------------------------------------------------------------------------------------------------
* The deck counts its part's supply current in vcount and names its part in the variable part: core, or logic with
* its gated clock's node in the variable gclk. It passes t_from, t_to (the window), t_clk (the clock's period) and
* vnom as .csparam. The window must hold whole clock cycles, so that each clock edge's charge counts once a cycle;
* PG must stay high over it; in the logic run the gated clock must stay low, the clock gate shut.
.control
if $?part = 0
  echo "Error: the deck does not name its part (set part = core or logic)"
  quit 1
end
strcmp not_core $part core
strcmp not_logic $part logic
if $not_core ne 0 and $not_logic ne 0
  echo "Error: the part is '$part', not core or logic"
  quit 1
end
if $not_logic eq 0 and $?gclk = 0
  echo "Error: the logic run does not name its gated clock (set gclk = NODE)"
  quit 1
end
let n_cycles = (t_to - t_from)/t_clk
if n_cycles lt 0.999 or abs(n_cycles - floor(n_cycles + 0.5)) gt 1e-6
  echo "Error: the window from $&t_from to $&t_to s is not a whole number of $&t_clk s clock cycles"
  quit 1
end
run
meas tran pg_min min v(pg) from=t_from to=t_to
* An integral, not meas avg: avg runs one time step past its window, which over a few cycles of clock-edge spikes
* reads 2.5% high.
meas tran q_count integ i(vcount) from=t_from to=t_to
let iq_part_ua = -q_count/(t_to - t_from)*1e6
let gclk_max = 0
if $not_logic eq 0
  meas tran gclk_max max v($gclk) from=t_from to=t_to
end
if pg_min lt vnom/2
  echo "Error: PG is not high over the idle window, so the $part run is not idle in ON"
else
  if gclk_max gt vnom/2
    echo "Error: the gated clock runs in the window, so the clock gate is not shut"
  else
    if iq_part_ua le 0
      echo "Error: the $part run draws $&iq_part_ua uA, not a current from its supply"
    else
      echo "iq_{$part}_ua = $&iq_part_ua"
    end
  end
end
.endc
