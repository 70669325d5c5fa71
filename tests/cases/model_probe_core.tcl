# The probe copy of the clamp core: the clamp's gate and rail-side terminal are parted, the inverter is left alone,
# and a core with no clamp, no inverter or no hood_esd fails.
set netlist {* a core
.subckt hood_esd VDDG_ESD VSS
X1 n_rc VSS cap_cmim l=26u w=26u
X2 VDDG_ESD n_rc VSS rhigh l=18u w=0.5u
Xf0 VDDG_ESD n_g VSS VSS sg13_lv_nmos w=1480u l=0.13u ng=296
+ pre_layout=0
Xf2 VSS N_G vddg_esd VSS sg13_lv_nmos w=1520u l=0.13u ng=304
Xf1 n_g n_rc VDDG_ESD VDDG_ESD sg13_lv_pmos w=100u l=0.13u ng=20
Xf4 VSS n_rc n_g VSS sg13_lv_nmos w=30u l=1.5u ng=4
.ends hood_esd
}
set probe [hoodfit::probe_core $netlist]
near ports [regexp -line {^\.subckt hood_esd_probe VDDG_ESD VSS n_rc n_g gc_probe dc_probe$} $probe] 1 0
near clamp_0 [regexp -line {^Xf0 dc_probe gc_probe VSS VSS sg13_lv_nmos w=1480u l=0.13u ng=296 pre_layout=0$} $probe] 1 0
near clamp_2 [regexp -line {^Xf2 VSS gc_probe dc_probe VSS sg13_lv_nmos} $probe] 1 0
near inverter [regexp -line {^Xf1 n_g n_rc VDDG_ESD VDDG_ESD sg13_lv_pmos} $probe] 1 0
near detector [regexp -line {^X2 VDDG_ESD n_rc VSS rhigh} $probe] 1 0
near ends [regexp -line {^\.ends hood_esd_probe$} $probe] 1 0
fails no_clamp { hoodfit::probe_core [regsub -all {n_g VSS VSS|N_G vddg_esd} $netlist {n_x VSS VSS}] }
fails no_inverter { hoodfit::probe_core [regsub -all -line {^Xf[14] .*$} $netlist {}] }
fails no_core { hoodfit::probe_core [string map {hood_esd other} $netlist] }
fails unfinished { hoodfit::probe_core [string map {.ends *} $netlist] }
