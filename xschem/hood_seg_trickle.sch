v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hood_seg_trickle.sch : trickle segments S0a and S0b with ballasts} 0 -680 0 0 0.4 0.4 {}
T {The wake-up ramp is the 1 nF decap charging through these ballasts. S0a alone must stay at or under 0.8 mA
into a grounded rail at every corner: 1.32 V over (1.81 kohm rppd at bcs, 105 C, plus 80 ohm of PMOS) is 0.70 mA.
Its 2.0 kohm with 1 nF puts the rail near 0.47 V after the 1.0 us before S0b (tt). S0b adds 1.2 kohm in
parallel, 0.75 kohm in all, so the rail goes from 10% to 90% in about 2.2 us at tt.} 0 -640 0 0 0.25 0.25 {}
T {Drivers: three small inverters each, ON high pulls the gate low; the ballast, not the edge, sets the current.} 0 -540 0 0 0.25 0.25 {}
C {iopin.sym} 40 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -450 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 -420 0 0 {name=p3 lab=VDDG}
C {ipin.sym} 40 -390 0 0 {name=p4 lab=ON_A}
C {ipin.sym} 40 -360 0 0 {name=p5 lab=ON_B}
C {opin.sym} 40 -330 0 0 {name=p6 lab=GA}
C {opin.sym} 40 -300 0 0 {name=p7 lab=GB}
T {S0a driver} 120 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -240 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -240 0 0 {name=l1 lab=ON_A}
C {lab_pin.sym} 180 -270 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 180 -240 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 180 -210 0 1 {name=l4 lab=NA1}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -120 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -120 0 0 {name=l5 lab=ON_A}
C {lab_pin.sym} 180 -150 0 1 {name=l6 lab=NA1}
C {lab_pin.sym} 180 -120 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 180 -90 0 1 {name=l8 lab=VSS}
T {minimum inverters, 2/1 um} 120 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -240 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -240 0 0 {name=l9 lab=NA1}
C {lab_pin.sym} 380 -270 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 380 -240 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 380 -210 0 1 {name=l12 lab=NA2}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -120 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -120 0 0 {name=l13 lab=NA1}
C {lab_pin.sym} 380 -150 0 1 {name=l14 lab=NA2}
C {lab_pin.sym} 380 -120 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 380 -90 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -240 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -240 0 0 {name=l17 lab=NA2}
C {lab_pin.sym} 580 -270 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 580 -240 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 580 -210 0 1 {name=l20 lab=GA}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -120 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -120 0 0 {name=l21 lab=NA2}
C {lab_pin.sym} 580 -150 0 1 {name=l22 lab=GA}
C {lab_pin.sym} 580 -120 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 580 -90 0 1 {name=l24 lab=VSS}
T {S0a} 800 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -240 0 0 {name=M7 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 um: 100 ohm on, a twentieth of the ballast} 880 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -240 0 0 {name=l25 lab=GA}
C {lab_pin.sym} 860 -270 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 860 -240 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 860 -210 0 1 {name=l28 lab=SA}
C {sg13g2_pr/rppd.sym} 860 -120 0 0 {name=R1 w=3e-6 l=22.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {3 x 22.5 um, 1.97 kohm at tt; 0.23 mA/um at most} 880 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -150 0 1 {name=l29 lab=SA}
C {lab_pin.sym} 860 -90 0 1 {name=l30 lab=VDDG}
T {S0b driver} 120 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 120 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 120 0 0 {name=l33 lab=ON_B}
C {lab_pin.sym} 180 90 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 180 120 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 180 150 0 1 {name=l36 lab=NB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 240 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 240 0 0 {name=l37 lab=ON_B}
C {lab_pin.sym} 180 210 0 1 {name=l38 lab=NB1}
C {lab_pin.sym} 180 240 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 180 270 0 1 {name=l40 lab=VSS}
T {minimum inverters, 2/1 um} 120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 120 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 120 0 0 {name=l41 lab=NB1}
C {lab_pin.sym} 380 90 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 380 120 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 380 150 0 1 {name=l44 lab=NB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 240 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 240 0 0 {name=l45 lab=NB1}
C {lab_pin.sym} 380 210 0 1 {name=l46 lab=NB2}
C {lab_pin.sym} 380 240 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 380 270 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 120 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 120 0 0 {name=l49 lab=NB2}
C {lab_pin.sym} 580 90 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 580 120 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 580 150 0 1 {name=l52 lab=GB}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 240 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 240 0 0 {name=l53 lab=NB2}
C {lab_pin.sym} 580 210 0 1 {name=l54 lab=GB}
C {lab_pin.sym} 580 240 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 580 270 0 1 {name=l56 lab=VSS}
T {S0b} 800 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 120 0 0 {name=M14 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 um: 100 ohm on, a twelfth of the ballast} 880 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 120 0 0 {name=l57 lab=GB}
C {lab_pin.sym} 860 90 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 860 120 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 860 150 0 1 {name=l60 lab=SB}
C {sg13g2_pr/rppd.sym} 860 240 0 0 {name=R2 w=4e-6 l=17e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {4 x 17 um, 1.12 kohm at tt; 0.2 mA/um at most} 880 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 210 0 1 {name=l61 lab=SB}
C {lab_pin.sym} 860 270 0 1 {name=l62 lab=VDDG}
