Known-answer case of the trickle current measurement
* ----------------------------------------------------------------------------------------------------------------------
* trickle_header_known.sp : 0.6 mA into the rail once S0a's control is high
* ----------------------------------------------------------------------------------------------------------------------
* expect is0a_ma = 0.600 0.002
.param t_from=300n t_to=400n
.csparam vnom=1.2
.csparam t_from={t_from}
.csparam t_to={t_to}
von0  on0 0 pwl(0 0 20n 0 20.1n 1.2)
vsup  vdd 0 1.2
rs0a  vdd vddg 2k
vrail vddg 0 0
.tran 1n {t_to}
.include benches/meas/trickle_header.ctl
.end
