v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BL precharge, released by rel for the selected word} 80 -680 0 0 0.3 0.3 {}
T {BLB hold, released by relw for the selected word} 80 -380 0 0 0.3 0.3 {}
T {holds the bitline of an unselected
word; small, the line is already high} 340 -560 0 0 0.2 0.2 {}
T {restores 35 fF to within 10 mV in 2 ns
at ss_cold; its drain and source sit at
VDD in standby, so width leaks nothing} 340 -500 0 0 0.2 0.2 {}
T {as for BL} 340 -230 0 0 0.2 0.2 {}
T {VSS is kept for the common port order} -200 -10 0 0 0.2 0.2 {}
N -200 -600 340 -600 {lab=VDD}
N 120 -530 120 -600 {lab=VDD}
N 120 -500 150 -500 {lab=VDD}
N 150 -500 150 -600 {lab=VDD}
N 280 -530 280 -600 {lab=VDD}
N 280 -500 310 -500 {lab=VDD}
N 310 -500 310 -600 {lab=VDD}
N 120 -470 120 -440 {lab=BL}
N 280 -470 280 -440 {lab=BL}
N 120 -440 280 -440 {lab=BL}
N 280 -440 500 -440 {lab=BL}
N -200 -500 40 -500 {lab=word_sel}
N 40 -500 80 -500 {lab=word_sel}
N 40 -500 40 -200 {lab=word_sel}
N 40 -200 80 -200 {lab=word_sel}
N -200 -400 200 -400 {lab=rel}
N 200 -400 200 -500 {lab=rel}
N 200 -500 240 -500 {lab=rel}
N 80 -300 340 -300 {lab=VDD}
N 120 -230 120 -300 {lab=VDD}
N 120 -200 150 -200 {lab=VDD}
N 150 -200 150 -300 {lab=VDD}
N 280 -230 280 -300 {lab=VDD}
N 280 -200 310 -200 {lab=VDD}
N 310 -200 310 -300 {lab=VDD}
N 120 -170 120 -140 {lab=BLB}
N 280 -170 280 -140 {lab=BLB}
N 120 -140 280 -140 {lab=BLB}
N 280 -140 500 -140 {lab=BLB}
N -200 -100 200 -100 {lab=relw}
N 200 -100 200 -200 {lab=relw}
N 200 -200 240 -200 {lab=relw}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=word_sel}
C {ipin.sym} -200 -400 0 0 {name=p2 lab=rel}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=relw}
C {iopin.sym} 500 -440 0 0 {name=p4 lab=BL}
C {iopin.sym} 500 -140 0 0 {name=p5 lab=BLB}
C {iopin.sym} -200 -600 0 1 {name=p6 lab=VDD}
C {iopin.sym} -200 -40 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -500 0 0 {name=M2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -200 0 0 {name=M4 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -300 0 1 {name=l1 lab=VDD}
