v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch on three devices: latch n, word switch, input} 540 -720 0 0 0.4 0.4 {}
T {latch n 1/0.2 and p 1/0.13: small load on outl and outr,
so the latch regenerates early at 0.75 V} 880 -660 0 0 0.2 0.2 {}
T {reset of outl, outr, left and right, 1 um:
equal levels before sae, whatever the last read} 420 -660 0 0 0.2 0.2 {}
T {left and right run across the four words} 1580 -290 0 0 0.2 0.2 {}
T {word 0} -100 600 0 0 0.3 0.3 {}
T {word 1} 500 600 0 0 0.3 0.3 {}
T {word 2} 1100 600 0 0 0.3 0.3 {}
T {word 3} 1700 600 0 0 0.3 0.3 {}
T {word switch 2/0.13, as wide as the
input so that it costs little drive} -560 -220 0 0 0.2 0.2 {}
T {input pair 2/0.3, source on the footer,
no clocked tail below it} -560 -120 0 0 0.2 0.2 {}
T {footer 2/0.13, on while the word is
selected: an idle pair has two off devices
in its leakage path} -560 -20 0 0 0.2 0.2 {}
T {sae reaches the switches of the selected
word only; 2 um PMOS passes the edge at
0.75 V, where the NMOS stops near 0.15 V} -560 220 0 0 0.2 0.2 {}
T {sel_n: long PMOS against leakage} -560 380 0 0 0.2 0.2 {}
T {set and reset: inverters fed from sae, held
low while sae is low, so the idle latch
never reaches dout} 2660 -720 0 0 0.2 0.2 {}
T {pull-up 2/0.2 twice, straight from outl:
one stage to dout, and the stack with the
longer channel holds the idle leakage down} 2900 -400 0 0 0.2 0.2 {}
T {copy of the pull-up on outr:
equal load on both latch outputs} 2660 -100 0 0 0.2 0.2 {}
T {pull-down 2.5 um twice, stacked
with sae against leakage} 2860 100 0 0 0.2 0.2 {}
T {keeper, off while dout is driven} 3240 -370 0 0 0.2 0.2 {}
T {done = set and dout, or reset and not dout;
long PMOS at the supply against leakage} 3860 -700 0 0 0.2 0.2 {}
T {wire loads} 2660 170 0 0 0.3 0.3 {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=bl0}
C {ipin.sym} -700 -570 0 0 {name=p2 lab=bl1}
C {ipin.sym} -700 -540 0 0 {name=p3 lab=bl2}
C {ipin.sym} -700 -510 0 0 {name=p4 lab=bl3}
C {ipin.sym} -700 -480 0 0 {name=p5 lab=vref}
C {ipin.sym} -700 -450 0 0 {name=p6 lab=sel0}
C {ipin.sym} -700 -420 0 0 {name=p7 lab=sel1}
C {ipin.sym} -700 -390 0 0 {name=p8 lab=sel2}
C {ipin.sym} -700 -360 0 0 {name=p9 lab=sel3}
C {ipin.sym} -700 -330 0 0 {name=p10 lab=sae}
C {opin.sym} 4400 -115 0 0 {name=p11 lab=dout}
C {opin.sym} 4400 -420 0 0 {name=p12 lab=done}
C {iopin.sym} -700 -270 0 0 {name=p13 lab=VDD}
C {iopin.sym} -700 -240 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 250 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2800 250 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2900 250 0 0 {name=C5 model=cparasitic C=0.3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3000 250 0 0 {name=C6 model=cparasitic C=0.3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3100 250 0 0 {name=C7 model=cparasitic C=0.3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3200 250 0 0 {name=C8 model=cparasitic C=0.3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3300 250 0 0 {name=C9 model=cparasitic C=0.3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3400 250 0 0 {name=C10 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3500 250 0 0 {name=C11 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2700 220 0 0 {name=l801 lab=outl}
C {lab_pin.sym} 2800 220 0 0 {name=l802 lab=outr}
C {lab_pin.sym} 2900 220 0 0 {name=l803 lab=sae_n}
C {lab_pin.sym} 3000 220 0 0 {name=l804 lab=set}
C {lab_pin.sym} 3100 220 0 0 {name=l805 lab=set_n}
C {lab_pin.sym} 3200 220 0 0 {name=l806 lab=reset}
C {lab_pin.sym} 3300 220 0 0 {name=l807 lab=hold_n}
C {lab_pin.sym} 3400 220 0 0 {name=l808 lab=dout}
C {lab_pin.sym} 3500 220 0 0 {name=l809 lab=done}
C {lab_pin.sym} 2700 280 0 0 {name=l811 lab=VSS}
C {lab_pin.sym} 2800 280 0 0 {name=l812 lab=VSS}
C {lab_pin.sym} 2900 280 0 0 {name=l813 lab=VSS}
C {lab_pin.sym} 3000 280 0 0 {name=l814 lab=VSS}
C {lab_pin.sym} 3100 280 0 0 {name=l815 lab=VSS}
C {lab_pin.sym} 3200 280 0 0 {name=l816 lab=VSS}
C {lab_pin.sym} 3300 280 0 0 {name=l817 lab=VSS}
C {lab_pin.sym} 3400 280 0 0 {name=l818 lab=VSS}
C {lab_pin.sym} 3500 280 0 0 {name=l819 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Msw0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -200 0 1 {name=Mswr0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Min0 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -100 0 1 {name=Mref0 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 -10 0 0 {name=Mfoot0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 260 0 0 {name=Mtgn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=Mtgp0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=Mfoff0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 380 0 0 {name=Mseln_p0 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 470 0 0 {name=Mseln_n0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -230 20 -300 {}
N 240 -230 240 -340 {}
N 20 -170 20 -130 {}
N 240 -170 240 -130 {}
N 20 -70 20 -40 {}
N 240 -70 240 -40 {}
N 20 -40 130 -40 {}
N 130 -40 240 -40 {}
N -20 -200 -100 -200 {}
N -100 -200 -100 150 {}
N 280 -200 340 -200 {}
N 340 -200 340 150 {}
N -100 150 60 150 {}
N 60 150 220 150 {}
N 220 150 340 150 {}
N 60 150 60 230 {}
N 220 150 220 230 {}
N 340 150 340 230 {}
N 60 290 220 290 {}
N 120 410 120 425 {}
N 120 425 120 440 {}
N 80 380 80 470 {}
N 120 425 160 425 {}
N 160 425 280 425 {}
N 160 425 160 260 {}
N 160 260 180 260 {}
N 280 425 280 260 {}
N 280 260 300 260 {}
N 20 -200 40 -200 {}
N 240 -200 220 -200 {}
N 20 -100 40 -100 {}
N 240 -100 220 -100 {}
N 130 -10 150 -10 {}
N 60 260 80 260 {}
N 220 260 240 260 {}
N 340 260 360 260 {}
N 120 380 140 380 {}
N 120 470 140 470 {}
C {lab_pin.sym} 40 -200 0 1 {name=l001 lab=VSS}
C {lab_pin.sym} 220 -200 0 0 {name=l002 lab=VSS}
C {lab_pin.sym} 40 -100 0 1 {name=l003 lab=VSS}
C {lab_pin.sym} 220 -100 0 0 {name=l004 lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=l005 lab=bl0}
C {lab_pin.sym} 280 -100 0 1 {name=l006 lab=vref}
C {lab_pin.sym} 90 -10 0 0 {name=l007 lab=sel0}
C {lab_pin.sym} 150 -10 0 1 {name=l008 lab=VSS}
C {lab_pin.sym} 130 20 0 1 {name=l009 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l010 lab=sel0}
C {lab_pin.sym} 80 260 0 1 {name=l011 lab=VSS}
C {lab_pin.sym} 240 260 0 1 {name=l012 lab=VDD}
C {lab_pin.sym} 360 260 0 1 {name=l013 lab=VSS}
C {lab_pin.sym} 340 290 0 1 {name=l014 lab=VSS}
C {lab_pin.sym} 60 290 0 0 {name=l015 lab=sae}
C {lab_pin.sym} 120 350 0 1 {name=l016 lab=VDD}
C {lab_pin.sym} 140 380 0 1 {name=l017 lab=VDD}
C {lab_pin.sym} 140 470 0 1 {name=l018 lab=VSS}
C {lab_pin.sym} 120 500 0 1 {name=l019 lab=VSS}
C {lab_pin.sym} 80 380 0 0 {name=l020 lab=sel0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=Msw1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -200 0 1 {name=Mswr1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=Min1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -100 0 1 {name=Mref1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 710 -10 0 0 {name=Mfoot1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=Mtgn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=Mtgp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 260 0 0 {name=Mfoff1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 380 0 0 {name=Mseln_p1 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 470 0 0 {name=Mseln_n1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -230 620 -300 {}
N 840 -230 840 -340 {}
N 620 -170 620 -130 {}
N 840 -170 840 -130 {}
N 620 -70 620 -40 {}
N 840 -70 840 -40 {}
N 620 -40 730 -40 {}
N 730 -40 840 -40 {}
N 580 -200 500 -200 {}
N 500 -200 500 150 {}
N 880 -200 940 -200 {}
N 940 -200 940 150 {}
N 500 150 660 150 {}
N 660 150 820 150 {}
N 820 150 940 150 {}
N 660 150 660 230 {}
N 820 150 820 230 {}
N 940 150 940 230 {}
N 660 290 820 290 {}
N 720 410 720 425 {}
N 720 425 720 440 {}
N 680 380 680 470 {}
N 720 425 760 425 {}
N 760 425 880 425 {}
N 760 425 760 260 {}
N 760 260 780 260 {}
N 880 425 880 260 {}
N 880 260 900 260 {}
N 620 -200 640 -200 {}
N 840 -200 820 -200 {}
N 620 -100 640 -100 {}
N 840 -100 820 -100 {}
N 730 -10 750 -10 {}
N 660 260 680 260 {}
N 820 260 840 260 {}
N 940 260 960 260 {}
N 720 380 740 380 {}
N 720 470 740 470 {}
C {lab_pin.sym} 640 -200 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 820 -200 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 640 -100 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 820 -100 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 580 -100 0 0 {name=l105 lab=bl1}
C {lab_pin.sym} 880 -100 0 1 {name=l106 lab=vref}
C {lab_pin.sym} 690 -10 0 0 {name=l107 lab=sel1}
C {lab_pin.sym} 750 -10 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 730 20 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 620 260 0 0 {name=l110 lab=sel1}
C {lab_pin.sym} 680 260 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 840 260 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 960 260 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 940 290 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 660 290 0 0 {name=l115 lab=sae}
C {lab_pin.sym} 720 350 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 740 380 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 740 470 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 720 500 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 680 380 0 0 {name=l120 lab=sel1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=Msw2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -200 0 1 {name=Mswr2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=Min2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -100 0 1 {name=Mref2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1310 -10 0 0 {name=Mfoot2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 260 0 0 {name=Mtgn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=Mtgp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 260 0 0 {name=Mfoff2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 380 0 0 {name=Mseln_p2 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 470 0 0 {name=Mseln_n2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 -230 1220 -300 {}
N 1440 -230 1440 -340 {}
N 1220 -170 1220 -130 {}
N 1440 -170 1440 -130 {}
N 1220 -70 1220 -40 {}
N 1440 -70 1440 -40 {}
N 1220 -40 1330 -40 {}
N 1330 -40 1440 -40 {}
N 1180 -200 1100 -200 {}
N 1100 -200 1100 150 {}
N 1480 -200 1540 -200 {}
N 1540 -200 1540 150 {}
N 1100 150 1260 150 {}
N 1260 150 1420 150 {}
N 1420 150 1540 150 {}
N 1260 150 1260 230 {}
N 1420 150 1420 230 {}
N 1540 150 1540 230 {}
N 1260 290 1420 290 {}
N 1320 410 1320 425 {}
N 1320 425 1320 440 {}
N 1280 380 1280 470 {}
N 1320 425 1360 425 {}
N 1360 425 1480 425 {}
N 1360 425 1360 260 {}
N 1360 260 1380 260 {}
N 1480 425 1480 260 {}
N 1480 260 1500 260 {}
N 1220 -200 1240 -200 {}
N 1440 -200 1420 -200 {}
N 1220 -100 1240 -100 {}
N 1440 -100 1420 -100 {}
N 1330 -10 1350 -10 {}
N 1260 260 1280 260 {}
N 1420 260 1440 260 {}
N 1540 260 1560 260 {}
N 1320 380 1340 380 {}
N 1320 470 1340 470 {}
C {lab_pin.sym} 1240 -200 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 1420 -200 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 1240 -100 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1420 -100 0 0 {name=l204 lab=VSS}
C {lab_pin.sym} 1180 -100 0 0 {name=l205 lab=bl2}
C {lab_pin.sym} 1480 -100 0 1 {name=l206 lab=vref}
C {lab_pin.sym} 1290 -10 0 0 {name=l207 lab=sel2}
C {lab_pin.sym} 1350 -10 0 1 {name=l208 lab=VSS}
C {lab_pin.sym} 1330 20 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1220 260 0 0 {name=l210 lab=sel2}
C {lab_pin.sym} 1280 260 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1440 260 0 1 {name=l212 lab=VDD}
C {lab_pin.sym} 1560 260 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 1540 290 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 1260 290 0 0 {name=l215 lab=sae}
C {lab_pin.sym} 1320 350 0 1 {name=l216 lab=VDD}
C {lab_pin.sym} 1340 380 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 1340 470 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 1320 500 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 1280 380 0 0 {name=l220 lab=sel2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=Msw3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -200 0 1 {name=Mswr3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=Min3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -100 0 1 {name=Mref3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1910 -10 0 0 {name=Mfoot3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 260 0 0 {name=Mtgn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 260 0 0 {name=Mtgp3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 260 0 0 {name=Mfoff3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 380 0 0 {name=Mseln_p3 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 470 0 0 {name=Mseln_n3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 -230 1820 -300 {}
N 2040 -230 2040 -340 {}
N 1820 -170 1820 -130 {}
N 2040 -170 2040 -130 {}
N 1820 -70 1820 -40 {}
N 2040 -70 2040 -40 {}
N 1820 -40 1930 -40 {}
N 1930 -40 2040 -40 {}
N 1780 -200 1700 -200 {}
N 1700 -200 1700 150 {}
N 2080 -200 2140 -200 {}
N 2140 -200 2140 150 {}
N 1700 150 1860 150 {}
N 1860 150 2020 150 {}
N 2020 150 2140 150 {}
N 1860 150 1860 230 {}
N 2020 150 2020 230 {}
N 2140 150 2140 230 {}
N 1860 290 2020 290 {}
N 1920 410 1920 425 {}
N 1920 425 1920 440 {}
N 1880 380 1880 470 {}
N 1920 425 1960 425 {}
N 1960 425 2080 425 {}
N 1960 425 1960 260 {}
N 1960 260 1980 260 {}
N 2080 425 2080 260 {}
N 2080 260 2100 260 {}
N 1820 -200 1840 -200 {}
N 2040 -200 2020 -200 {}
N 1820 -100 1840 -100 {}
N 2040 -100 2020 -100 {}
N 1930 -10 1950 -10 {}
N 1860 260 1880 260 {}
N 2020 260 2040 260 {}
N 2140 260 2160 260 {}
N 1920 380 1940 380 {}
N 1920 470 1940 470 {}
C {lab_pin.sym} 1840 -200 0 1 {name=l301 lab=VSS}
C {lab_pin.sym} 2020 -200 0 0 {name=l302 lab=VSS}
C {lab_pin.sym} 1840 -100 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 2020 -100 0 0 {name=l304 lab=VSS}
C {lab_pin.sym} 1780 -100 0 0 {name=l305 lab=bl3}
C {lab_pin.sym} 2080 -100 0 1 {name=l306 lab=vref}
C {lab_pin.sym} 1890 -10 0 0 {name=l307 lab=sel3}
C {lab_pin.sym} 1950 -10 0 1 {name=l308 lab=VSS}
C {lab_pin.sym} 1930 20 0 1 {name=l309 lab=VSS}
C {lab_pin.sym} 1820 260 0 0 {name=l310 lab=sel3}
C {lab_pin.sym} 1880 260 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 2040 260 0 1 {name=l312 lab=VDD}
C {lab_pin.sym} 2160 260 0 1 {name=l313 lab=VSS}
C {lab_pin.sym} 2140 290 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} 1860 290 0 0 {name=l315 lab=sae}
C {lab_pin.sym} 1920 350 0 1 {name=l316 lab=VDD}
C {lab_pin.sym} 1940 380 0 1 {name=l317 lab=VDD}
C {lab_pin.sym} 1940 470 0 1 {name=l318 lab=VSS}
C {lab_pin.sym} 1920 500 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 1880 380 0 0 {name=l320 lab=sel3}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -420 0 0 {name=Mxn1 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -420 0 1 {name=Mxn2 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -520 0 0 {name=Mxp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -520 0 1 {name=Mxp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -520 0 0 {name=Mr1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -520 0 0 {name=Mr3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -520 0 1 {name=Mr2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -520 0 1 {name=Mr4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -300 580 -300 {}
N 580 -300 620 -300 {}
N 620 -300 920 -300 {}
N 920 -300 1220 -300 {}
N 1220 -300 1820 -300 {}
N 1820 -300 1900 -300 {}
N 240 -340 840 -340 {}
N 840 -340 1140 -340 {}
N 1140 -340 1440 -340 {}
N 1440 -340 1540 -340 {}
N 1540 -340 2040 -340 {}
N 2040 -340 2120 -340 {}
N 920 -390 920 -300 {}
N 1140 -390 1140 -340 {}
N 580 -490 580 -300 {}
N 1540 -490 1540 -340 {}
N 920 -490 920 -470 {}
N 920 -470 920 -450 {}
N 1140 -490 1140 -480 {}
N 1140 -480 1140 -450 {}
N 880 -520 880 -480 {}
N 880 -480 880 -420 {}
N 1180 -520 1180 -470 {}
N 1180 -470 1180 -420 {}
N 740 -490 740 -470 {}
N 740 -470 920 -470 {}
N 920 -470 1180 -470 {}
N 1320 -490 1320 -480 {}
N 1320 -480 1140 -480 {}
N 1140 -480 880 -480 {}
N 580 -550 740 -550 {}
N 740 -550 920 -550 {}
N 920 -550 1140 -550 {}
N 1140 -550 1320 -550 {}
N 1320 -550 1540 -550 {}
N 920 -420 940 -420 {}
N 1140 -420 1120 -420 {}
N 920 -520 940 -520 {}
N 1140 -520 1120 -520 {}
N 740 -520 760 -520 {}
N 580 -520 600 -520 {}
N 1320 -520 1300 -520 {}
N 1540 -520 1520 -520 {}
C {lab_pin.sym} 940 -420 0 1 {name=l501 lab=VSS}
C {lab_pin.sym} 1120 -420 0 0 {name=l502 lab=VSS}
C {lab_pin.sym} 940 -520 0 1 {name=l503 lab=VDD}
C {lab_pin.sym} 1120 -520 0 0 {name=l504 lab=VDD}
C {lab_pin.sym} 760 -520 0 1 {name=l505 lab=VDD}
C {lab_pin.sym} 600 -520 0 1 {name=l506 lab=VDD}
C {lab_pin.sym} 1300 -520 0 0 {name=l507 lab=VDD}
C {lab_pin.sym} 1520 -520 0 0 {name=l508 lab=VDD}
C {lab_pin.sym} 700 -520 0 0 {name=l509 lab=sae}
C {lab_pin.sym} 540 -520 0 0 {name=l510 lab=sae}
C {lab_pin.sym} 1360 -520 0 1 {name=l511 lab=sae}
C {lab_pin.sym} 1580 -520 0 1 {name=l512 lab=sae}
C {lab_pin.sym} 580 -550 0 0 {name=l513 lab=VDD}
C {lab_pin.sym} 880 -420 0 0 {name=l514 lab=outr}
C {lab_pin.sym} 1180 -420 0 1 {name=l515 lab=outl}
C {lab_pin.sym} 1900 -300 0 1 {name=l516 lab=left}
C {lab_pin.sym} 2120 -340 0 1 {name=l517 lab=right}
C {sg13g2_pr/cap_cpara.sym} 1900 -270 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2120 -310 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 -240 0 0 {name=l518 lab=VSS}
C {lab_pin.sym} 2120 -280 0 0 {name=l519 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -520 0 0 {name=Msaen_p l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -430 0 0 {name=Msaen_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2520 -490 2520 -475 {}
N 2520 -475 2520 -460 {}
N 2520 -475 2580 -475 {}
N 2480 -520 2480 -430 {}
N 2520 -520 2540 -520 {}
N 2520 -430 2540 -430 {}
C {lab_pin.sym} 2520 -550 0 1 {name=l601 lab=VDD}
C {lab_pin.sym} 2520 -400 0 1 {name=l602 lab=VSS}
C {lab_pin.sym} 2540 -520 0 1 {name=l603 lab=VDD}
C {lab_pin.sym} 2540 -430 0 1 {name=l604 lab=VSS}
C {lab_pin.sym} 2480 -520 0 0 {name=l605 lab=sae}
C {lab_pin.sym} 2580 -475 0 1 {name=l606 lab=sae_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -520 0 0 {name=Mset_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -430 0 0 {name=Mset_n1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 -430 0 0 {name=Mset_n2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 -490 2720 -475 {}
N 2720 -475 2720 -460 {}
N 2720 -475 2880 -475 {}
N 2880 -475 2880 -460 {}
N 2880 -475 2940 -475 {}
N 2680 -520 2680 -430 {}
N 2720 -520 2740 -520 {}
N 2720 -430 2740 -430 {}
N 2880 -430 2900 -430 {}
C {lab_pin.sym} 2720 -550 0 1 {name=l611 lab=sae}
C {lab_pin.sym} 2720 -400 0 1 {name=l612 lab=VSS}
C {lab_pin.sym} 2880 -400 0 1 {name=l613 lab=VSS}
C {lab_pin.sym} 2740 -520 0 1 {name=l614 lab=VDD}
C {lab_pin.sym} 2740 -430 0 1 {name=l615 lab=VSS}
C {lab_pin.sym} 2900 -430 0 1 {name=l616 lab=VSS}
C {lab_pin.sym} 2680 -520 0 0 {name=l617 lab=outl}
C {lab_pin.sym} 2840 -430 0 0 {name=l618 lab=sae_n}
C {lab_pin.sym} 2940 -475 0 1 {name=l619 lab=set}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -520 0 0 {name=Mreset_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -430 0 0 {name=Mreset_n1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 -430 0 0 {name=Mreset_n2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3120 -490 3120 -475 {}
N 3120 -475 3120 -460 {}
N 3120 -475 3280 -475 {}
N 3280 -475 3280 -460 {}
N 3280 -475 3340 -475 {}
N 3080 -520 3080 -430 {}
N 3120 -520 3140 -520 {}
N 3120 -430 3140 -430 {}
N 3280 -430 3300 -430 {}
C {lab_pin.sym} 3120 -550 0 1 {name=l621 lab=sae}
C {lab_pin.sym} 3120 -400 0 1 {name=l622 lab=VSS}
C {lab_pin.sym} 3280 -400 0 1 {name=l623 lab=VSS}
C {lab_pin.sym} 3140 -520 0 1 {name=l624 lab=VDD}
C {lab_pin.sym} 3140 -430 0 1 {name=l625 lab=VSS}
C {lab_pin.sym} 3300 -430 0 1 {name=l626 lab=VSS}
C {lab_pin.sym} 3080 -520 0 0 {name=l627 lab=outr}
C {lab_pin.sym} 3240 -430 0 0 {name=l628 lab=sae_n}
C {lab_pin.sym} 3340 -475 0 1 {name=l629 lab=reset}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -250 0 0 {name=Mset_ip l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -160 0 0 {name=Mset_in l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2520 -220 2520 -205 {}
N 2520 -205 2520 -190 {}
N 2520 -205 2580 -205 {}
N 2480 -250 2480 -160 {}
N 2520 -250 2540 -250 {}
N 2520 -160 2540 -160 {}
C {lab_pin.sym} 2520 -280 0 1 {name=l631 lab=VDD}
C {lab_pin.sym} 2520 -130 0 1 {name=l632 lab=VSS}
C {lab_pin.sym} 2540 -250 0 1 {name=l633 lab=VDD}
C {lab_pin.sym} 2540 -160 0 1 {name=l634 lab=VSS}
C {lab_pin.sym} 2480 -250 0 0 {name=l635 lab=set}
C {lab_pin.sym} 2580 -205 0 1 {name=l636 lab=set_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=Mreset_ip l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 90 0 0 {name=Mreset_in l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2520 30 2520 45 {}
N 2520 45 2520 60 {}
N 2520 45 2580 45 {}
N 2480 0 2480 90 {}
N 2520 0 2540 0 {}
N 2520 90 2540 90 {}
C {lab_pin.sym} 2520 -30 0 1 {name=l641 lab=VDD}
C {lab_pin.sym} 2520 120 0 1 {name=l642 lab=VSS}
C {lab_pin.sym} 2540 0 0 1 {name=l643 lab=VDD}
C {lab_pin.sym} 2540 90 0 1 {name=l644 lab=VSS}
C {lab_pin.sym} 2480 0 0 0 {name=l645 lab=reset}
C {lab_pin.sym} 2580 45 0 1 {name=l646 lab=reset_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 -250 0 0 {name=Mupd1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 -160 0 0 {name=Mupd2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2770 -220 2770 -190 {}
N 2770 -250 2790 -250 {}
N 2770 -160 2790 -160 {}
C {lab_pin.sym} 2770 -280 0 1 {name=l651 lab=VDD}
C {lab_pin.sym} 2770 -130 0 1 {name=l652 lab=VDD}
C {lab_pin.sym} 2790 -250 0 1 {name=l653 lab=VDD}
C {lab_pin.sym} 2790 -160 0 1 {name=l654 lab=VDD}
C {lab_pin.sym} 2730 -250 0 0 {name=l655 lab=sae_n}
C {lab_pin.sym} 2730 -160 0 0 {name=l656 lab=outr}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -250 0 0 {name=Mup1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -160 0 0 {name=Mup2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -70 0 0 {name=Mpd1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 20 0 0 {name=Mpd2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3020 -220 3020 -190 {}
N 3020 -130 3020 -115 {}
N 3020 -115 3020 -100 {}
N 3020 -40 3020 -10 {}
N 3020 -250 3040 -250 {}
N 3020 -160 3040 -160 {}
N 3020 -70 3040 -70 {}
N 3020 20 3040 20 {}
C {lab_pin.sym} 3020 -280 0 1 {name=l661 lab=VDD}
C {lab_pin.sym} 3020 50 0 1 {name=l662 lab=VSS}
C {lab_pin.sym} 3040 -250 0 1 {name=l663 lab=VDD}
C {lab_pin.sym} 3040 -160 0 1 {name=l664 lab=VDD}
C {lab_pin.sym} 3040 -70 0 1 {name=l665 lab=VSS}
C {lab_pin.sym} 3040 20 0 1 {name=l666 lab=VSS}
C {lab_pin.sym} 2980 -250 0 0 {name=l667 lab=sae_n}
C {lab_pin.sym} 2980 -160 0 0 {name=l668 lab=outl}
C {lab_pin.sym} 2980 -70 0 0 {name=l669 lab=reset}
C {lab_pin.sym} 2980 20 0 0 {name=l670 lab=sae}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -250 0 0 {name=Mkp1 l=0.3u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -160 0 0 {name=Mkp2 l=0.3u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -70 0 0 {name=Mkn1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 20 0 0 {name=Mkn2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3320 -220 3320 -190 {}
N 3320 -130 3320 -115 {}
N 3320 -115 3320 -100 {}
N 3320 -40 3320 -10 {}
N 3320 -250 3340 -250 {}
N 3320 -160 3340 -160 {}
N 3320 -70 3340 -70 {}
N 3320 20 3340 20 {}
N 3020 -115 3320 -115 {}
C {lab_pin.sym} 3320 -280 0 1 {name=l671 lab=VDD}
C {lab_pin.sym} 3320 50 0 1 {name=l672 lab=VSS}
C {lab_pin.sym} 3340 -250 0 1 {name=l673 lab=VDD}
C {lab_pin.sym} 3340 -160 0 1 {name=l674 lab=VDD}
C {lab_pin.sym} 3340 -70 0 1 {name=l675 lab=VSS}
C {lab_pin.sym} 3340 20 0 1 {name=l676 lab=VSS}
C {lab_pin.sym} 3280 -250 0 0 {name=l677 lab=hold_n}
C {lab_pin.sym} 3280 -160 0 0 {name=l678 lab=reset}
C {lab_pin.sym} 3280 -70 0 0 {name=l679 lab=hold_n}
C {lab_pin.sym} 3280 20 0 0 {name=l680 lab=set_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -300 0 0 {name=Mhp l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -210 0 0 {name=Mhn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 -270 3620 -255 {}
N 3620 -255 3620 -240 {}
N 3620 -255 3680 -255 {}
N 3580 -300 3580 -210 {}
N 3580 -210 3580 -115 {}
N 3320 -115 3580 -115 {}
N 3580 -115 4400 -115 {}
N 3620 -300 3640 -300 {}
N 3620 -210 3640 -210 {}
C {lab_pin.sym} 3620 -330 0 1 {name=l681 lab=VDD}
C {lab_pin.sym} 3620 -180 0 1 {name=l682 lab=VSS}
C {lab_pin.sym} 3640 -300 0 1 {name=l683 lab=VDD}
C {lab_pin.sym} 3640 -210 0 1 {name=l684 lab=VSS}
C {lab_pin.sym} 3680 -255 0 1 {name=l685 lab=hold_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -560 0 0 {name=Mdp1 l=0.25u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -470 0 0 {name=Mdp2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -560 0 0 {name=Mdp3 l=0.25u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -470 0 0 {name=Mdp4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -370 0 0 {name=Mdn1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -370 0 0 {name=Mdn2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -270 0 0 {name=Mdn3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -270 0 0 {name=Mdn4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3920 -530 3920 -500 {}
N 4120 -530 4120 -500 {}
N 3920 -440 3920 -420 {}
N 3920 -420 3920 -400 {}
N 4120 -440 4120 -420 {}
N 4120 -420 4120 -400 {}
N 3920 -420 4120 -420 {}
N 4120 -420 4400 -420 {}
N 3920 -340 3920 -320 {}
N 3920 -320 3920 -300 {}
N 4120 -340 4120 -320 {}
N 4120 -320 4120 -300 {}
N 3920 -320 4120 -320 {}
N 3920 -560 3940 -560 {}
N 3920 -470 3940 -470 {}
N 4120 -560 4140 -560 {}
N 4120 -470 4140 -470 {}
N 3920 -370 3940 -370 {}
N 4120 -370 4140 -370 {}
N 3920 -270 3940 -270 {}
N 4120 -270 4140 -270 {}
C {lab_pin.sym} 3920 -590 0 1 {name=l691 lab=VDD}
C {lab_pin.sym} 4120 -590 0 1 {name=l692 lab=VDD}
C {lab_pin.sym} 3920 -240 0 1 {name=l693 lab=VSS}
C {lab_pin.sym} 4120 -240 0 1 {name=l694 lab=VSS}
C {lab_pin.sym} 3940 -560 0 1 {name=l695 lab=VDD}
C {lab_pin.sym} 3940 -470 0 1 {name=l696 lab=VDD}
C {lab_pin.sym} 4140 -560 0 1 {name=l697 lab=VDD}
C {lab_pin.sym} 4140 -470 0 1 {name=l698 lab=VDD}
C {lab_pin.sym} 3940 -370 0 1 {name=l699 lab=VSS}
C {lab_pin.sym} 4140 -370 0 1 {name=l700 lab=VSS}
C {lab_pin.sym} 3940 -270 0 1 {name=l701 lab=VSS}
C {lab_pin.sym} 4140 -270 0 1 {name=l702 lab=VSS}
C {lab_pin.sym} 3880 -560 0 0 {name=l703 lab=set_n}
C {lab_pin.sym} 3880 -470 0 0 {name=l704 lab=hold_n}
C {lab_pin.sym} 4080 -560 0 0 {name=l705 lab=reset_n}
C {lab_pin.sym} 4080 -470 0 0 {name=l706 lab=dout}
C {lab_pin.sym} 3880 -370 0 0 {name=l707 lab=set_n}
C {lab_pin.sym} 4080 -370 0 0 {name=l708 lab=hold_n}
C {lab_pin.sym} 3880 -270 0 0 {name=l709 lab=reset_n}
C {lab_pin.sym} 4080 -270 0 0 {name=l710 lab=dout}
