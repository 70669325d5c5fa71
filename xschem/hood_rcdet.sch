v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hood_rcdet.sch : RC edge detector of the clamp core} 0 -560 0 0 0.4 0.4 {}
T {N_RC trails the rail by tau_d: 224 ns at tt with the inverter's gate (0.8 pF) on it, 128 ns at ff_hot (res bcs,
rhigh at 105 C, cap bcs) and 332 ns at ss_cold. A 200 ps stress edge leaves N_RC near VSS, so the inverter turns
the clamp on; on a wake-up ramp N_RC lags by the slope times tau_d, 0.09 V at 0.7 V/us at ff_hot.} 0 -520 0 0 0.25 0.25 {}
C {iopin.sym} 40 -420 0 0 {name=p1 lab=VDDG_ESD}
C {iopin.sym} 40 -390 0 0 {name=p2 lab=N_RC}
C {iopin.sym} 40 -360 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 240 -220 0 0 {name=R1 w=0.5e-6 l=18e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {0.5 x 18 um: 58.6 kohm at tt} 260 -250 0 0 0.2 0.2 {}
T {with the cap, tau_d inside 200 to 250 ns at tt} 260 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 -250 0 1 {name=l1 lab=VDDG_ESD}
C {lab_pin.sym} 240 -190 0 1 {name=l2 lab=N_RC}
C {sg13g2_pr/cap_cmim.sym} 540 -220 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 700 -220 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 860 -220 0 0 {name=C3 model=cap_cmim w=26e-6 l=26e-6 spiceprefix=X m=1}
T {3 x 26 x 26 um: 3.0 pF at tt, 4 times the gate load, so a fast edge kicks N_RC up 0.2 V at most} 560 -290 0 0 0.2 0.2 {}
T {Three units, as the kit's MIM generator stops at 30 um a side, with the area of one 45 um square within 0.2%} 560 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -250 0 1 {name=l3 lab=N_RC}
C {lab_pin.sym} 540 -190 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 700 -250 0 1 {name=l5 lab=N_RC}
C {lab_pin.sym} 700 -190 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 860 -250 0 1 {name=l7 lab=N_RC}
C {lab_pin.sym} 860 -190 0 1 {name=l8 lab=VSS}
