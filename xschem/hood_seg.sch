v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hood_seg.sch : main header segment with its gate driver} 0 -720 0 0 0.4 0.4 {}
T {S1..S3 share 7.86 mm of header at L = 0.3 um, where drop times off-state current stops falling with L
(sweeps/header_l.sp). R_on*W is 6.61 kohm*um at ss_hot (1.08 V, 105 C), so 7.86 mm gives 0.84 ohm and 16.8 mV
at 20 mA: 17 mV of the 20 mV budget, the drawn header's metal takes the rest. Into a grounded rail the three
leak 6.9 uA at ff_hot (1.32 V, 105 C), under 7 uA. Each segment is a third: 2620 um in 262 fingers of 10 um.} 0 -680 0 0 0.25 0.25 {}
T {Driver: three inverters on VDD, so ON high pulls the gate low. The last stage turns the segment on
through a long, narrow NMOS (7.3 pF of gate charge at tt, over 90% of the current in about 85 ns) and off
through a wide PMOS, so a fault opens the header in about 1 ns while a wake-up step stays slow. Turn-off
is the fast path (M1, M4, M5); M2 and M3 only turn the segment on and are off while the lane sleeps, so
they stay small and leak little.} 0 -540 0 0 0.25 0.25 {}
C {iopin.sym} 40 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -330 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 -300 0 0 {name=p3 lab=VDDG}
C {ipin.sym} 40 -270 0 0 {name=p4 lab=ON}
C {opin.sym} 40 -240 0 0 {name=p5 lab=GATE}
T {first stage} 120 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -140 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 um: the fast path; drives 20 um of the second stage} 200 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 -140 0 0 {name=l1 lab=ON}
C {lab_pin.sym} 180 -170 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 180 -140 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 180 -110 0 1 {name=l4 lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -20 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 um: turn-on only; off and leaking while asleep} 200 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 -20 0 0 {name=l5 lab=ON}
C {lab_pin.sym} 180 -50 0 1 {name=l6 lab=N1}
C {lab_pin.sym} 180 -20 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 180 10 0 1 {name=l8 lab=VSS}
T {second stage} 420 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -140 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {6 um: turn-on only, slow by design; off and leaking while asleep} 500 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -140 0 0 {name=l9 lab=N1}
C {lab_pin.sym} 480 -170 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 480 -140 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 480 -110 0 1 {name=l12 lab=N2}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -20 0 0 {name=M4 l=0.13u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {14 um: the fast path; turns the 90 um PMOS on} 500 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -20 0 0 {name=l13 lab=N1}
C {lab_pin.sym} 480 -50 0 1 {name=l14 lab=N2}
C {lab_pin.sym} 480 -20 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 480 10 0 1 {name=l16 lab=VSS}
T {last stage} 760 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -140 0 0 {name=M5 l=0.13u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
T {90 um: turns off 7.3 pF of header gate, the segment in about 1 ns} 840 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -140 0 0 {name=l17 lab=N2}
C {lab_pin.sym} 820 -170 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 820 -140 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 -110 0 1 {name=l20 lab=GATE}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -20 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2/2 um: weak pull-down, the header's turn-on edge of about 100 ns} 840 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -20 0 0 {name=l21 lab=N2}
C {lab_pin.sym} 820 -50 0 1 {name=l22 lab=GATE}
C {lab_pin.sym} 820 -20 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 10 0 1 {name=l24 lab=VSS}
T {header segment} 1140 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -140 0 0 {name=M7 l=0.3u w=2620u ng=262 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2620 um, L = 0.3 um: a third of the 7.86 mm header; n-well on VDD} 1220 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -140 0 0 {name=l25 lab=GATE}
C {lab_pin.sym} 1200 -170 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1200 -140 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1200 -110 0 1 {name=l28 lab=VDDG}
