HOOD header segment against its channel length
* ----------------------------------------------------------------------------------------------------------------------
* header_l.sp : one main segment, 2620 um in fingers of 10 um, at L = 0.13, 0.2, 0.3 and 0.4 um
* ----------------------------------------------------------------------------------------------------------------------
* Run at each corner by `make header-l` (sweeps/header_l.toml); the table takes the drop at ss_hot and the off-state
* current at ff_hot. Both are scaled to the three segments, 7.86 mm as drawn: one segment carries a third of 20 mA, and the
* off-state current is three segments' into a grounded rail. At fixed L, drop x off-current does not depend on width.
.param vdd=1.2
.param iseg={20m/3}
.csparam vnom={vdd}

vdd  vdd 0 {vdd}

* On: gate at VSS, a third of 20 mA drawn from the drain
xon013 d013 0 vdd vdd sg13_lv_pmos w=2620u l=0.13u ng=262 m=1
xon020 d020 0 vdd vdd sg13_lv_pmos w=2620u l=0.2u  ng=262 m=1
xon030 d030 0 vdd vdd sg13_lv_pmos w=2620u l=0.3u  ng=262 m=1
xon040 d040 0 vdd vdd sg13_lv_pmos w=2620u l=0.4u  ng=262 m=1
ion013 d013 0 {iseg}
ion020 d020 0 {iseg}
ion030 d030 0 {iseg}
ion040 d040 0 {iseg}

* Off: gate at VDD, drain held at VSS by a source that reads the current into it
xoff013 r013 vdd vdd vdd sg13_lv_pmos w=2620u l=0.13u ng=262 m=1
xoff020 r020 vdd vdd vdd sg13_lv_pmos w=2620u l=0.2u  ng=262 m=1
xoff030 r030 vdd vdd vdd sg13_lv_pmos w=2620u l=0.3u  ng=262 m=1
xoff040 r040 vdd vdd vdd sg13_lv_pmos w=2620u l=0.4u  ng=262 m=1
vr013 r013 0 0
vr020 r020 0 0
vr030 r030 0 0
vr040 r040 0 0

.save v(vdd) v(d013) v(d020) v(d030) v(d040) i(vr013) i(vr020) i(vr030) i(vr040)
.control
op
let vdrop_mv_013 = (v(vdd) - v(d013))*1e3
let ioff_ua_013 = 3*i(vr013)*1e6
let vdrop_mv_020 = (v(vdd) - v(d020))*1e3
let ioff_ua_020 = 3*i(vr020)*1e6
let vdrop_mv_030 = (v(vdd) - v(d030))*1e3
let ioff_ua_030 = 3*i(vr030)*1e6
let vdrop_mv_040 = (v(vdd) - v(d040))*1e3
let ioff_ua_040 = 3*i(vr040)*1e6
echo "vdrop_mv_013 = $&vdrop_mv_013"
echo "ioff_ua_013 = $&ioff_ua_013"
echo "vdrop_mv_020 = $&vdrop_mv_020"
echo "ioff_ua_020 = $&ioff_ua_020"
echo "vdrop_mv_030 = $&vdrop_mv_030"
echo "ioff_ua_030 = $&ioff_ua_030"
echo "vdrop_mv_040 = $&vdrop_mv_040"
echo "ioff_ua_040 = $&ioff_ua_040"
.endc
.end
