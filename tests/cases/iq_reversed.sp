Known-answer case of the iq measurement: current into the counted supply
* ----------------------------------------------------------------------------------------------------------------------
* iq_reversed.sp : 9 uA pushed into vcount (a swapped probe), so the run must fail
* ----------------------------------------------------------------------------------------------------------------------
* expect error
.param t_from=5.0u t_to=7.0u
.csparam vnom=1.2
.csparam t_from={t_from}
.csparam t_to={t_to}
.csparam t_clk=40n
vcount vdd 0 1.2
ipush  0 vdd 9u
vpg    pg 0 pwl(0 0 1u 0 1.005u 1.2)
rpg    pg 0 1meg
.tran 5n 7u
.control
set part = core
.endc
.include benches/meas/iq.ctl
.end
