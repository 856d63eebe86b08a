v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up enable} 0 -1300 0 0 0.3 0.3 {}
T {nand pull-up, on when idle} 60 -1120 0 0 0.2 0.2 {}
T {nand pull-up, on when idle} 360 -1120 0 0 0.2 0.2 {}
T {stacked, off when idle} 60 -870 0 0 0.2 0.2 {}
T {stacked, off when idle} 60 -670 0 0 0.2 0.2 {}
T {data inverter} 1200 -1300 0 0 0.3 0.3 {}
T {long L against leakage, data is early} 1260 -1120 0 0 0.2 0.2 {}
T {least leaking width, data is early} 1260 -870 0 0 0.2 0.2 {}
T {pull-up, shared head} 0 -500 0 0 0.3 0.3 {}
T {off when idle, bitlines at VDD so no leakage} 60 -320 0 0 0.2 0.2 {}
T {drives BL high for wdata 1} 60 -70 0 0 0.2 0.2 {}
T {drives BLB high for wdata 0} 460 -70 0 0 0.2 0.2 {}
T {pull-down, shared foot} 0 200 0 0 0.3 0.3 {}
T {pulls BL low for wdata 0} 60 380 0 0 0.2 0.2 {}
T {pulls BLB low for wdata 1} 460 380 0 0 0.2 0.2 {}
T {column select, stacked under the data pair} 60 630 0 0 0.2 0.2 {}
T {strobe, switches the 35 fF line directly} 60 880 0 0 0.2 0.2 {}
C {ipin.sym} -200 -1000 0 0 {name=p1 lab=wdata}
C {ipin.sym} -200 -970 0 0 {name=p2 lab=word_sel}
C {ipin.sym} -200 -940 0 0 {name=p3 lab=wen}
C {iopin.sym} -200 -910 0 0 {name=p4 lab=BL}
C {iopin.sym} -200 -880 0 0 {name=p5 lab=BLB}
C {iopin.sym} -200 -850 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -820 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1100 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -1100 0 0 {name=l2 lab=word_sel}
C {lab_pin.sym} 20 -1070 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 -1100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -1100 0 0 {name=l6 lab=wen}
C {lab_pin.sym} 320 -1070 0 1 {name=l7 lab=enb}
C {lab_pin.sym} 320 -1100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -850 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -880 0 1 {name=l9 lab=enb}
C {lab_pin.sym} -20 -850 0 0 {name=l10 lab=word_sel}
C {lab_pin.sym} 20 -820 0 1 {name=l11 lab=enn}
C {lab_pin.sym} 20 -850 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -650 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -680 0 1 {name=l13 lab=enn}
C {lab_pin.sym} -20 -650 0 0 {name=l14 lab=wen}
C {lab_pin.sym} 20 -620 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -650 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1100 0 0 {name=M5 l=0.35u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1130 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 -1100 0 0 {name=l18 lab=wdata}
C {lab_pin.sym} 1220 -1070 0 1 {name=l19 lab=wdatab}
C {lab_pin.sym} 1220 -1100 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -850 0 0 {name=M6 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -880 0 1 {name=l21 lab=wdatab}
C {lab_pin.sym} 1180 -850 0 0 {name=l22 lab=wdata}
C {lab_pin.sym} 1220 -820 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 -850 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 20 -270 0 1 {name=l27 lab=head}
C {lab_pin.sym} 20 -300 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l29 lab=head}
C {lab_pin.sym} -20 -50 0 0 {name=l30 lab=wdatab}
C {lab_pin.sym} 20 -20 0 1 {name=l31 lab=BL}
C {lab_pin.sym} 20 -50 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -50 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l33 lab=head}
C {lab_pin.sym} 380 -50 0 0 {name=l34 lab=wdata}
C {lab_pin.sym} 420 -20 0 1 {name=l35 lab=BLB}
C {lab_pin.sym} 420 -50 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M10 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l37 lab=BL}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=wdatab}
C {lab_pin.sym} 20 430 0 1 {name=l39 lab=foot}
C {lab_pin.sym} 20 400 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M11 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l41 lab=BLB}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=wdata}
C {lab_pin.sym} 420 430 0 1 {name=l43 lab=foot}
C {lab_pin.sym} 420 400 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=M12 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l45 lab=foot}
C {lab_pin.sym} -20 650 0 0 {name=l46 lab=word_sel}
C {lab_pin.sym} 20 680 0 1 {name=l47 lab=footw}
C {lab_pin.sym} 20 650 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M13 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l49 lab=footw}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=wen}
C {lab_pin.sym} 20 930 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l52 lab=VSS}
