HOOD sleep current bench
* ----------------------------------------------------------------------------------------------------------------------
* sleep.sp : supply current of the sleeping macro, EN low, clock running, rail held at 0 V, logic on kit cells
* ----------------------------------------------------------------------------------------------------------------------
* The macro is built here from its parts, as spice/hood.spice builds hood and hood_core, so that the logic's and the
* power-good block's supplies can be read apart; keep the two alike. EN low holds the sequencer in its reset (the state
* it sleeps in) from the operating point on; the current is averaged over five whole clock cycles after five cycles of
* settling.
.param vdd=1.2
.param kdiv=0.6
.param t_clk=40n t_from=0.21u t_to=0.41u
.csparam vnom={vdd}
.csparam t_from={t_from}
.csparam t_to={t_to}
.csparam t_clk={t_clk}

.include spice/hood.spice
.include build/syn/hood_seq.spice

* Supplies: core, logic, power-good block, and the bench's own buffers
vcore  vdd 0 {vdd}
vlogic vdd_logic vdd 0
vpg    vdd_pg vdd 0
vbench vdd_bench 0 {vdd}
vref   vref_src 0 {0.9*kdiv*vdd}
rref   vref_src vref 10k

* Clock, reset and enable, each through a kit buffer
* A 1 ns source edge into a kit buffer stops the transient with 'timestep too small'; 100 ps edges go through.
vclk    clk_src 0 pulse(0 {vdd} {t_clk/2} 100p 100p {t_clk/2-100p} {t_clk})
xclkbuf clk clk_src vdd_bench 0 sg13g2_buf_2
vrst    rst_src 0 {vdd}
xrstbuf rst_n rst_src vdd_bench 0 sg13g2_buf_1
ven     en_src 0 0
xenbuf  en en_src vdd_bench 0 sg13g2_buf_1

* The analog core, as hood_core: kit buffers, header, clamp core, power-good block
xbuf0   on0 seg_on0 vdd 0 sg13g2_buf_2
xbuf1   on1 seg_on1 vdd 0 sg13g2_buf_2
xbuf2   on2 seg_on2 vdd 0 sg13g2_buf_2
xbuf3   on3 seg_on3 vdd 0 sg13g2_buf_2
xbuf4   on4 seg_on4 vdd 0 sg13g2_buf_2
xbufe   pge pg_en vdd 0 sg13g2_buf_1
xheader vdd 0 vddg on0 on1 on2 on3 on4 hood_header
xesd    vddg_esd 0 hood_esd
xpg     vdd_pg 0 vddg vref pge pg_raw hood_pg

* The logic, and the rail held at 0 V: vhold sinks the header's off-state current
xseq   vdd_logic 0 clk rst_n en pg_raw seg_on0 seg_on1 seg_on2 seg_on3 seg_on4 pg timeout pg_en hood_seq
vprobe vddg vddg_esd 0
vhold  vddg 0 0

.save v(vddg) v(pg) v(timeout) v(pg_en) v(seg_on0) v(seg_on1) v(seg_on2) v(seg_on3) v(seg_on4)
.save i(vcore) i(vlogic) i(vpg) i(vhold)
* ngspice's own solver, not KLU: with KLU the operating point failed every stepping and fell to a transient one that
* ran over 5 minutes at tt; this one finds it by source stepping in some 20 s.
.tran 5n {t_to}

.include benches/meas/sleep.ctl
.end
