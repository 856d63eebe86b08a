v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=start}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=wl}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=wwl}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=rwl}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=rgnd}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=pre}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=sae}
C {ipin.sym} -600 -320 0 0 {name=p8 lab=done0}
C {ipin.sym} -600 -280 0 0 {name=p9 lab=done1}
C {ipin.sym} -600 -240 0 0 {name=p10 lab=done2}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=done3}
C {opin.sym} 5200 -600 0 0 {name=p12 lab=wlen}
C {opin.sym} 5200 -560 0 0 {name=p13 lab=rwlen}
C {opin.sym} 5200 -520 0 0 {name=p14 lab=rgnden}
C {opin.sym} 5200 -480 0 0 {name=p15 lab=wwlen}
C {opin.sym} 5200 -440 0 0 {name=p16 lab=rel}
C {opin.sym} 5200 -400 0 0 {name=p17 lab=relw}
C {opin.sym} 5200 -360 0 0 {name=p18 lab=saen}
C {opin.sym} 5200 -320 0 0 {name=p19 lab=done}
C {iopin.sym} 5200 -200 0 0 {name=p20 lab=VDD}
C {iopin.sym} 5200 -160 0 0 {name=p21 lab=VSS}
T {select: start rises, WWL and RWL rise with the precharge on} -60 -560 0 0 0.3 0.3 {}
C {lab_pin.sym} 20 -240 0 0 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -210 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l2 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -210 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -210 0 1 {name=l3 lab=VDD}
T {end: WWL falls only after RGND} 220 -220 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -130 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -130 0 1 {name=l4 lab=VDD}
T {has risen and the dummy WL has fallen} 220 -140 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -50 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -50 0 1 {name=l5 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 50 0 0 {name=M6 l=0.18u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 50 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 50 0 0 {name=M7 l=0.18u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 50 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 130 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l10 lab=VSS}
T {wwlen = start & (running | WL up | RGND down)} -40 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 -80 0 0 {name=l11 lab=head}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -50 0 0 {name=M9 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -50 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 50 0 0 {name=M10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 50 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 560 80 0 0 {name=l14 lab=VSS}
T {16 column drivers, 55 fF} 500 120 0 0 0.16 0.16 {}
C {lab_pin.sym} 780 -80 0 0 {name=l15 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -50 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -50 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -50 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -50 0 1 {name=l17 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 50 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 50 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 130 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 780 160 0 0 {name=l20 lab=VSS}
T {rwlen = rwl & running} 720 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -80 0 0 {name=l21 lab=head}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -50 0 0 {name=M15 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -50 0 1 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 50 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 50 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1160 80 0 0 {name=l24 lab=VSS}
T {16 row drivers, 55 fF} 1100 120 0 0 0.16 0.16 {}
C {lab_pin.sym} 1380 -80 0 0 {name=l25 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -50 0 0 {name=M17 l=0.25u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -50 0 1 {name=l26 lab=VDD}
T {header of the wwlen, rwlen, wlen and relw drivers, stacked with them in standby. At ss_cold it passes only about 50 uA at 80 mV, so the drivers on the read path (rel, rgnden, saen and the dummies) sit on VDD with L = 0.25 instead} 1420 -60 0 0 0.16 0.16 {}
T {header} 1320 -120 0 0 0.2 0.2 {}
T {release: the dummy WWL has risen} -60 840 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 1460 0 0 {name=C1 model=cap_cmim w=7.7u l=7.7u m=1 spiceprefix=X}
T {wwl loaded like a word_sel line (4 columns and 4 amplifiers, 100 fF), so it tracks the decoder} 100 1450 0 0 0.16 0.16 {}
C {lab_pin.sym} 40 1490 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 1320 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1350 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1350 0 1 {name=l29 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1350 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1350 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1450 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1450 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1530 0 0 {name=M21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 220 1560 0 0 {name=l33 lab=VSS}
T {dummy column driver, WWL} 160 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1320 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1350 0 0 {name=M22 l=0.5u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1350 0 1 {name=l35 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1450 0 0 {name=M23 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1450 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 600 1480 0 0 {name=l37 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 1460 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
T {one WWL column (16 cells, 38 fF with the gates that follow) and 10 fF more, so that the release trails every real WWL by 150 ps at ff, 1.32 V, -20 C} 900 1450 0 0 0.16 0.16 {}
C {lab_pin.sym} 840 1490 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1020 1320 0 0 {name=l39 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1350 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1350 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1450 0 0 {name=M25 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1450 0 1 {name=l41 lab=VSS}
T {L = 0.25 for 150 ps at ff_hot, stacked on a short one because a long NMOS alone leaks more there} 1060 1440 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1530 0 0 {name=M112 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 980 1530 0 0 {name=l291 lab=dwwl}
C {lab_pin.sym} 1020 1560 0 0 {name=l292 lab=VSS}
C {lab_pin.sym} 1240 1320 0 0 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1350 0 0 {name=M26 l=0.25u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1350 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1450 0 0 {name=M27 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1450 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1240 1480 0 0 {name=l46 lab=VSS}
T {16 precharge gates, 70 fF; L = 0.25 against leakage} 1180 1520 0 0 0.16 0.16 {}
C {lab_pin.sym} 1460 1320 0 0 {name=l47 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1350 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1350 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1350 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1350 0 1 {name=l49 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1450 0 0 {name=M30 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1450 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1530 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1530 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1460 1560 0 0 {name=l52 lab=VSS}
T {relw = dummy WWL & wl} 1400 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 1320 0 0 {name=l53 lab=head}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1350 0 0 {name=M32 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1350 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1450 0 0 {name=M33 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1450 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1840 1480 0 0 {name=l56 lab=VSS}
T {line: the release has switched, RGND falls (read) or WL rises (write)} -60 2240 0 0 0.3 0.3 {}
C {lab_pin.sym} 20 2720 0 0 {name=l57 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2750 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2750 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2750 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2750 0 1 {name=l59 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2850 0 0 {name=M36 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2930 0 0 {name=M37 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2930 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 20 2960 0 0 {name=l62 lab=VSS}
T {dummy row driver, RWL} -40 2680 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2720 0 0 {name=l63 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 2750 0 0 {name=M38 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 2750 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2850 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 2850 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 400 2880 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 2860 0 0 {name=C3 model=cparasitic C=16.5f spiceprefix=X}
T {one RWL row: 16 cells} 700 2850 0 0 0.16 0.16 {}
C {lab_pin.sym} 640 2890 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 820 2720 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2750 0 0 {name=M40 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2750 0 1 {name=l69 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2750 0 0 {name=M41 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2750 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2850 0 0 {name=M43 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2850 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2930 0 0 {name=M44 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2930 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 820 2960 0 0 {name=l75 lab=VSS}
T {RGND waits for RWL, and rises again only after RWL has fallen} 760 3000 0 0 0.16 0.16 {}
T {rgnden = dummy RWL & rwl} 760 2680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 2720 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 2750 0 0 {name=M46 l=0.25u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 2750 0 1 {name=l77 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 2850 0 0 {name=M47 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 2850 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1360 2880 0 0 {name=l79 lab=VSS}
T {16 RGND sinks, 170 fF; L = 0.25 against leakage} 1300 2920 0 0 0.16 0.16 {}
C {lab_pin.sym} 1580 2720 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2750 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2750 0 1 {name=l81 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 2750 0 0 {name=M49 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 2750 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2850 0 0 {name=M50 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2850 0 1 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2930 0 0 {name=M51 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2930 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1580 2960 0 0 {name=l85 lab=VSS}
T {dummy column driver, RGND} 1520 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1980 2860 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
T {one RGND column: 16 cells} 2040 2850 0 0 0.16 0.16 {}
C {lab_pin.sym} 1980 2890 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 2160 2720 0 0 {name=l87 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 2750 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 2750 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2750 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2750 0 1 {name=l89 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 2750 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 2750 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 2850 0 0 {name=M55 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 2850 0 1 {name=l91 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 2930 0 0 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 2930 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 3010 0 0 {name=M57 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 3010 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 2160 3040 0 0 {name=l94 lab=VSS}
T {wlen = relw & running & wl} 2100 2680 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 2720 0 0 {name=l95 lab=head}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 2750 0 0 {name=M58 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 2750 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 2850 0 0 {name=M59 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 2850 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 2700 2880 0 0 {name=l98 lab=VSS}
T {16 row drivers and 16 write drivers, 130 fF} 2640 2920 0 0 0.16 0.16 {}
C {lab_pin.sym} 2920 2720 0 0 {name=l99 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 2750 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 2750 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 2750 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 2750 0 1 {name=l101 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 2850 0 0 {name=M62 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 2850 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 2930 0 0 {name=M63 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 2930 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2920 2960 0 0 {name=l104 lab=VSS}
T {dummy row driver, WL} 2860 2680 0 0 0.2 0.2 {}
C {lab_pin.sym} 3300 2720 0 0 {name=l105 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 2750 0 0 {name=M64 l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3300 2750 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 2850 0 0 {name=M65 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 2850 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 3300 2880 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3540 2860 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
T {one WL row: 16 cells} 3600 2850 0 0 0.16 0.16 {}
C {lab_pin.sym} 3540 2890 0 0 {name=l109 lab=VSS}
T {sense: replica read column, three read ports on one bitline's capacitance} -60 3640 0 0 0.3 0.3 {}
C {lab_pin.sym} 20 4120 0 0 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4150 0 0 {name=M66 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4150 0 1 {name=l111 lab=VDD}
T {precharge, off with the release} 60 4140 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4250 0 0 {name=M67 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4250 0 1 {name=l112 lab=VSS}
T {M11} 60 4240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4330 0 0 {name=M68 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4330 0 1 {name=l113 lab=VSS}
T {M12, QB high} 60 4320 0 0 0.16 0.16 {}
C {lab_pin.sym} 20 4360 0 0 {name=l114 lab=drgnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 4250 0 0 {name=M110 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 4250 0 1 {name=l286 lab=VSS}
C {lab_pin.sym} 140 4250 0 0 {name=l287 lab=drwl}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 4330 0 0 {name=M111 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 4330 0 1 {name=l288 lab=VSS}
C {lab_pin.sym} 140 4330 0 0 {name=l289 lab=VDD}
C {lab_pin.sym} 180 4360 0 0 {name=l290 lab=drgnd}
T {second port} 200 4300 0 0 0.16 0.16 {}
T {k = 3: the real bitline has moved a third of the replica's fall} -40 4080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 4260 0 0 {name=C6 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
T {with the ports and the detector, one bitline: 45 fF} 320 4250 0 0 0.16 0.16 {}
C {lab_pin.sym} 260 4290 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 440 4120 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4150 0 0 {name=M69 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4150 0 1 {name=l117 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4250 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4250 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 440 4280 0 0 {name=l119 lab=VSS}
T {P 2/0.13 over N 0.3/0.13: trips above VDD/2 at 1.2 V and near it at 0.75 V, where both devices are near threshold} 380 4080 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 4120 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 4150 0 0 {name=M71 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 4150 0 1 {name=l121 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4250 0 0 {name=M72 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 4250 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 660 4280 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 880 4120 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 4150 0 0 {name=M73 l=0.25u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 4150 0 1 {name=l125 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 4250 0 0 {name=M74 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 4250 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 880 4280 0 0 {name=l127 lab=VSS}
T {4 sense amplifiers; L = 0.25 against leakage} 820 4320 0 0 0.16 0.16 {}
T {end: sense completion, write replica or time-out; restore and done} -60 5040 0 0 0.3 0.3 {}
C {lab_pin.sym} 20 5520 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5550 0 0 {name=M75 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5550 0 1 {name=l129 lab=VDD}
T {cleared while start is low} 60 5540 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 5550 0 0 {name=M76 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 5550 0 1 {name=l130 lab=VDD}
T {keeper} 220 5540 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5650 0 0 {name=M77 l=0.18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5650 0 1 {name=l131 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5730 0 0 {name=M78 l=0.18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5730 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5810 0 0 {name=M79 l=0.18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5810 0 1 {name=l133 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5890 0 0 {name=M80 l=0.18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5890 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 5650 0 0 {name=M81 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 5650 0 1 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 5650 0 0 {name=M82 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 5650 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 5650 0 0 {name=M83 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 5650 0 1 {name=l137 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5970 0 0 {name=M84 l=0.18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5970 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 20 6000 0 0 {name=l139 lab=VSS}
T {end latch: set by all four done, the write replica or the time-out} -40 5480 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 5520 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 5550 0 0 {name=M85 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 5550 0 1 {name=l141 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 5650 0 0 {name=M86 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 5650 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 720 5680 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 940 5520 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 5550 0 0 {name=M87 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 5550 0 1 {name=l145 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 5650 0 0 {name=M88 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 5650 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 5730 0 0 {name=M89 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 5730 0 1 {name=l147 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 5650 0 0 {name=M90 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 5650 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 940 5760 0 0 {name=l150 lab=VSS}
T {time-out from the line phase: rgnden (read) or wlen (write)} 880 5480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 5660 0 0 {name=C7 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {300 fF on 5 uA: some 20 ns at ss_cold, three times a read from line to done} 1400 5650 0 0 0.16 0.16 {}
C {lab_pin.sym} 1340 5690 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1520 5520 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 5550 0 0 {name=M92 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 5550 0 1 {name=l153 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 5650 0 0 {name=M93 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 5650 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 1520 5680 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1740 5360 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 5390 0 0 {name=M94 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 5390 0 1 {name=l157 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 5470 0 0 {name=M95 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 5470 0 1 {name=l158 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 5550 0 0 {name=M96 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 5550 0 1 {name=l159 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 5650 0 0 {name=M97 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 5650 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 5650 0 0 {name=M98 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 5650 0 1 {name=l161 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 5650 0 0 {name=M99 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 5650 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 1740 5680 0 0 {name=l163 lab=VSS}
T {done = stopped & precharge on & saen low} 1680 5320 0 0 0.2 0.2 {}
T {write replica: a bit cell written to 0 through the dummy WL and WWL} -60 6440 0 0 0.3 0.3 {}
C {lab_pin.sym} 20 6920 0 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6950 0 0 {name=M100 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6950 0 1 {name=l165 lab=VDD}
T {M5} 60 6940 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7050 0 0 {name=M101 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7050 0 1 {name=l166 lab=VSS}
T {M3} 60 7040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7130 0 0 {name=M102 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7130 0 1 {name=l167 lab=VSS}
T {M1, foot cut by BL low} 60 7120 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 7050 0 0 {name=M103 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 7050 0 1 {name=l168 lab=VSS}
T {reset to QB low} 220 7040 0 0 0.16 0.16 {}
C {lab_pin.sym} 20 7160 0 0 {name=l169 lab=VSS}
T {QB side} -40 6880 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 6920 0 0 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 6950 0 0 {name=M104 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 6950 0 1 {name=l171 lab=VDD}
T {M6} 440 6940 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 6950 0 0 {name=M105 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 6950 0 1 {name=l172 lab=VDD}
T {reset to Q high} 600 6940 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 7050 0 0 {name=M106 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 7050 0 1 {name=l173 lab=VSS}
T {M4} 440 7040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 7130 0 0 {name=M107 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 7130 0 1 {name=l174 lab=VSS}
T {M2} 440 7120 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 7050 0 0 {name=M108 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 7050 0 1 {name=l175 lab=VSS}
T {M8} 600 7040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 7130 0 0 {name=M109 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 7130 0 1 {name=l176 lab=VSS}
T {M10, BL driven low} 600 7120 0 0 0.16 0.16 {}
C {lab_pin.sym} 400 7160 0 0 {name=l177 lab=VSS}
T {Q side} 340 6880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 7060 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
T {storage node and margin} 860 7050 0 0 0.16 0.16 {}
C {lab_pin.sym} 800 7090 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} -20 -210 0 0 {name=l179 lab=start}
C {lab_pin.sym} -20 130 0 0 {name=l180 lab=start}
C {lab_pin.sym} 140 -210 0 0 {name=l181 lab=stop_n}
C {lab_pin.sym} -20 50 0 0 {name=l182 lab=stop_n}
C {lab_pin.sym} 140 -130 0 0 {name=l183 lab=dwl}
C {lab_pin.sym} 140 50 0 0 {name=l184 lab=dwl}
C {lab_pin.sym} 140 -50 0 0 {name=l185 lab=rgnden}
C {lab_pin.sym} 300 50 0 0 {name=l186 lab=rgnden}
C {lab_pin.sym} 740 -50 0 0 {name=l187 lab=rwl}
C {lab_pin.sym} 740 50 0 0 {name=l188 lab=rwl}
C {lab_pin.sym} 900 -50 0 0 {name=l189 lab=stop_n}
C {lab_pin.sym} 740 130 0 0 {name=l190 lab=stop_n}
C {lab_pin.sym} 1340 -50 0 0 {name=l191 lab=pre}
C {lab_pin.sym} 40 1400 0 1 {name=l192 lab=wwl}
C {lab_pin.sym} 340 1350 0 0 {name=l193 lab=wwlen}
C {lab_pin.sym} 180 1450 0 0 {name=l194 lab=wwlen}
C {lab_pin.sym} 1420 1350 0 0 {name=l195 lab=dwwl}
C {lab_pin.sym} 1420 1450 0 0 {name=l196 lab=dwwl}
C {lab_pin.sym} 1580 1350 0 0 {name=l197 lab=wl}
C {lab_pin.sym} 1420 1530 0 0 {name=l198 lab=wl}
C {lab_pin.sym} -20 2750 0 0 {name=l199 lab=rwl}
C {lab_pin.sym} -20 2930 0 0 {name=l200 lab=rwl}
C {lab_pin.sym} 140 2750 0 0 {name=l201 lab=rwlen}
C {lab_pin.sym} -20 2850 0 0 {name=l202 lab=rwlen}
C {lab_pin.sym} 780 2750 0 0 {name=l203 lab=rwl}
C {lab_pin.sym} 780 2850 0 0 {name=l204 lab=rwl}
C {lab_pin.sym} 940 2750 0 0 {name=l205 lab=drwl}
C {lab_pin.sym} 780 2930 0 0 {name=l206 lab=drwl}
C {lab_pin.sym} 1540 2750 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 1700 2750 0 0 {name=l210 lab=rgnden}
C {lab_pin.sym} 1540 2930 0 0 {name=l211 lab=sae}
C {lab_pin.sym} 1540 2850 0 0 {name=l212 lab=rgnden}
C {lab_pin.sym} 2120 2750 0 0 {name=l213 lab=relw}
C {lab_pin.sym} 2120 2850 0 0 {name=l214 lab=relw}
C {lab_pin.sym} 2280 2750 0 0 {name=l215 lab=stop_n}
C {lab_pin.sym} 2120 2930 0 0 {name=l216 lab=stop_n}
C {lab_pin.sym} 2440 2750 0 0 {name=l217 lab=wl}
C {lab_pin.sym} 2120 3010 0 0 {name=l218 lab=wl}
C {lab_pin.sym} 2880 2750 0 0 {name=l219 lab=wl}
C {lab_pin.sym} 2880 2930 0 0 {name=l220 lab=wl}
C {lab_pin.sym} 3040 2750 0 0 {name=l221 lab=wlen}
C {lab_pin.sym} 2880 2850 0 0 {name=l222 lab=wlen}
C {lab_pin.sym} -20 4150 0 0 {name=l223 lab=rel}
C {lab_pin.sym} -20 4250 0 0 {name=l224 lab=drwl}
C {lab_pin.sym} -20 4330 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} -20 5550 0 0 {name=l226 lab=start}
C {lab_pin.sym} -20 5970 0 0 {name=l227 lab=start}
C {lab_pin.sym} 140 5550 0 0 {name=l228 lab=stop}
C {lab_pin.sym} 460 5650 0 0 {name=l229 lab=stop}
C {lab_pin.sym} -20 5650 0 0 {name=l230 lab=done0}
C {lab_pin.sym} -20 5730 0 0 {name=l231 lab=done1}
C {lab_pin.sym} -20 5810 0 0 {name=l232 lab=done2}
C {lab_pin.sym} -20 5890 0 0 {name=l233 lab=done3}
C {lab_pin.sym} 140 5650 0 0 {name=l234 lab=write_qb}
C {lab_pin.sym} 300 5650 0 0 {name=l235 lab=timeout}
C {lab_pin.sym} 900 5550 0 0 {name=l236 lab=rel}
C {lab_pin.sym} 900 5650 0 0 {name=l237 lab=rgnden}
C {lab_pin.sym} 900 5730 0 0 {name=l238 lab=VDD}
C {lab_pin.sym} 1060 5650 0 0 {name=l239 lab=wlen}
C {lab_pin.sym} 1700 5390 0 0 {name=l241 lab=stop_n}
C {lab_pin.sym} 1700 5650 0 0 {name=l242 lab=stop_n}
C {lab_pin.sym} 1700 5470 0 0 {name=l243 lab=rel}
C {lab_pin.sym} 1860 5650 0 0 {name=l244 lab=rel}
C {lab_pin.sym} 1700 5550 0 0 {name=l245 lab=saen}
C {lab_pin.sym} 2020 5650 0 0 {name=l246 lab=saen}
C {lab_pin.sym} -20 6950 0 0 {name=l247 lab=write_q}
C {lab_pin.sym} -20 7050 0 0 {name=l248 lab=write_q}
C {lab_pin.sym} -20 7130 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 140 7050 0 0 {name=l250 lab=relw_n}
C {lab_pin.sym} 520 6950 0 0 {name=l251 lab=relw}
C {lab_pin.sym} 360 7130 0 0 {name=l252 lab=VDD}
C {lab_pin.sym} 520 7050 0 0 {name=l253 lab=dwl}
C {lab_pin.sym} 520 7130 0 0 {name=l254 lab=dwwl}
C {lab_wire.sym} 20 0 0 0 {name=l255 lab=wwlen_n}
C {lab_pin.sym} 560 0 0 1 {name=l256 lab=wwlen}
C {lab_wire.sym} 780 0 0 0 {name=l257 lab=rwlen_n}
C {lab_pin.sym} 1160 0 0 1 {name=l258 lab=rwlen}
C {lab_pin.sym} 1380 0 0 1 {name=l259 lab=head}
C {lab_wire.sym} 220 1400 0 0 {name=l260 lab=dwwl_b}
C {lab_pin.sym} 600 1400 0 1 {name=l261 lab=dwwl}
C {lab_wire.sym} 1020 1400 0 0 {name=l262 lab=rel_n}
C {lab_pin.sym} 1240 1400 0 1 {name=l263 lab=rel}
C {lab_pin.sym} 1460 1400 0 1 {name=l264 lab=relw_n}
C {lab_pin.sym} 1840 1400 0 1 {name=l265 lab=relw}
C {lab_wire.sym} 20 2800 0 0 {name=l266 lab=drwl_b}
C {lab_pin.sym} 400 2800 0 1 {name=l267 lab=drwl}
C {lab_wire.sym} 820 2800 0 0 {name=l268 lab=rgnden_n}
C {lab_pin.sym} 1360 2800 0 1 {name=l269 lab=rgnden}
C {lab_pin.sym} 1580 2800 0 1 {name=l270 lab=drgnd}
C {lab_wire.sym} 2160 2800 0 0 {name=l271 lab=wlen_n}
C {lab_pin.sym} 2700 2800 0 1 {name=l272 lab=wlen}
C {lab_wire.sym} 2920 2800 0 0 {name=l273 lab=dwl_b}
C {lab_pin.sym} 3300 2800 0 1 {name=l274 lab=dwl}
C {lab_wire.sym} 20 4200 0 0 {name=l275 lab=rbl}
C {lab_wire.sym} 440 4200 0 0 {name=l276 lab=sensed}
C {lab_wire.sym} 660 4200 0 0 {name=l277 lab=saen_n}
C {lab_pin.sym} 880 4200 0 1 {name=l278 lab=saen}
C {lab_pin.sym} 20 5600 0 1 {name=l279 lab=stop_n}
C {lab_pin.sym} 720 5600 0 1 {name=l280 lab=stop}
C {lab_wire.sym} 940 5600 0 0 {name=l281 lab=tnode}
C {lab_pin.sym} 1520 5600 0 1 {name=l282 lab=timeout}
C {lab_pin.sym} 1740 5600 0 1 {name=l283 lab=done}
C {lab_pin.sym} 20 7000 0 1 {name=l284 lab=write_qb}
C {lab_pin.sym} 400 7000 0 1 {name=l285 lab=write_q}
N 20 -180 20 -20 {}
N 180 -180 180 -160 {}
N 180 -100 180 -80 {}
N 20 -240 180 -240 {}
N 20 -20 180 -20 {}
N 20 -20 20 0 {}
N 20 20 180 20 {}
N 180 20 340 20 {}
N 20 80 180 80 {}
N 180 80 340 80 {}
N 20 80 20 100 {}
N 20 0 20 20 {}
N 560 -20 560 0 {}
N 560 0 560 20 {}
N 780 -80 940 -80 {}
N 780 -20 940 -20 {}
N 780 -20 780 0 {}
N 780 80 780 100 {}
N 780 0 780 20 {}
N 1160 -20 1160 0 {}
N 1160 0 1160 20 {}
N 1380 -20 1380 0 {}
N 40 1430 40 1400 {}
N 220 1320 380 1320 {}
N 220 1380 380 1380 {}
N 220 1380 220 1400 {}
N 220 1480 220 1500 {}
N 220 1400 220 1420 {}
N 600 1380 600 1400 {}
N 600 1400 600 1420 {}
N 840 1430 840 1400 {}
N 1020 1380 1020 1400 {}
N 1020 1400 1020 1420 {}
N 1020 1480 1020 1500 {}
N 1240 1380 1240 1400 {}
N 1240 1400 1240 1420 {}
N 1460 1320 1620 1320 {}
N 1460 1380 1620 1380 {}
N 1460 1380 1460 1400 {}
N 1460 1480 1460 1500 {}
N 1460 1400 1460 1420 {}
N 1840 1380 1840 1400 {}
N 1840 1400 1840 1420 {}
N 20 2720 180 2720 {}
N 20 2780 180 2780 {}
N 20 2780 20 2800 {}
N 20 2880 20 2900 {}
N 20 2800 20 2820 {}
N 400 2780 400 2800 {}
N 400 2800 400 2820 {}
N 640 2830 640 2800 {}
N 820 2720 980 2720 {}
N 820 2780 980 2780 {}
N 820 2780 820 2800 {}
N 820 2880 820 2900 {}
N 820 2800 820 2820 {}
N 1360 2780 1360 2800 {}
N 1360 2800 1360 2820 {}
N 1580 2720 1740 2720 {}
N 1580 2780 1740 2780 {}
N 1580 2780 1580 2800 {}
N 1580 2880 1580 2900 {}
N 1580 2800 1580 2820 {}
N 1980 2830 1980 2800 {}
N 2160 2720 2320 2720 {}
N 2320 2720 2480 2720 {}
N 2160 2780 2320 2780 {}
N 2320 2780 2480 2780 {}
N 2160 2780 2160 2800 {}
N 2160 2880 2160 2900 {}
N 2160 2960 2160 2980 {}
N 2160 2800 2160 2820 {}
N 2700 2780 2700 2800 {}
N 2700 2800 2700 2820 {}
N 2920 2720 3080 2720 {}
N 2920 2780 3080 2780 {}
N 2920 2780 2920 2800 {}
N 2920 2880 2920 2900 {}
N 2920 2800 2920 2820 {}
N 3300 2780 3300 2800 {}
N 3300 2800 3300 2820 {}
N 3540 2830 3540 2800 {}
N 20 4180 20 4200 {}
N 20 4280 20 4300 {}
N 20 4200 20 4220 {}
N 260 4230 260 4200 {}
N 440 4180 440 4200 {}
N 440 4200 440 4220 {}
N 660 4180 660 4200 {}
N 660 4200 660 4220 {}
N 880 4180 880 4200 {}
N 880 4200 880 4220 {}
N 20 5520 180 5520 {}
N 20 5580 180 5580 {}
N 20 5580 20 5600 {}
N 20 5680 20 5700 {}
N 20 5760 20 5780 {}
N 20 5840 20 5860 {}
N 180 5680 180 5920 {}
N 340 5680 340 5920 {}
N 500 5680 500 5920 {}
N 20 5620 180 5620 {}
N 180 5620 340 5620 {}
N 340 5620 500 5620 {}
N 20 5920 180 5920 {}
N 180 5920 340 5920 {}
N 340 5920 500 5920 {}
N 20 5920 20 5940 {}
N 20 5600 20 5620 {}
N 720 5580 720 5600 {}
N 720 5600 720 5620 {}
N 940 5580 940 5600 {}
N 940 5680 940 5700 {}
N 1100 5680 1100 5700 {}
N 940 5620 1100 5620 {}
N 940 5700 1100 5700 {}
N 940 5600 940 5620 {}
N 1340 5630 1340 5600 {}
N 1520 5580 1520 5600 {}
N 1520 5600 1520 5620 {}
N 1740 5420 1740 5440 {}
N 1740 5500 1740 5520 {}
N 1740 5580 1740 5600 {}
N 1740 5620 1900 5620 {}
N 1900 5620 2060 5620 {}
N 1740 5680 1900 5680 {}
N 1900 5680 2060 5680 {}
N 1740 5600 1740 5620 {}
N 20 6980 20 7000 {}
N 20 7080 20 7100 {}
N 180 7080 180 7160 {}
N 20 7020 180 7020 {}
N 20 7160 180 7160 {}
N 20 7000 20 7020 {}
N 400 6920 560 6920 {}
N 400 6980 560 6980 {}
N 400 6980 400 7000 {}
N 400 7080 400 7100 {}
N 560 7080 560 7100 {}
N 400 7020 560 7020 {}
N 400 7160 560 7160 {}
N 400 7000 400 7020 {}
N 800 7030 800 7000 {}
N 20 0 500 0 {lab=wwlen_n}
N 500 -50 500 0 {}
N 500 0 500 50 {}
N 500 -50 520 -50 {}
N 500 50 520 50 {}
N 780 0 1100 0 {lab=rwlen_n}
N 1100 -50 1100 0 {}
N 1100 0 1100 50 {}
N 1100 -50 1120 -50 {}
N 1100 50 1120 50 {}
N 40 1400 160 1400 {lab=wwl}
N 160 1350 160 1400 {}
N 160 1400 160 1530 {}
N 160 1350 180 1350 {}
N 160 1530 180 1530 {}
N 220 1400 540 1400 {lab=dwwl_b}
N 540 1350 540 1400 {}
N 540 1400 540 1450 {}
N 540 1350 560 1350 {}
N 540 1450 560 1450 {}
N 600 1400 840 1400 {lab=dwwl}
N 840 1400 960 1400 {lab=dwwl}
N 960 1350 960 1400 {}
N 960 1400 960 1450 {}
N 960 1350 980 1350 {}
N 960 1450 980 1450 {}
N 1020 1400 1180 1400 {lab=rel_n}
N 1180 1350 1180 1400 {}
N 1180 1400 1180 1450 {}
N 1180 1350 1200 1350 {}
N 1180 1450 1200 1450 {}
N 1460 1400 1780 1400 {lab=relw_n}
N 1780 1350 1780 1400 {}
N 1780 1400 1780 1450 {}
N 1780 1350 1800 1350 {}
N 1780 1450 1800 1450 {}
N 20 2800 340 2800 {lab=drwl_b}
N 340 2750 340 2800 {}
N 340 2800 340 2850 {}
N 340 2750 360 2750 {}
N 340 2850 360 2850 {}
N 400 2800 640 2800 {lab=drwl}
N 820 2800 1300 2800 {lab=rgnden_n}
N 1300 2750 1300 2800 {}
N 1300 2800 1300 2850 {}
N 1300 2750 1320 2750 {}
N 1300 2850 1320 2850 {}
N 1580 2800 1980 2800 {lab=drgnd}
N 2160 2800 2640 2800 {lab=wlen_n}
N 2640 2750 2640 2800 {}
N 2640 2800 2640 2850 {}
N 2640 2750 2660 2750 {}
N 2640 2850 2660 2850 {}
N 2920 2800 3240 2800 {lab=dwl_b}
N 3240 2750 3240 2800 {}
N 3240 2800 3240 2850 {}
N 3240 2750 3260 2750 {}
N 3240 2850 3260 2850 {}
N 3300 2800 3540 2800 {lab=dwl}
N 20 4200 180 4200 {lab=rbl}
N 180 4200 260 4200 {lab=rbl}
N 180 4200 180 4220 {}
N 180 4280 180 4300 {}
N 260 4200 380 4200 {lab=rbl}
N 380 4150 380 4200 {}
N 380 4200 380 4250 {}
N 380 4150 400 4150 {}
N 380 4250 400 4250 {}
N 440 4200 600 4200 {lab=sensed}
N 600 4150 600 4200 {}
N 600 4200 600 4250 {}
N 600 4150 620 4150 {}
N 600 4250 620 4250 {}
N 660 4200 820 4200 {lab=saen_n}
N 820 4150 820 4200 {}
N 820 4200 820 4250 {}
N 820 4150 840 4150 {}
N 820 4250 840 4250 {}
N 20 5600 660 5600 {lab=stop_n}
N 660 5550 660 5600 {}
N 660 5600 660 5650 {}
N 660 5550 680 5550 {}
N 660 5650 680 5650 {}
N 940 5600 1340 5600 {lab=tnode}
N 1340 5600 1460 5600 {lab=tnode}
N 1460 5550 1460 5600 {}
N 1460 5600 1460 5650 {}
N 1460 5550 1480 5550 {}
N 1460 5650 1480 5650 {}
N 20 7000 340 7000 {lab=write_qb}
N 340 6950 340 7000 {}
N 340 7000 340 7050 {}
N 340 6950 360 6950 {}
N 340 7050 360 7050 {}
N 400 7000 800 7000 {lab=write_q}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4250 0 0 {name=M113 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4220 0 0 {name=l300 lab=rbl}
C {lab_pin.sym} 1980 4250 0 0 {name=l301 lab=drwl}
C {lab_pin.sym} 2020 4250 0 1 {name=l302 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4330 0 0 {name=M114 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 4330 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 2020 4330 0 1 {name=l304 lab=VSS}
C {lab_pin.sym} 2020 4360 0 0 {name=l305 lab=drgnd}
N 2020 4280 2020 4300 {}
T {third port} 2060 4300 0 0 0.16 0.16 {}
