v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback-cut feet, gated by the bitlines} 0 -520 0 0 0.3 0.3 {}
T {pull-ups} 0 -820 0 0 0.3 0.3 {}
T {write access, WL next to the storage node} 1000 -520 0 0 0.3 0.3 {}
T {read port} 1800 -520 0 0 0.3 0.3 {}
T {wire loads, one cell pitch} 1800 -820 0 0 0.3 0.3 {}
T {2x min: a cut foot must still
sink a write of 0} 0 -440 0 0 0.2 0.2 {}
T {2x min: stacked
pull-down} 400 -440 0 0 0.2 0.2 {}
T {long L: weak against the access
stack, yet strong enough to lift
the floating node once a foot is cut} 0 -760 0 0 0.2 0.2 {}
T {4x min: near threshold at 0.75 V and -20 C
the series pair writes on current, and
width is what buys write trip point} 1000 -440 0 0 0.2 0.2 {}
T {wide: 200 mV on 35 fF
within 3.5 ns at ss_cold} 1800 -440 0 0 0.2 0.2 {}
C {iopin.sym} -200 -1000 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -970 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 -940 0 0 {name=p3 lab=WL}
C {ipin.sym} -200 -910 0 0 {name=p4 lab=WWL}
C {ipin.sym} -200 -880 0 0 {name=p5 lab=RWL}
C {iopin.sym} -200 -850 0 0 {name=p6 lab=RGND}
C {iopin.sym} -200 -820 0 0 {name=p7 lab=Q}
C {iopin.sym} -200 -790 0 0 {name=p8 lab=QB}
C {iopin.sym} -200 -760 0 0 {name=p9 lab=VDD}
C {iopin.sym} -200 -730 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l1 lab=QB}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=Q}
C {lab_pin.sym} 120 -170 0 1 {name=l3 lab=fqb}
C {lab_pin.sym} 120 -200 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -50 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l5 lab=fqb}
C {lab_pin.sym} 80 -50 0 0 {name=l6 lab=BL}
C {lab_pin.sym} 120 -20 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -50 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l9 lab=Q}
C {lab_pin.sym} 480 -200 0 0 {name=l10 lab=QB}
C {lab_pin.sym} 520 -170 0 1 {name=l11 lab=fq}
C {lab_pin.sym} 520 -200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -50 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 1 {name=l13 lab=fq}
C {lab_pin.sym} 480 -50 0 0 {name=l14 lab=BLB}
C {lab_pin.sym} 520 -20 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 -50 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -600 0 0 {name=M5 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -630 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 80 -600 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 120 -570 0 1 {name=l19 lab=QB}
C {lab_pin.sym} 120 -600 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=M6 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 480 -600 0 0 {name=l22 lab=QB}
C {lab_pin.sym} 520 -570 0 1 {name=l23 lab=Q}
C {lab_pin.sym} 520 -600 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.06p ad=0.204p ps=0.2u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -230 0 1 {name=l25 lab=Q}
C {lab_pin.sym} 1080 -200 0 0 {name=l26 lab=WL}
C {lab_pin.sym} 1120 -170 0 1 {name=l27 lab=wq}
C {lab_pin.sym} 1120 -200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -50 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.06p ps=1.88u pd=0.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -80 0 1 {name=l29 lab=wq}
C {lab_pin.sym} 1080 -50 0 0 {name=l30 lab=WWL}
C {lab_pin.sym} 1120 -20 0 1 {name=l31 lab=BL}
C {lab_pin.sym} 1120 -50 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.06p ad=0.204p ps=0.2u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -230 0 1 {name=l33 lab=QB}
C {lab_pin.sym} 1380 -200 0 0 {name=l34 lab=WL}
C {lab_pin.sym} 1420 -170 0 1 {name=l35 lab=wqb}
C {lab_pin.sym} 1420 -200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -50 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.06p ps=1.88u pd=0.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -80 0 1 {name=l37 lab=wqb}
C {lab_pin.sym} 1380 -50 0 0 {name=l38 lab=WWL}
C {lab_pin.sym} 1420 -20 0 1 {name=l39 lab=BLB}
C {lab_pin.sym} 1420 -50 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -200 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l41 lab=BL}
C {lab_pin.sym} 1880 -200 0 0 {name=l42 lab=RWL}
C {lab_pin.sym} 1920 -170 0 1 {name=l43 lab=rd}
C {lab_pin.sym} 1920 -200 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -50 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -80 0 1 {name=l45 lab=rd}
C {lab_pin.sym} 1880 -50 0 0 {name=l46 lab=QB}
C {lab_pin.sym} 1920 -20 0 1 {name=l47 lab=RGND}
C {lab_pin.sym} 1920 -50 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 -700 0 0 {name=C1 model=cparasitic C=0.25f spiceprefix=X}
C {lab_pin.sym} 1900 -730 0 0 {name=l49 lab=BL}
C {lab_pin.sym} 1900 -670 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 -700 0 0 {name=C2 model=cparasitic C=0.25f spiceprefix=X}
C {lab_pin.sym} 2000 -730 0 0 {name=l51 lab=BLB}
C {lab_pin.sym} 2000 -670 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 -700 0 0 {name=C3 model=cparasitic C=0.4f spiceprefix=X}
C {lab_pin.sym} 2100 -730 0 0 {name=l53 lab=WL}
C {lab_pin.sym} 2100 -670 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 -700 0 0 {name=C4 model=cparasitic C=0.25f spiceprefix=X}
C {lab_pin.sym} 2200 -730 0 0 {name=l55 lab=WWL}
C {lab_pin.sym} 2200 -670 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 -700 0 0 {name=C5 model=cparasitic C=0.4f spiceprefix=X}
C {lab_pin.sym} 2300 -730 0 0 {name=l57 lab=RWL}
C {lab_pin.sym} 2300 -670 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 -700 0 0 {name=C6 model=cparasitic C=0.25f spiceprefix=X}
C {lab_pin.sym} 2400 -730 0 0 {name=l59 lab=RGND}
C {lab_pin.sym} 2400 -670 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 -700 0 0 {name=C7 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 2500 -730 0 0 {name=l61 lab=Q}
C {lab_pin.sym} 2500 -670 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 -700 0 0 {name=C8 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 2600 -730 0 0 {name=l63 lab=QB}
C {lab_pin.sym} 2600 -670 0 0 {name=l64 lab=VSS}
