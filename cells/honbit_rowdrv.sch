v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WL gate and driver} 0 -700 0 0 0.3 0.3 {}
T {nand pull-up, on when idle} 60 -520 0 0 0.2 0.2 {}
T {nand pull-up, on when idle} 360 -520 0 0 0.2 0.2 {}
T {strobe next to the output} 60 -270 0 0 0.2 0.2 {}
T {stacked, off when idle} 60 -70 0 0 0.2 0.2 {}
T {L=0.25u: off when idle, cuts leakage} 660 -520 0 0 0.2 0.2 {}
T {min L, on when idle} 660 -270 0 0 0.2 0.2 {}
T {RWL gate and driver} 1200 -700 0 0 0.3 0.3 {}
T {nand pull-up, on when idle} 1260 -520 0 0 0.2 0.2 {}
T {nand pull-up, on when idle} 1560 -520 0 0 0.2 0.2 {}
T {strobe next to the output} 1260 -270 0 0 0.2 0.2 {}
T {stacked, off when idle} 1260 -70 0 0 0.2 0.2 {}
T {L=0.25u: off when idle, cuts leakage} 1860 -520 0 0 0.2 0.2 {}
T {min L, on when idle} 1860 -270 0 0 0.2 0.2 {}
C {ipin.sym} -200 -1000 0 0 {name=p1 lab=row_sel}
C {ipin.sym} -200 -970 0 0 {name=p2 lab=wlen}
C {ipin.sym} -200 -940 0 0 {name=p3 lab=rwlen}
C {opin.sym} -200 -910 0 0 {name=p4 lab=WL}
C {opin.sym} -200 -880 0 0 {name=p5 lab=RWL}
C {iopin.sym} -200 -850 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -820 0 0 {name=p7 lab=VWL}
C {iopin.sym} -200 -790 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=row_sel}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=wlb}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -500 0 0 {name=l6 lab=wlen}
C {lab_pin.sym} 320 -470 0 1 {name=l7 lab=wlb}
C {lab_pin.sym} 320 -500 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l9 lab=wlb}
C {lab_pin.sym} -20 -250 0 0 {name=l10 lab=wlen}
C {lab_pin.sym} 20 -220 0 1 {name=l11 lab=wln}
C {lab_pin.sym} 20 -250 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l13 lab=wln}
C {lab_pin.sym} -20 -50 0 0 {name=l14 lab=row_sel}
C {lab_pin.sym} 20 -20 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=M5 l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l17 lab=VWL}
C {lab_pin.sym} 580 -500 0 0 {name=l18 lab=wlb}
C {lab_pin.sym} 620 -470 0 1 {name=l19 lab=WL}
C {lab_pin.sym} 620 -500 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=M6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l21 lab=WL}
C {lab_pin.sym} 580 -250 0 0 {name=l22 lab=wlb}
C {lab_pin.sym} 620 -220 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -250 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=M7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1180 -500 0 0 {name=l26 lab=row_sel}
C {lab_pin.sym} 1220 -470 0 1 {name=l27 lab=rwlb}
C {lab_pin.sym} 1220 -500 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=M8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1480 -500 0 0 {name=l30 lab=rwlen}
C {lab_pin.sym} 1520 -470 0 1 {name=l31 lab=rwlb}
C {lab_pin.sym} 1520 -500 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -250 0 0 {name=M9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l33 lab=rwlb}
C {lab_pin.sym} 1180 -250 0 0 {name=l34 lab=rwlen}
C {lab_pin.sym} 1220 -220 0 1 {name=l35 lab=rwln}
C {lab_pin.sym} 1220 -250 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=M10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 1 {name=l37 lab=rwln}
C {lab_pin.sym} 1180 -50 0 0 {name=l38 lab=row_sel}
C {lab_pin.sym} 1220 -20 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 -50 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=M11 l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1780 -500 0 0 {name=l42 lab=rwlb}
C {lab_pin.sym} 1820 -470 0 1 {name=l43 lab=RWL}
C {lab_pin.sym} 1820 -500 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -250 0 0 {name=M12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 1 {name=l45 lab=RWL}
C {lab_pin.sym} 1780 -250 0 0 {name=l46 lab=rwlb}
C {lab_pin.sym} 1820 -220 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1820 -250 0 1 {name=l48 lab=VSS}
