v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WL gate and driver} 80 -1080 0 0 0.3 0.3 {}
T {RWL gate and driver} 80 -580 0 0 0.3 0.3 {}
T {on in standby, so width costs no leakage;
restore wlb when the strobe falls} -160 -1010 0 0 0.2 0.2 {}
T {WL turn-on edge: 1.2u stacks as before, since
write trip point is set by how far WL gets
within the timer's write pulse} 380 -820 0 0 0.2 0.2 {}
T {stacked under the strobe, off in standby} 380 -650 0 0 0.2 0.2 {}
T {kept at 2.5u, L=0.25u: a long-L pull-up from an
underdriven VWL reaches the level too late and
cost 85 mV of write trip point at tt} 680 -970 0 0 0.2 0.2 {}
T {on in standby; pulls WL down
before WWL falls} 700 -745 0 0 0.2 0.2 {}
T {on in standby, restores rwlb} -160 -510 0 0 0.2 0.2 {}
T {0.8u stacks: RWL has until the release,
off in standby} 380 -240 0 0 0.2 0.2 {}
T {L=0.5u: RWL is up before the precharge
releases at ss_cold, so it costs no read time} 680 -460 0 0 0.2 0.2 {}
T {on in standby; RWL falls
well before RGND rises} 700 -245 0 0 0.2 0.2 {}
T {WL pull-up runs from VWL so that a bench
can underdrive WL; VWL is VDD in the macro} 680 -1090 0 0 0.2 0.2 {}
N -200 -1000 340 -1000 {lab=VDD}
N 120 -930 120 -1000 {lab=VDD}
N 280 -930 280 -1000 {lab=VDD}
N 120 -900 150 -900 {lab=VDD}
N 150 -900 150 -1000 {lab=VDD}
N 280 -900 310 -900 {lab=VDD}
N 310 -900 310 -1000 {lab=VDD}
N 120 -870 120 -840 {lab=wlb}
N 280 -870 280 -840 {lab=wlb}
N 120 -840 280 -840 {lab=wlb}
N 280 -840 560 -840 {lab=wlb}
N 280 -790 280 -840 {lab=wlb}
N -200 -760 200 -760 {lab=wlen}
N 200 -900 200 -760 {lab=wlen}
N 200 -900 240 -900 {lab=wlen}
N 200 -760 240 -760 {lab=wlen}
N -200 -900 40 -900 {lab=row_sel}
N 40 -900 80 -900 {lab=row_sel}
N 40 -900 40 -640 {lab=row_sel}
N 40 -640 240 -640 {lab=row_sel}
N 40 -640 40 -400 {lab=row_sel}
N 40 -400 80 -400 {lab=row_sel}
N 280 -730 280 -670 {lab=wln}
N 280 -760 310 -760 {lab=VSS}
N 280 -610 280 -560 {lab=VSS}
N 280 -640 310 -640 {lab=VSS}
N 310 -640 310 -560 {lab=VSS}
N 80 -560 700 -560 {lab=VSS}
N 560 -900 560 -840 {lab=wlb}
N 560 -840 560 -780 {lab=wlb}
N 560 -900 580 -900 {lab=wlb}
N 560 -780 580 -780 {lab=wlb}
N 620 -930 620 -1000 {lab=VWL}
N 620 -1000 800 -1000 {lab=VWL}
N 620 -900 650 -900 {lab=VDD}
N 620 -870 620 -840 {lab=WL}
N 620 -840 620 -810 {lab=WL}
N 620 -840 800 -840 {lab=WL}
N 620 -750 620 -560 {lab=VSS}
N 620 -780 650 -780 {lab=VSS}
N 650 -780 650 -560 {lab=VSS}
N 80 -500 700 -500 {lab=VDD}
N 120 -430 120 -500 {lab=VDD}
N 280 -430 280 -500 {lab=VDD}
N 120 -400 150 -400 {lab=VDD}
N 150 -400 150 -500 {lab=VDD}
N 280 -400 310 -400 {lab=VDD}
N 310 -400 310 -500 {lab=VDD}
N 120 -370 120 -340 {lab=rwlb}
N 280 -370 280 -340 {lab=rwlb}
N 120 -340 280 -340 {lab=rwlb}
N 280 -340 560 -340 {lab=rwlb}
N 280 -290 280 -340 {lab=rwlb}
N -200 -260 200 -260 {lab=rwlen}
N 200 -400 200 -260 {lab=rwlen}
N 200 -400 240 -400 {lab=rwlen}
N 200 -260 240 -260 {lab=rwlen}
N 280 -230 280 -200 {lab=rwln}
N 280 -140 280 -100 {lab=VSS}
N 280 -170 310 -170 {lab=VSS}
N 310 -170 310 -100 {lab=VSS}
N 40 -400 40 -170 {lab=row_sel}
N 40 -170 240 -170 {lab=row_sel}
N 280 -260 310 -260 {lab=VSS}
N 560 -400 560 -340 {lab=rwlb}
N 560 -340 560 -280 {lab=rwlb}
N 560 -400 580 -400 {lab=rwlb}
N 560 -280 580 -280 {lab=rwlb}
N 620 -430 620 -500 {lab=VDD}
N 620 -400 650 -400 {lab=VDD}
N 650 -400 650 -500 {lab=VDD}
N 620 -370 620 -340 {lab=RWL}
N 620 -340 620 -310 {lab=RWL}
N 620 -340 800 -340 {lab=RWL}
N 620 -250 620 -100 {lab=VSS}
N 620 -280 650 -280 {lab=VSS}
N 650 -280 650 -100 {lab=VSS}
N -200 -100 700 -100 {lab=VSS}
C {ipin.sym} -200 -900 0 0 {name=p1 lab=row_sel}
C {ipin.sym} -200 -760 0 0 {name=p2 lab=wlen}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=rwlen}
C {opin.sym} 800 -840 0 0 {name=p4 lab=WL}
C {opin.sym} 800 -340 0 0 {name=p5 lab=RWL}
C {iopin.sym} -200 -1000 0 1 {name=p6 lab=VDD}
C {iopin.sym} 800 -1000 0 0 {name=p7 lab=VWL}
C {iopin.sym} -200 -100 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -900 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -900 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -760 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -640 0 0 {name=M7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=M8 l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -780 0 0 {name=M9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -400 0 0 {name=M5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -260 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -170 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M10 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -280 0 0 {name=M11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 310 -760 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 310 -260 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 650 -900 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 700 -560 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 700 -500 0 1 {name=l7 lab=VDD}
C {lab_wire.sym} 420 -840 0 0 {name=l8 lab=wlb}
C {lab_wire.sym} 280 -700 0 0 {name=l1 lab=wln}
C {lab_wire.sym} 280 -215 0 0 {name=l2 lab=rwln}
C {lab_wire.sym} 420 -340 0 0 {name=l9 lab=rwlb}
