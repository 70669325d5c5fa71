Known-answer case of the iq measurement: PG low
* ----------------------------------------------------------------------------------------------------------------------
* iq_pg_low.sp : PG falls inside the window, so the run must fail
* ----------------------------------------------------------------------------------------------------------------------
* expect error
.param t_from=5.0u t_to=7.0u
.csparam vnom=1.2
.csparam t_from={t_from}
.csparam t_to={t_to}
.csparam t_clk=40n
vcount vdd 0 1.2
rcore  vdd 0 133.3333k
vpg    pg 0 pwl(0 0 1u 0 1.005u 1.2 6u 1.2 6.005u 0)
rpg    pg 0 1meg
.tran 5n 7u
.control
set part = core
.endc
.include benches/meas/iq.ctl
.end
