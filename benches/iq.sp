HOOD quiescent current bench
* ----------------------------------------------------------------------------------------------------------------------
* iq.sp : supply current of the enabled, unloaded macro, logic on kit cells
* ----------------------------------------------------------------------------------------------------------------------
* The macro is built here from its two halves, as in hood, so that the logic's supply can be read apart.
.param vdd=1.2
.param kdiv=0.6
.param t_rst=0.1u t_en=0.2u t_from=4.0u t_to=5.0u
.csparam vnom={vdd}
.csparam t_from={t_from}
.csparam t_to={t_to}

.include spice/hood.spice
.include build/syn/hood_seq.spice

* Supplies: core, logic, and the bench's own buffers
vcore  vdd 0 {vdd}
vlogic vdd_logic vdd 0
vbench vdd_bench 0 {vdd}
vref   vref_src 0 {0.9*kdiv*vdd}
rref   vref_src vref 10k

* Clock, reset and enable, each through a kit buffer
* The buffers make the edges. A series resistor into a buffer's gate, or a 1 ns source edge, stopped the transient
* with 'timestep too small' at the clock buffer; 100 ps source edges go through.
vclk    clk_src 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
xclkbuf clk clk_src vdd_bench 0 sg13g2_buf_2
vrst    rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+5n} {vdd})
xrstbuf rst_n rst_src vdd_bench 0 sg13g2_buf_1
ven     en_src 0 pwl(0 0 {t_en} 0 {t_en+5n} {vdd})
xenbuf  en en_src vdd_bench 0 sg13g2_buf_1

* Macro halves and the bench decap
xcore  vdd 0 vddg vddg_esd vref seg_on0 seg_on1 seg_on2 seg_on3 seg_on4 pg_raw hood_core
xseq   vdd_logic 0 clk rst_n en pg_raw seg_on0 seg_on1 seg_on2 seg_on3 seg_on4 pg timeout hood_seq
vprobe vddg vddg_esd 0
resr   vddg vdecap 0.2
cdecap vdecap 0 1n

.save v(pg) v(vddg) i(vcore) i(vlogic)
* The print step caps ngspice's time step. At 5 ns the step grows between clock edges, and the error control still
* resolves each edge: the run takes 12 minutes in place of 19 at a 0.5 ns step, with the same figures to 0.05%.
.tran 5n {t_to}

.include benches/meas/iq.ctl
.end
