HOOD trickle current bench
* ----------------------------------------------------------------------------------------------------------------------
* trickle_header.sp : S0a's current into a grounded rail, the header alone
* ----------------------------------------------------------------------------------------------------------------------
* S0a alone is on, through a kit buffer as in hood_core; the rail is held at 0 V by the probe source, which reads the
* current. The other segments are off, so their leakage (a few uA hot) is in the figure too.
.param vdd=1.2
.param t_on=20n t_from=300n t_to=400n
.csparam vnom={vdd}
.csparam t_from={t_from}
.csparam t_to={t_to}

.include spice/hood_header.spice

* Supply and controls
vdd    vdd 0 {vdd}
von    on_src 0 pwl(0 0 {t_on} 0 {t_on+100p} {vdd})
xbuf0  on0 on_src vdd 0 sg13g2_buf_2
xbuf1  on1 0 vdd 0 sg13g2_buf_2
xbuf2  on2 0 vdd 0 sg13g2_buf_2
xbuf3  on3 0 vdd 0 sg13g2_buf_2
xbuf4  on4 0 vdd 0 sg13g2_buf_2

* Header on a grounded rail
xheader vdd 0 vddg on0 on1 on2 on3 on4 hood_header
vrail   vddg 0 0

.save v(on0) v(xheader.ga) i(vrail)
.tran 1n {t_to}

.include benches/meas/trickle_header.ctl
.end
