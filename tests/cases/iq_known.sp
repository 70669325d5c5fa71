Known-answer case of the iq measurement: the core run
* ----------------------------------------------------------------------------------------------------------------------
* iq_known.sp : 9 uA from the counted supply over 50 whole cycles, PG high
* ----------------------------------------------------------------------------------------------------------------------
* 1.2 V over 133.333 kohm is 9 uA. The uncounted supply's 30 uA must not show.
* expect iq_core_ua = 9.000 0.005
.param t_from=5.0u t_to=7.0u
.csparam vnom=1.2
.csparam t_from={t_from}
.csparam t_to={t_to}
.csparam t_clk=40n
vcount vdd 0 1.2
vseq   vdd_seq 0 1.2
rcore  vdd 0 133.3333k
rseq   vdd_seq 0 40k
vpg    pg 0 pwl(0 0 1u 0 1.005u 1.2)
rpg    pg 0 1meg
.tran 5n 7u
.control
set part = core
.endc
.include benches/meas/iq.ctl
.end
