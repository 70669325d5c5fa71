Known-answer case of the iq measurement: a window of part of a cycle
* ----------------------------------------------------------------------------------------------------------------------
* iq_part_cycle.sp : 4.5 cycles in the window, so one edge's charge would count or not by its phase; must fail
* ----------------------------------------------------------------------------------------------------------------------
* expect error
.param t_from=1.81u t_to=1.99u
.csparam vnom=1.2
.csparam t_from={t_from}
.csparam t_to={t_to}
.csparam t_clk=40n
vcount vdd_logic 0 1.2
rlogic vdd_logic 0 400k
iedge  vdd_logic 0 pulse(0 40u 20n 10p 10p 0.99n 40n)
vpg    pg 0 pwl(0 0 1u 0 1.005u 1.2)
rpg    pg 0 1meg
vgclk  gclk 0 0
.tran 0.1n 2.01u
.control
set part = logic
set gclk = gclk
.endc
.include benches/meas/iq.ctl
.end
