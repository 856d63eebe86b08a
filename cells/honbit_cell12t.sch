v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write access} -120 -780 0 0 0.3 0.3 {}
T {cross-coupled pair with feedback-cut feet} 240 -780 0 0 0.3 0.3 {}
T {read port} 740 -780 0 0 0.3 0.3 {}
T {4x min: near threshold at 0.75 V and -20 C
the series pair writes on current, and
width is what buys write trip point;
the shared M8/M10 and M7/M9 diffusion
carries its own AS, AD, PS and PD} -280 -300 0 0 0.2 0.2 {}
T {long L: weak against the access
stack, yet strong enough to lift
the floating node once a foot is cut} 380 -690 0 0 0.2 0.2 {}
T {2x min: stacked pull-down} 410 -445 0 0 0.2 0.2 {}
T {2x min: a cut foot must
still sink a write of 0} 400 -300 0 0 0.2 0.2 {}
T {wide: 200 mV on 35 fF
within 3.5 ns at ss_cold} 860 -500 0 0 0.2 0.2 {}
N -300 -700 700 -700 {lab=VDD}
N 320 -630 320 -700 {lab=VDD}
N 320 -600 350 -600 {lab=VDD}
N 350 -600 350 -700 {lab=VDD}
N 580 -630 580 -700 {lab=VDD}
N 580 -600 550 -600 {lab=VDD}
N 550 -600 550 -700 {lab=VDD}
N 320 -570 320 -530 {lab=Q}
N 320 -530 320 -490 {lab=Q}
N 320 -530 640 -530 {lab=Q}
N 580 -570 580 -510 {lab=QB}
N 580 -510 580 -490 {lab=QB}
N 260 -510 580 -510 {lab=QB}
N 260 -600 280 -600 {lab=QB}
N 260 -460 280 -460 {lab=QB}
N 260 -600 260 -510 {lab=QB}
N 260 -510 260 -460 {lab=QB}
N 620 -600 640 -600 {lab=Q}
N 620 -460 640 -460 {lab=Q}
N 640 -600 640 -530 {lab=Q}
N 640 -530 640 -460 {lab=Q}
N 320 -430 320 -370 {lab=fq}
N 580 -430 580 -370 {lab=fqb}
N 320 -460 400 -460 {lab=VSS}
N 580 -460 500 -460 {lab=VSS}
N 320 -310 320 -200 {lab=VSS}
N 320 -340 350 -340 {lab=VSS}
N 350 -340 350 -200 {lab=VSS}
N 580 -310 580 -200 {lab=VSS}
N 580 -340 550 -340 {lab=VSS}
N 550 -340 550 -200 {lab=VSS}
N -300 -200 900 -200 {lab=VSS}
N -30 -590 -30 -620 {lab=Q}
N -30 -530 -30 -470 {lab=wq}
N -30 -410 -30 -380 {lab=BL}
N -300 -380 -30 -380 {lab=BL}
N 150 -590 150 -620 {lab=QB}
N 150 -530 150 -470 {lab=wqb}
N 150 -410 150 -340 {lab=BLB}
N -300 -340 150 -340 {lab=BLB}
N -300 -560 -100 -560 {lab=WL}
N -100 -560 -70 -560 {lab=WL}
N -100 -560 -100 -640 {lab=WL}
N -100 -640 90 -640 {lab=WL}
N 90 -640 90 -560 {lab=WL}
N 90 -560 110 -560 {lab=WL}
N -300 -440 -120 -440 {lab=WWL}
N -120 -440 -70 -440 {lab=WWL}
N -120 -440 -120 -500 {lab=WWL}
N -120 -500 90 -500 {lab=WWL}
N 90 -500 90 -440 {lab=WWL}
N 90 -440 110 -440 {lab=WWL}
N -30 -560 40 -560 {lab=VSS}
N -30 -440 40 -440 {lab=VSS}
N 150 -560 220 -560 {lab=VSS}
N 150 -440 220 -440 {lab=VSS}
N 780 -590 780 -620 {lab=BL}
N 780 -530 780 -470 {lab=rd}
N 780 -410 780 -380 {lab=RGND}
N 780 -380 1000 -380 {lab=RGND}
N 1000 -560 820 -560 {lab=RWL}
N 820 -440 850 -440 {lab=QB}
N 780 -560 700 -560 {lab=VSS}
N 780 -440 700 -440 {lab=VSS}
N 960 -800 1000 -800 {lab=Q}
N 960 -760 1000 -760 {lab=QB}
C {iopin.sym} -300 -380 0 1 {name=p1 lab=BL}
C {iopin.sym} -300 -340 0 1 {name=p2 lab=BLB}
C {ipin.sym} -300 -560 0 0 {name=p3 lab=WL}
C {ipin.sym} -300 -440 0 0 {name=p4 lab=WWL}
C {ipin.sym} 1000 -560 0 1 {name=p5 lab=RWL}
C {iopin.sym} 1000 -380 0 0 {name=p6 lab=RGND}
C {iopin.sym} 1000 -800 0 0 {name=p7 lab=Q}
C {iopin.sym} 1000 -760 0 0 {name=p8 lab=QB}
C {iopin.sym} -300 -700 0 1 {name=p9 lab=VDD}
C {iopin.sym} -300 -200 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=M6 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -460 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -340 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 1 {name=M5 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -460 0 1 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -340 0 1 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 -560 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.06p ad=0.204p ps=0.2u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 -440 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.06p ps=1.88u pd=0.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 -560 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.06p ad=0.204p ps=0.2u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 -440 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.06p ps=1.88u pd=0.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -560 0 1 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -440 0 1 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 -620 0 1 {name=l1 lab=Q}
C {lab_pin.sym} 150 -620 0 1 {name=l2 lab=QB}
C {lab_pin.sym} 280 -340 0 0 {name=l3 lab=BLB}
C {lab_pin.sym} 620 -340 0 1 {name=l4 lab=BL}
C {lab_pin.sym} 780 -620 0 1 {name=l5 lab=BL}
C {lab_pin.sym} 850 -440 0 1 {name=l6 lab=QB}
C {lab_pin.sym} 960 -800 0 0 {name=l7 lab=Q}
C {lab_pin.sym} 960 -760 0 0 {name=l8 lab=QB}
C {lab_pin.sym} 400 -460 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 500 -460 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 40 -560 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 40 -440 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 220 -560 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 220 -440 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 700 -560 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 700 -440 0 0 {name=l16 lab=VSS}
C {lab_wire.sym} -30 -480 0 0 {name=l17 lab=wq}
C {lab_wire.sym} 150 -480 0 0 {name=l18 lab=wqb}
C {lab_wire.sym} 320 -400 0 0 {name=l19 lab=fq}
C {lab_wire.sym} 580 -400 0 0 {name=l20 lab=fqb}
C {lab_wire.sym} 780 -500 0 0 {name=l21 lab=rd}
C {lab_wire.sym} 320 -555 0 0 {name=l22 lab=Q}
C {lab_wire.sym} 580 -555 0 0 {name=l23 lab=QB}
