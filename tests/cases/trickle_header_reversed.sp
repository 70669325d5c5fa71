Known-answer case of the trickle current measurement: a reversed probe
* ----------------------------------------------------------------------------------------------------------------------
* trickle_header_reversed.sp : the probe source drawn the other way round reads the current negative
* ----------------------------------------------------------------------------------------------------------------------
* expect error
.param t_from=300n t_to=400n
.csparam vnom=1.2
.csparam t_from={t_from}
.csparam t_to={t_to}
von0  on0 0 pwl(0 0 20n 0 20.1n 1.2)
vsup  vdd 0 1.2
rs0a  vdd vddg 2k
vrail 0 vddg 0
.tran 1n {t_to}
.include benches/meas/trickle_header.ctl
.end
