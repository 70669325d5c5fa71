HOOD quiescent current bench: the sequencer alone on the kit's cells
* ----------------------------------------------------------------------------------------------------------------------
* logic.sp : supply current of the sequencer in ON, as the macro places it, loaded as in the macro
* ----------------------------------------------------------------------------------------------------------------------
* Run by benches/iq/run.tcl in its run folder, where iq_inc.spice holds the corner's models and the cells. EN rises
* before the first clock edge and pg_raw long before WAIT, so the logic steps from reset through RAMP, one cycle of
* WAIT and the three steps to ON in 43 cycles (1.74 us), and its clock gate shuts one cycle later. The current is
* averaged over five whole cycles from the next one, with PG high and the gated clock (gclk) held low.
.include iq_inc.spice
.include build/macro/hood_seq.spice
* KLU: on the netlist before clock-tree synthesis it took 312 s at tt in place of 409 s with ngspice's own solver, for
* the same figure within 0.06%. reltol 3e-4 in place of the sign-off's 1e-4: at tt the run took 485 s in place of
* 908 s and reads 0.41% high against reltol 3e-5 (10.125 against 10.084 uA; design notes, section 5).
.options klu reltol=3e-4
.param t_clk=40n t_rst=2n t_en=8n t_raw=0.2u t_from=1.81u t_to=2.01u
.csparam vnom={vdd}
.csparam t_from={t_from}
.csparam t_to={t_to}
.csparam t_clk={t_clk}

* Supplies: the logic's, counted, and the bench's
vcount vdd_logic 0 {vdd}
vbench vdd_bench 0 {vdd}

* Clock, reset, enable and pg_raw, each through a kit buffer, as in the core run
vclk    clk_src 0 pulse(0 {vdd} {t_clk/2} 100p 100p {t_clk/2-100p} {t_clk})
xclkbuf clk clk_src vdd_bench 0 sg13g2_buf_2
vrst    rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+5n} {vdd})
xrstbuf rst_n rst_src vdd_bench 0 sg13g2_buf_1
ven     en_src 0 pwl(0 0 {t_en} 0 {t_en+5n} {vdd})
xenbuf  en en_src vdd_bench 0 sg13g2_buf_1
vraw    raw_src 0 pwl(0 0 {t_raw} 0 {t_raw+5n} {vdd})
xrawbuf pg_raw raw_src vdd_bench 0 sg13g2_buf_1

* The logic, the flow's final netlist with its clock tree and hold buffers (the pins in its order, as in
* spice/hood_macro.spice), loaded by the next stage in the macro: hood_core's input buffers
xseq   vdd_logic 0 clk dis_on en pg pg_en pg_raw 0 rst_n timeout seg_on0 seg_on1 seg_on2 seg_on3 seg_on4 hood_seq
xload0 on0 seg_on0 vdd_bench 0 sg13g2_buf_2
xload1 on1 seg_on1 vdd_bench 0 sg13g2_buf_2
xload2 on2 seg_on2 vdd_bench 0 sg13g2_buf_2
xload3 on3 seg_on3 vdd_bench 0 sg13g2_buf_2
xload4 on4 seg_on4 vdd_bench 0 sg13g2_buf_2
xloade pge pg_en   vdd_bench 0 sg13g2_buf_1
xloadd dis dis_on  vdd_bench 0 sg13g2_buf_1

.save v(pg) v(xseq.gclk) i(vcount)
.tran 5n {t_to}

.control
set part = logic
set gclk = xseq.gclk
.endc
.include benches/meas/iq.ctl
.end
