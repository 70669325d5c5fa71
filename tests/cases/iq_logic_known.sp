Known-answer case of the iq measurement: the logic run
* ----------------------------------------------------------------------------------------------------------------------
* iq_logic_known.sp : 3 uA of leakage and 40 fC a clock cycle, gated clock low
* ----------------------------------------------------------------------------------------------------------------------
* 1.2 V over 400 kohm is 3 uA; a 40 uA pulse of 1 ns (flat top) every 40 ns adds 40 fC a cycle, 1 uA. The window
* holds five whole cycles, and starts and ends between pulses.
* expect iq_logic_ua = 4.000 0.005
.param t_from=1.81u t_to=2.01u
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
