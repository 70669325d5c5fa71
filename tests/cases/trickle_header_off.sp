Known-answer case of the trickle current measurement: S0a never switched on
* ----------------------------------------------------------------------------------------------------------------------
* trickle_header_off.sp : the control stays low, so the window does not hold S0a on
* ----------------------------------------------------------------------------------------------------------------------
* expect error
.param t_from=300n t_to=400n
.csparam vnom=1.2
.csparam t_from={t_from}
.csparam t_to={t_to}
von0  on0 0 0
vsup  vdd 0 1.2
rs0a  vdd vddg 2k
vrail vddg 0 0
.tran 1n {t_to}
.include benches/meas/trickle_header.ctl
.end
