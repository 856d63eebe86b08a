v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WWL gate and driver} 80 -1080 0 0 0.3 0.3 {}
T {RGND gate, sinking through the shared foot} 80 -640 0 0 0.3 0.3 {}
T {on in standby, so width costs no leakage;
restores wwlb before the precharge returns} -160 -1010 0 0 0.2 0.2 {}
T {strobe over the word_sel foot,
off in standby} 380 -810 0 0 0.2 0.2 {}
T {L=0.5u: least leakage per uA; 2u brings WWL
to 90% within 0.3 ns of a 2.2u L=0.25u stage at
ss_cold, as the lighter word_sel arrives earlier} 680 -960 0 0 0.2 0.2 {}
T {on in standby; WWL falls last} 700 -745 0 0 0.2 0.2 {}
T {holds RGND high for
unselected words} -160 -520 0 0 0.2 0.2 {}
T {raises RGND after the read,
on in standby} 330 -520 0 0 0.2 0.2 {}
T {sink for one cell's read current: with the foot, 1.5u
costs 18% of it at ss_cold against 5u, and RGND falls
earlier because rgnden carries a third of the gate} 400 -340 0 0 0.2 0.2 {}
T {word_sel foot shared by the WWL gate and the sink:
one stack for both, off in standby} 400 -220 0 0 0.2 0.2 {}
N -200 -1000 700 -1000 {lab=VDD}
N 120 -930 120 -1000 {lab=VDD}
N 280 -930 280 -1000 {lab=VDD}
N 120 -900 150 -900 {lab=VDD}
N 150 -900 150 -1000 {lab=VDD}
N 280 -900 310 -900 {lab=VDD}
N 310 -900 310 -1000 {lab=VDD}
N 120 -870 120 -840 {lab=wwlb}
N 280 -870 280 -840 {lab=wwlb}
N 120 -840 280 -840 {lab=wwlb}
N 280 -840 560 -840 {lab=wwlb}
N 280 -790 280 -840 {lab=wwlb}
N -200 -760 200 -760 {lab=wwlen}
N 200 -900 200 -760 {lab=wwlen}
N 200 -900 240 -900 {lab=wwlen}
N 200 -760 240 -760 {lab=wwlen}
N -200 -900 40 -900 {lab=word_sel}
N 40 -900 80 -900 {lab=word_sel}
N 40 -900 40 -460 {lab=word_sel}
N 40 -460 80 -460 {lab=word_sel}
N 40 -460 40 -200 {lab=word_sel}
N 40 -200 240 -200 {lab=word_sel}
N 280 -730 280 -700 {lab=foot}
N 280 -760 310 -760 {lab=VSS}
N 560 -900 560 -840 {lab=wwlb}
N 560 -840 560 -780 {lab=wwlb}
N 560 -900 580 -900 {lab=wwlb}
N 560 -780 580 -780 {lab=wwlb}
N 620 -930 620 -1000 {lab=VDD}
N 620 -900 650 -900 {lab=VDD}
N 650 -900 650 -1000 {lab=VDD}
N 620 -870 620 -840 {lab=WWL}
N 620 -840 620 -810 {lab=WWL}
N 620 -840 800 -840 {lab=WWL}
N 620 -750 620 -660 {lab=VSS}
N 620 -780 650 -780 {lab=VSS}
N 650 -780 650 -660 {lab=VSS}
N 560 -660 700 -660 {lab=VSS}
N 80 -560 340 -560 {lab=VDD}
N 120 -490 120 -560 {lab=VDD}
N 280 -490 280 -560 {lab=VDD}
N 120 -460 150 -460 {lab=VDD}
N 150 -460 150 -560 {lab=VDD}
N 280 -460 310 -460 {lab=VDD}
N 310 -460 310 -560 {lab=VDD}
N 120 -430 120 -400 {lab=RGND}
N 280 -430 280 -400 {lab=RGND}
N 120 -400 280 -400 {lab=RGND}
N 280 -400 800 -400 {lab=RGND}
N 280 -350 280 -400 {lab=RGND}
N -200 -320 200 -320 {lab=rgnden}
N 200 -460 200 -320 {lab=rgnden}
N 200 -460 240 -460 {lab=rgnden}
N 200 -320 240 -320 {lab=rgnden}
N 280 -320 310 -320 {lab=VSS}
N 280 -290 280 -260 {lab=foot}
N 280 -260 280 -230 {lab=foot}
N 280 -260 330 -260 {lab=foot}
N 280 -170 280 -100 {lab=VSS}
N 280 -200 310 -200 {lab=VSS}
N 310 -200 310 -100 {lab=VSS}
N -200 -100 340 -100 {lab=VSS}
C {ipin.sym} -200 -900 0 0 {name=p1 lab=word_sel}
C {ipin.sym} -200 -760 0 0 {name=p2 lab=wwlen}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=rgnden}
C {opin.sym} 800 -840 0 0 {name=p4 lab=WWL}
C {opin.sym} 800 -400 0 0 {name=p5 lab=RGND}
C {iopin.sym} -200 -1000 0 1 {name=p6 lab=VDD}
C {iopin.sym} -200 -100 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -900 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -900 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -760 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=M5 l=0.5u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -780 0 0 {name=M6 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -460 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -460 0 0 {name=M8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -320 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -200 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -700 0 1 {name=l1 lab=foot}
C {lab_pin.sym} 330 -260 0 1 {name=l2 lab=foot}
C {lab_pin.sym} 310 -760 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 310 -320 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 700 -660 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 340 -560 0 1 {name=l6 lab=VDD}
C {lab_wire.sym} 420 -840 0 0 {name=l7 lab=wwlb}
