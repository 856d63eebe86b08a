v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up enable} 80 -1080 0 0 0.3 0.3 {}
T {data inverter} 420 -1080 0 0 0.3 0.3 {}
T {bitline drivers} 760 -1080 0 0 0.3 0.3 {}
T {on in standby} -160 -1010 0 0 0.2 0.2 {}
T {stacked, off in standby; the high
bitline is already at VDD, so enb
may be slow} 50 -590 0 0 0.2 0.2 {}
T {wdata settles at the clock edge,
long before the line phase: three
narrow devices in series leak least} 540 -500 0 0 0.2 0.2 {}
T {L=0.5u, off when wdata is 1} 500 -960 0 0 0.2 0.2 {}
T {shared head: off in standby with
both bitlines at VDD, so it leaks nothing} 760 -975 0 0 0.2 0.2 {}
T {hold the high bitline
once the precharge is off} 1060 -790 0 0 0.2 0.2 {}
T {pull the low bitline: 2u in a stack of three,
since 1u cost 14 mV of write trip point} 1060 -630 0 0 0.2 0.2 {}
T {column select and strobe under the data pair:
two off devices in series in standby} 990 -470 0 0 0.2 0.2 {}
N -200 -1000 1000 -1000 {lab=VDD}
N 120 -930 120 -1000 {lab=VDD}
N 280 -930 280 -1000 {lab=VDD}
N 120 -900 150 -900 {lab=VDD}
N 150 -900 150 -1000 {lab=VDD}
N 280 -900 310 -900 {lab=VDD}
N 310 -900 310 -1000 {lab=VDD}
N 120 -870 120 -840 {lab=enb}
N 280 -870 280 -840 {lab=enb}
N 120 -840 280 -840 {lab=enb}
N 280 -790 280 -840 {lab=enb}
N 280 -840 360 -840 {lab=enb}
N 360 -840 360 -1040 {lab=enb}
N 360 -1040 660 -1040 {lab=enb}
N 660 -1040 660 -900 {lab=enb}
N 660 -900 680 -900 {lab=enb}
N -200 -760 40 -760 {lab=word_sel}
N 40 -900 40 -760 {lab=word_sel}
N 40 -900 80 -900 {lab=word_sel}
N 40 -760 240 -760 {lab=word_sel}
N -200 -640 200 -640 {lab=wen}
N 200 -900 200 -640 {lab=wen}
N 200 -900 240 -900 {lab=wen}
N 200 -640 240 -640 {lab=wen}
N 280 -730 280 -670 {lab=enn}
N 280 -760 310 -760 {lab=VSS}
N 280 -640 310 -640 {lab=VSS}
N 280 -610 280 -100 {lab=VSS}
N 310 -760 310 -640 {lab=VSS}
N 310 -640 310 -100 {lab=VSS}
N -200 -400 400 -400 {lab=wdata}
N 400 -900 400 -400 {lab=wdata}
N 400 -900 430 -900 {lab=wdata}
N 400 -760 430 -760 {lab=wdata}
N 400 -640 430 -640 {lab=wdata}
N 400 -520 430 -520 {lab=wdata}
N 470 -930 470 -1000 {lab=VDD}
N 470 -900 500 -900 {lab=VDD}
N 500 -900 500 -1000 {lab=VDD}
N 470 -870 470 -840 {lab=wdatab}
N 470 -840 470 -790 {lab=wdatab}
N 470 -840 520 -840 {lab=wdatab}
N 470 -730 470 -670 {lab=#net1}
N 470 -610 470 -550 {lab=#net2}
N 470 -490 470 -100 {lab=VSS}
N 470 -760 500 -760 {lab=VSS}
N 470 -640 500 -640 {lab=VSS}
N 470 -520 500 -520 {lab=VSS}
N 500 -760 500 -640 {lab=VSS}
N 500 -640 500 -520 {lab=VSS}
N 500 -520 500 -100 {lab=VSS}
N 720 -930 720 -1000 {lab=VDD}
N 720 -900 750 -900 {lab=VDD}
N 750 -900 750 -1000 {lab=VDD}
N 720 -870 720 -840 {lab=head}
N 720 -840 820 -840 {lab=head}
N 820 -840 980 -840 {lab=head}
N 820 -840 820 -790 {lab=head}
N 980 -840 980 -790 {lab=head}
N 820 -730 820 -680 {lab=BL}
N 820 -680 820 -630 {lab=BL}
N 820 -680 860 -680 {lab=BL}
N 980 -730 980 -680 {lab=BLB}
N 980 -680 980 -630 {lab=BLB}
N 980 -680 1020 -680 {lab=BLB}
N 820 -760 850 -760 {lab=VDD}
N 980 -760 1010 -760 {lab=VDD}
N 820 -600 850 -600 {lab=VSS}
N 980 -600 1010 -600 {lab=VSS}
N 820 -570 820 -540 {lab=foot}
N 980 -570 980 -540 {lab=foot}
N 820 -540 900 -540 {lab=foot}
N 900 -540 980 -540 {lab=foot}
N 900 -540 900 -490 {lab=foot}
N 900 -430 900 -370 {lab=footw}
N 900 -310 900 -100 {lab=VSS}
N 900 -460 930 -460 {lab=VSS}
N 900 -340 930 -340 {lab=VSS}
N 930 -460 930 -340 {lab=VSS}
N 930 -340 930 -100 {lab=VSS}
N 840 -460 860 -460 {lab=word_sel}
N 840 -340 860 -340 {lab=wen}
N -200 -100 1000 -100 {lab=VSS}
N 1100 -900 1160 -900 {lab=BL}
N 1100 -860 1160 -860 {lab=BLB}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=wdata}
C {ipin.sym} -200 -760 0 0 {name=p2 lab=word_sel}
C {ipin.sym} -200 -640 0 0 {name=p3 lab=wen}
C {iopin.sym} 1160 -900 0 0 {name=p4 lab=BL}
C {iopin.sym} 1160 -860 0 0 {name=p5 lab=BLB}
C {iopin.sym} -200 -1000 0 1 {name=p6 lab=VDD}
C {iopin.sym} -200 -100 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -900 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -900 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -760 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -640 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -900 0 0 {name=M5 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -760 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -640 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -520 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -900 0 0 {name=M9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -760 0 0 {name=M10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -760 0 0 {name=M11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=M12 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -600 0 0 {name=M13 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -460 0 0 {name=M14 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -340 0 0 {name=M15 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -840 0 1 {name=l1 lab=wdatab}
C {lab_pin.sym} 780 -760 0 0 {name=l2 lab=wdatab}
C {lab_pin.sym} 780 -600 0 0 {name=l3 lab=wdatab}
C {lab_pin.sym} 940 -760 0 0 {name=l4 lab=wdata}
C {lab_pin.sym} 940 -600 0 0 {name=l5 lab=wdata}
C {lab_pin.sym} 860 -680 0 1 {name=l6 lab=BL}
C {lab_pin.sym} 1020 -680 0 1 {name=l7 lab=BLB}
C {lab_pin.sym} 1100 -900 0 0 {name=l8 lab=BL}
C {lab_pin.sym} 1100 -860 0 0 {name=l9 lab=BLB}
C {lab_pin.sym} 850 -760 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 1010 -760 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 850 -600 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 1010 -600 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 840 -460 0 0 {name=l14 lab=word_sel}
C {lab_pin.sym} 840 -340 0 0 {name=l15 lab=wen}
C {lab_wire.sym} 330 -840 0 0 {name=l16 lab=enb}
C {lab_wire.sym} 280 -700 0 0 {name=l17 lab=enn}
C {lab_wire.sym} 770 -840 0 0 {name=l18 lab=head}
C {lab_wire.sym} 860 -540 0 0 {name=l19 lab=foot}
C {lab_wire.sym} 900 -400 0 0 {name=l20 lab=footw}
