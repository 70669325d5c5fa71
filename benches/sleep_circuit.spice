* ----------------------------------------------------------------------------------------------------------------------
* sleep_circuit.spice : stimulus and supplies of the sleeping macro, EN low, clock running, logic on kit cells
* ----------------------------------------------------------------------------------------------------------------------
* Included by the sleep benches (benches/sleep.sp, rail held at 0 V; benches/sleep_qod.sp, QOD high and the rail
* free), which set v_qod and the rail. The macro is hood's two halves, spice/hood_core.spice's hood_core and hood_seq
* as the macro places it, the flow's final netlist with its clock tree and hold buffers, joined as spice/hood.spice
* joins them, with the logic on a supply of its own hung off the core's so that its share can be read apart. EN low holds the sequencer in its reset (the state it sleeps in) from the operating
* point on; the current is averaged over five whole clock cycles after five cycles of settling.
.param kdiv=0.6
.param t_clk=40n t_from=0.21u t_to=0.41u csel=0
.csparam vnom={vdd}
.csparam t_from={t_from}
.csparam t_to={t_to}
.csparam t_clk={t_clk}

.include spice/hood.spice
.include build/macro/hood_seq.spice

* Supplies: core, logic, and the bench's own buffers
vcore  vdd 0 {vdd}
vlogic vdd_logic vdd 0
vbench vdd_bench 0 {vdd}
vref   vref_src 0 {0.9*kdiv*vdd}
rref   vref_src vref 10k

* Clock, reset and enable, each through a kit buffer; QOD and CSEL tied
* A 1 ns source edge into a kit buffer stops the transient with 'timestep too small'; 100 ps edges go through.
vclk    clk_src 0 pulse(0 {vdd} {t_clk/2} 100p 100p {t_clk/2-100p} {t_clk})
xclkbuf clk clk_src vdd_bench 0 sg13g2_buf_2
vrst    rst_src 0 {vdd}
xrstbuf rst_n rst_src vdd_bench 0 sg13g2_buf_1
ven     en_src 0 0
xenbuf  en en_src vdd_bench 0 sg13g2_buf_1
vqod    qod 0 {v_qod}
* CSEL tied low (csel = 0) or high (csel = 1): the twin trickle and the second discharge leg are off asleep either way
vcsel   csel 0 {csel*vdd}

* The macro's two halves, as in hood; the sequencer's pins in the final netlist's order, as in spice/hood_macro.spice
xcore  vdd 0 vddg vddg_esd vref seg_on0 seg_on1 seg_on2 seg_on3 seg_on4 pg_raw pg_en dis_on csel hood_core
xseq   vdd_logic 0 clk dis_on en pg pg_en pg_raw qod rst_n timeout seg_on0 seg_on1 seg_on2 seg_on3 seg_on4 hood_seq
vprobe vddg vddg_esd 0

.save v(vddg) v(pg) v(timeout) v(pg_en) v(dis_on) v(seg_on0) v(seg_on1) v(seg_on2) v(seg_on3) v(seg_on4)
.save i(vcore) i(vlogic)
* ngspice's own solver, not KLU: with KLU the operating point failed every stepping and fell to a transient one that
* ran over 5 minutes at tt; this one finds it by source stepping in some 20 s.
.tran 5n {t_to}
