* ----------------------------------------------------------------------------------------------------------------------
* trickle_header.ctl : figures of the trickle current bench
* ----------------------------------------------------------------------------------------------------------------------
.control
run
meas tran on_min  min v(on0)       from=t_from to=t_to
meas tran is0a    avg i(vrail)     from=t_from to=t_to
let is0a_ma = is0a*1e3
if on_min lt vnom/2
  echo "Error: S0a's control is not high over the window"
else
  if is0a lt 0
    echo "Error: the current flows out of the rail, so the probe is reversed"
  else
    echo "is0a_ma = $&is0a_ma"
  end
end
.endc
