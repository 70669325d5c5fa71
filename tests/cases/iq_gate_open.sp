Known-answer case of the iq measurement: the clock gate open
* ----------------------------------------------------------------------------------------------------------------------
* iq_gate_open.sp : the gated clock runs in the logic run's window, so the run must fail
* ----------------------------------------------------------------------------------------------------------------------
* expect error
.param t_from=1.81u t_to=2.01u
.csparam vnom=1.2
.csparam t_from={t_from}
.csparam t_to={t_to}
.csparam t_clk=40n
vcount vdd_logic 0 1.2
rlogic vdd_logic 0 400k
vpg    pg 0 pwl(0 0 1u 0 1.005u 1.2)
rpg    pg 0 1meg
vgclk  gclk 0 pulse(0 1.2 20n 100p 100p 19.9n 40n)
.tran 1n 2.01u
.control
set part = logic
set gclk = gclk
.endc
.include benches/meas/iq.ctl
.end
