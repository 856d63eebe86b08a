v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BL precharge, off only for word_sel and rel} 0 -700 0 0 0.3 0.3 {}
T {holds the line of unselected words} 60 -520 0 0 0.2 0.2 {}
T {restores 35 fF to 10 mV in 2 ns} 460 -520 0 0 0.2 0.2 {}
T {BLB precharge, off only for word_sel and relw} 800 -700 0 0 0.3 0.3 {}
T {holds the line of unselected words} 860 -520 0 0 0.2 0.2 {}
T {restores 35 fF to 10 mV in 2 ns} 1260 -520 0 0 0.2 0.2 {}
C {ipin.sym} -200 -1000 0 0 {name=p1 lab=word_sel}
C {ipin.sym} -200 -970 0 0 {name=p2 lab=rel}
C {ipin.sym} -200 -940 0 0 {name=p3 lab=relw}
C {iopin.sym} -200 -910 0 0 {name=p4 lab=BL}
C {iopin.sym} -200 -880 0 0 {name=p5 lab=BLB}
C {iopin.sym} -200 -850 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -820 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=word_sel}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=M2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -500 0 0 {name=l6 lab=rel}
C {lab_pin.sym} 420 -470 0 1 {name=l7 lab=BL}
C {lab_pin.sym} 420 -500 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 780 -500 0 0 {name=l10 lab=word_sel}
C {lab_pin.sym} 820 -470 0 1 {name=l11 lab=BLB}
C {lab_pin.sym} 820 -500 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=M4 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 -500 0 0 {name=l14 lab=relw}
C {lab_pin.sym} 1220 -470 0 1 {name=l15 lab=BLB}
C {lab_pin.sym} 1220 -500 0 1 {name=l16 lab=VDD}
