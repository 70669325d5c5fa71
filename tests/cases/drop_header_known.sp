Known-answer case of the header drop bench
* ----------------------------------------------------------------------------------------------------------------------
* drop_header_known.sp : the bench's circuit on a header of five known resistances
* ----------------------------------------------------------------------------------------------------------------------
* Each control closes its segment when high; all five on make 0.8 ohm, which drops 16 mV at 20 mA. The decap
* settles in a few ns, well before the average from 1 to 2 us.
* expect vdrop_mv     = 16.0 0.05
* expect vdrop_max_mv = 16.0 0.05
.subckt hood_header VDD VSS VDDG SEG_ON0 SEG_ON1 SEG_ON2 SEG_ON3 SEG_ON4
bs0 VDD VDDG i=v(VDD,VDDG)*(v(SEG_ON0) > 0.6 ? 1/20 : 1e-9)
bs1 VDD VDDG i=v(VDD,VDDG)*(v(SEG_ON1) > 0.6 ? 1/5 : 1e-9)
bs2 VDD VDDG i=v(VDD,VDDG)*(v(SEG_ON2) > 0.6 ? 1/3 : 1e-9)
bs3 VDD VDDG i=v(VDD,VDDG)*(v(SEG_ON3) > 0.6 ? 1/3 : 1e-9)
bs4 VDD VDDG i=v(VDD,VDDG)*(v(SEG_ON4) > 0.6 ? 1/3 : 1e-9)
.ends hood_header
vdd     vdd 0 1.2
von     seg_on 0 1.2
xheader vdd 0 vddg seg_on seg_on seg_on seg_on seg_on hood_header
resr    vddg vdecap 0.2
cdecap  vdecap 0 1n
iload   vddg 0 20m
.tran 1n 2u
.include benches/meas/drop.ctl
.end
