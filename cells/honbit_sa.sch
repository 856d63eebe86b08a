v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch on three devices: latch n, word switch, input} 560 -1200 0 0 0.4 0.4 {}
T {reset of outl, outr, left and right, 1 um:
equal levels before sae, whatever the last read} 460 -1110 0 0 0.2 0.2 {}
T {latch n 1/0.2 and p 1/0.13: small load on outl and outr,
so the latch regenerates early at 0.75 V} 1060 -1110 0 0 0.2 0.2 {}
T {left and right run across the four words} 1700 -720 0 0 0.2 0.2 {}
T {word 0} 40 -610 0 0 0.3 0.3 {}
T {word 1} 640 -610 0 0 0.3 0.3 {}
T {word 2} 1240 -610 0 0 0.3 0.3 {}
T {word 3} 1840 -610 0 0 0.3 0.3 {}
T {word switch 2/0.13, as wide as the
input so that it costs little drive} -560 -520 0 0 0.2 0.2 {}
T {input pair 2/0.3, source on the footer,
no clocked tail below it} -560 -420 0 0 0.2 0.2 {}
T {footer 2/0.13, on while the word is
selected: an idle pair has two off devices
in its leakage path} -560 -320 0 0 0.2 0.2 {}
T {sae reaches the switches of the selected
word only; 2 um PMOS passes the edge at
0.75 V, where the NMOS stops near 0.15 V} -560 -140 0 0 0.2 0.2 {}
T {sel_n: long PMOS against leakage} -560 60 0 0 0.2 0.2 {}
T {set and reset: inverters fed from sae, held
low while sae is low, so the idle latch
never reaches dout} 2860 -1130 0 0 0.2 0.2 {}
T {copy of the pull-up on outr:
equal load on both latch outputs} 4160 -1120 0 0 0.2 0.2 {}
T {pull-up 2/0.2 twice, straight from outl:
one stage to dout, and the stack with the
longer channel holds the idle leakage down} 4420 -1130 0 0 0.2 0.2 {}
T {pull-down 2.5 um twice, stacked
with sae against leakage} 4420 -490 0 0 0.2 0.2 {}
T {keeper, off while dout is driven} 4660 -490 0 0 0.2 0.2 {}
T {done = set and dout, or reset and not dout;
long PMOS at the supply against leakage} 5140 -1120 0 0 0.2 0.2 {}
T {C3 to C11: wire loads} 2560 -490 0 0 0.2 0.2 {}
N 20 -470 20 -430 {lab=#net1}
N 220 -470 220 -430 {lab=#net2}
N 20 -370 20 -340 {lab=#net3}
N 220 -370 220 -340 {lab=#net3}
N 20 -340 120 -340 {lab=#net3}
N 120 -340 220 -340 {lab=#net3}
N 120 -340 120 -320 {lab=#net3}
N -20 -500 -100 -500 {lab=#net4}
N -100 -500 -100 -180 {lab=#net4}
N -100 -180 20 -180 {lab=#net4}
N 20 -180 200 -180 {lab=#net4}
N 200 -180 360 -180 {lab=#net4}
N 260 -500 360 -500 {lab=#net4}
N 360 -500 360 -180 {lab=#net4}
N 20 -150 20 -180 {lab=#net4}
N 200 -150 200 -180 {lab=#net4}
N 360 -150 360 -180 {lab=#net4}
N 240 -120 280 -120 {lab=#net5}
N 280 -120 320 -120 {lab=#net5}
N 280 -120 280 100 {lab=#net5}
N 140 80 140 100 {lab=#net5}
N 140 100 140 120 {lab=#net5}
N 140 100 280 100 {lab=#net5}
N 20 -530 20 -680 {lab=left}
N 220 -530 220 -640 {lab=right}
N 20 -500 80 -500 {lab=VSS}
N 20 -400 80 -400 {lab=VSS}
N 80 -500 80 -450 {lab=VSS}
N 80 -450 80 -400 {lab=VSS}
N 220 -500 160 -500 {lab=VSS}
N 220 -400 160 -400 {lab=VSS}
N 160 -500 160 -450 {lab=VSS}
N 160 -450 160 -400 {lab=VSS}
N 80 -450 160 -450 {lab=VSS}
N 120 -260 120 -240 {lab=VSS}
N 120 -290 150 -290 {lab=VSS}
N 150 -290 150 -240 {lab=VSS}
N 150 -240 120 -240 {lab=VSS}
N 80 -290 60 -290 {lab=sel0}
N -20 -400 -40 -400 {lab=bl0}
N 260 -400 280 -400 {lab=vref}
N -20 -120 -40 -120 {lab=sel0}
N 20 -120 170 -120 {lab=VSS}
N 170 -120 200 -120 {lab=VSS}
N 170 -120 170 -70 {lab=VSS}
N 200 -90 200 -70 {lab=VSS}
N 170 -70 200 -70 {lab=VSS}
N 20 -90 20 260 {lab=sae}
N 360 -90 360 260 {lab=sae}
N 360 -120 440 -120 {lab=VDD}
N 140 20 140 0 {lab=VDD}
N 140 50 170 50 {lab=VDD}
N 170 50 170 0 {lab=VDD}
N 170 0 140 0 {lab=VDD}
N 100 50 80 50 {lab=sel0}
N 80 50 80 150 {lab=sel0}
N 80 150 100 150 {lab=sel0}
N 140 180 140 210 {lab=VSS}
N 140 150 170 150 {lab=VSS}
N 170 150 170 210 {lab=VSS}
N 170 210 140 210 {lab=VSS}
N 620 -470 620 -430 {lab=#net6}
N 820 -470 820 -430 {lab=#net7}
N 620 -370 620 -340 {lab=#net8}
N 820 -370 820 -340 {lab=#net8}
N 620 -340 720 -340 {lab=#net8}
N 720 -340 820 -340 {lab=#net8}
N 720 -340 720 -320 {lab=#net8}
N 580 -500 500 -500 {lab=#net9}
N 500 -500 500 -180 {lab=#net9}
N 500 -180 620 -180 {lab=#net9}
N 620 -180 800 -180 {lab=#net9}
N 800 -180 960 -180 {lab=#net9}
N 860 -500 960 -500 {lab=#net9}
N 960 -500 960 -180 {lab=#net9}
N 620 -150 620 -180 {lab=#net9}
N 800 -150 800 -180 {lab=#net9}
N 960 -150 960 -180 {lab=#net9}
N 840 -120 880 -120 {lab=#net10}
N 880 -120 920 -120 {lab=#net10}
N 880 -120 880 100 {lab=#net10}
N 740 80 740 100 {lab=#net10}
N 740 100 740 120 {lab=#net10}
N 740 100 880 100 {lab=#net10}
N 620 -530 620 -680 {lab=left}
N 820 -530 820 -640 {lab=right}
N 620 -500 680 -500 {lab=VSS}
N 620 -400 680 -400 {lab=VSS}
N 680 -500 680 -450 {lab=VSS}
N 680 -450 680 -400 {lab=VSS}
N 820 -500 760 -500 {lab=VSS}
N 820 -400 760 -400 {lab=VSS}
N 760 -500 760 -450 {lab=VSS}
N 760 -450 760 -400 {lab=VSS}
N 680 -450 760 -450 {lab=VSS}
N 720 -260 720 -240 {lab=VSS}
N 720 -290 750 -290 {lab=VSS}
N 750 -290 750 -240 {lab=VSS}
N 750 -240 720 -240 {lab=VSS}
N 680 -290 660 -290 {lab=sel1}
N 580 -400 560 -400 {lab=bl1}
N 860 -400 880 -400 {lab=vref}
N 580 -120 560 -120 {lab=sel1}
N 620 -120 770 -120 {lab=VSS}
N 770 -120 800 -120 {lab=VSS}
N 770 -120 770 -70 {lab=VSS}
N 800 -90 800 -70 {lab=VSS}
N 770 -70 800 -70 {lab=VSS}
N 620 -90 620 260 {lab=sae}
N 960 -90 960 260 {lab=sae}
N 960 -120 1040 -120 {lab=VDD}
N 740 20 740 0 {lab=VDD}
N 740 50 770 50 {lab=VDD}
N 770 50 770 0 {lab=VDD}
N 770 0 740 0 {lab=VDD}
N 700 50 680 50 {lab=sel1}
N 680 50 680 150 {lab=sel1}
N 680 150 700 150 {lab=sel1}
N 740 180 740 210 {lab=VSS}
N 740 150 770 150 {lab=VSS}
N 770 150 770 210 {lab=VSS}
N 770 210 740 210 {lab=VSS}
N 1220 -470 1220 -430 {lab=#net11}
N 1420 -470 1420 -430 {lab=#net12}
N 1220 -370 1220 -340 {lab=#net13}
N 1420 -370 1420 -340 {lab=#net13}
N 1220 -340 1320 -340 {lab=#net13}
N 1320 -340 1420 -340 {lab=#net13}
N 1320 -340 1320 -320 {lab=#net13}
N 1180 -500 1100 -500 {lab=#net14}
N 1100 -500 1100 -180 {lab=#net14}
N 1100 -180 1220 -180 {lab=#net14}
N 1220 -180 1400 -180 {lab=#net14}
N 1400 -180 1560 -180 {lab=#net14}
N 1460 -500 1560 -500 {lab=#net14}
N 1560 -500 1560 -180 {lab=#net14}
N 1220 -150 1220 -180 {lab=#net14}
N 1400 -150 1400 -180 {lab=#net14}
N 1560 -150 1560 -180 {lab=#net14}
N 1440 -120 1480 -120 {lab=#net15}
N 1480 -120 1520 -120 {lab=#net15}
N 1480 -120 1480 100 {lab=#net15}
N 1340 80 1340 100 {lab=#net15}
N 1340 100 1340 120 {lab=#net15}
N 1340 100 1480 100 {lab=#net15}
N 1220 -530 1220 -680 {lab=left}
N 1420 -530 1420 -640 {lab=right}
N 1220 -500 1280 -500 {lab=VSS}
N 1220 -400 1280 -400 {lab=VSS}
N 1280 -500 1280 -450 {lab=VSS}
N 1280 -450 1280 -400 {lab=VSS}
N 1420 -500 1360 -500 {lab=VSS}
N 1420 -400 1360 -400 {lab=VSS}
N 1360 -500 1360 -450 {lab=VSS}
N 1360 -450 1360 -400 {lab=VSS}
N 1280 -450 1360 -450 {lab=VSS}
N 1320 -260 1320 -240 {lab=VSS}
N 1320 -290 1350 -290 {lab=VSS}
N 1350 -290 1350 -240 {lab=VSS}
N 1350 -240 1320 -240 {lab=VSS}
N 1280 -290 1260 -290 {lab=sel2}
N 1180 -400 1160 -400 {lab=bl2}
N 1460 -400 1480 -400 {lab=vref}
N 1180 -120 1160 -120 {lab=sel2}
N 1220 -120 1370 -120 {lab=VSS}
N 1370 -120 1400 -120 {lab=VSS}
N 1370 -120 1370 -70 {lab=VSS}
N 1400 -90 1400 -70 {lab=VSS}
N 1370 -70 1400 -70 {lab=VSS}
N 1220 -90 1220 260 {lab=sae}
N 1560 -90 1560 260 {lab=sae}
N 1560 -120 1640 -120 {lab=VDD}
N 1340 20 1340 0 {lab=VDD}
N 1340 50 1370 50 {lab=VDD}
N 1370 50 1370 0 {lab=VDD}
N 1370 0 1340 0 {lab=VDD}
N 1300 50 1280 50 {lab=sel2}
N 1280 50 1280 150 {lab=sel2}
N 1280 150 1300 150 {lab=sel2}
N 1340 180 1340 210 {lab=VSS}
N 1340 150 1370 150 {lab=VSS}
N 1370 150 1370 210 {lab=VSS}
N 1370 210 1340 210 {lab=VSS}
N 1820 -470 1820 -430 {lab=#net16}
N 2020 -470 2020 -430 {lab=#net17}
N 1820 -370 1820 -340 {lab=#net18}
N 2020 -370 2020 -340 {lab=#net18}
N 1820 -340 1920 -340 {lab=#net18}
N 1920 -340 2020 -340 {lab=#net18}
N 1920 -340 1920 -320 {lab=#net18}
N 1780 -500 1700 -500 {lab=#net19}
N 1700 -500 1700 -180 {lab=#net19}
N 1700 -180 1820 -180 {lab=#net19}
N 1820 -180 2000 -180 {lab=#net19}
N 2000 -180 2160 -180 {lab=#net19}
N 2060 -500 2160 -500 {lab=#net19}
N 2160 -500 2160 -180 {lab=#net19}
N 1820 -150 1820 -180 {lab=#net19}
N 2000 -150 2000 -180 {lab=#net19}
N 2160 -150 2160 -180 {lab=#net19}
N 2040 -120 2080 -120 {lab=#net20}
N 2080 -120 2120 -120 {lab=#net20}
N 2080 -120 2080 100 {lab=#net20}
N 1940 80 1940 100 {lab=#net20}
N 1940 100 1940 120 {lab=#net20}
N 1940 100 2080 100 {lab=#net20}
N 1820 -530 1820 -680 {lab=left}
N 2020 -530 2020 -640 {lab=right}
N 1820 -500 1880 -500 {lab=VSS}
N 1820 -400 1880 -400 {lab=VSS}
N 1880 -500 1880 -450 {lab=VSS}
N 1880 -450 1880 -400 {lab=VSS}
N 2020 -500 1960 -500 {lab=VSS}
N 2020 -400 1960 -400 {lab=VSS}
N 1960 -500 1960 -450 {lab=VSS}
N 1960 -450 1960 -400 {lab=VSS}
N 1880 -450 1960 -450 {lab=VSS}
N 1920 -260 1920 -240 {lab=VSS}
N 1920 -290 1950 -290 {lab=VSS}
N 1950 -290 1950 -240 {lab=VSS}
N 1950 -240 1920 -240 {lab=VSS}
N 1880 -290 1860 -290 {lab=sel3}
N 1780 -400 1760 -400 {lab=bl3}
N 2060 -400 2080 -400 {lab=vref}
N 1780 -120 1760 -120 {lab=sel3}
N 1820 -120 1970 -120 {lab=VSS}
N 1970 -120 2000 -120 {lab=VSS}
N 1970 -120 1970 -70 {lab=VSS}
N 2000 -90 2000 -70 {lab=VSS}
N 1970 -70 2000 -70 {lab=VSS}
N 1820 -90 1820 260 {lab=sae}
N 2160 -90 2160 260 {lab=sae}
N 2160 -120 2240 -120 {lab=VDD}
N 1940 20 1940 0 {lab=VDD}
N 1940 50 1970 50 {lab=VDD}
N 1970 50 1970 0 {lab=VDD}
N 1970 0 1940 0 {lab=VDD}
N 1900 50 1880 50 {lab=sel3}
N 1880 50 1880 150 {lab=sel3}
N 1880 150 1900 150 {lab=sel3}
N 1940 180 1940 210 {lab=VSS}
N 1940 150 1970 150 {lab=VSS}
N 1970 150 1970 210 {lab=VSS}
N 1970 210 1940 210 {lab=VSS}
N -1000 260 2160 260 {lab=sae}
N -1000 -1000 5470 -1000 {lab=VDD}
N 680 -950 680 -1000 {lab=VDD}
N 680 -920 710 -920 {lab=VDD}
N 710 -920 710 -1000 {lab=VDD}
N 880 -950 880 -1000 {lab=VDD}
N 880 -920 910 -920 {lab=VDD}
N 910 -920 910 -1000 {lab=VDD}
N 1060 -950 1060 -1000 {lab=VDD}
N 1060 -920 1030 -920 {lab=VDD}
N 1030 -920 1030 -1000 {lab=VDD}
N 1260 -950 1260 -1000 {lab=VDD}
N 1260 -920 1290 -920 {lab=VDD}
N 1290 -920 1290 -1000 {lab=VDD}
N 1440 -950 1440 -1000 {lab=VDD}
N 1440 -920 1410 -920 {lab=VDD}
N 1410 -920 1410 -1000 {lab=VDD}
N 1640 -950 1640 -1000 {lab=VDD}
N 1640 -920 1610 -920 {lab=VDD}
N 1610 -920 1610 -1000 {lab=VDD}
N 640 -920 620 -920 {lab=sae}
N 840 -920 820 -920 {lab=sae}
N 1480 -920 1500 -920 {lab=sae}
N 1680 -920 1700 -920 {lab=sae}
N 880 -890 880 -870 {lab=outl}
N 880 -870 1060 -870 {lab=outl}
N 1060 -890 1060 -870 {lab=outl}
N 1060 -870 1060 -850 {lab=outl}
N 1060 -850 1060 -810 {lab=outl}
N 1060 -850 1220 -850 {lab=outl}
N 1220 -920 1220 -850 {lab=outl}
N 1220 -850 1220 -780 {lab=outl}
N 1440 -890 1440 -870 {lab=outr}
N 1440 -870 1260 -870 {lab=outr}
N 1260 -890 1260 -870 {lab=outr}
N 1260 -870 1260 -830 {lab=outr}
N 1260 -830 1260 -810 {lab=outr}
N 1260 -830 1100 -830 {lab=outr}
N 1100 -920 1100 -830 {lab=outr}
N 1100 -830 1100 -780 {lab=outr}
N 880 -810 880 -790 {lab=VSS}
N 1440 -810 1440 -790 {lab=VSS}
N 1060 -780 1000 -780 {lab=VSS}
N 1260 -780 1320 -780 {lab=VSS}
N 680 -890 680 -680 {lab=left}
N 1060 -750 1060 -680 {lab=left}
N 1260 -750 1260 -640 {lab=right}
N 1640 -890 1640 -640 {lab=right}
N 20 -680 2200 -680 {lab=left}
N 220 -640 2100 -640 {lab=right}
N 2200 -620 2200 -600 {lab=VSS}
N 2100 -580 2100 -560 {lab=VSS}
N 2540 -520 5470 -520 {lab=VSS}
N 2620 -950 2620 -1000 {lab=VDD}
N 2620 -920 2650 -920 {lab=VDD}
N 2650 -920 2650 -1000 {lab=VDD}
N 2620 -570 2620 -520 {lab=VSS}
N 2620 -600 2650 -600 {lab=VSS}
N 2650 -600 2650 -520 {lab=VSS}
N 2580 -920 2560 -920 {lab=sae}
N 2560 -920 2560 -760 {lab=sae}
N 2560 -760 2560 -600 {lab=sae}
N 2560 -600 2580 -600 {lab=sae}
N 2560 -760 2520 -760 {lab=sae}
N 2620 -890 2620 -760 {lab=sae_n}
N 2620 -760 2620 -630 {lab=sae_n}
N 2620 -760 2700 -760 {lab=sae_n}
N 2700 -760 2840 -760 {lab=sae_n}
N 2840 -760 2840 -600 {lab=sae_n}
N 2840 -600 2860 -600 {lab=sae_n}
N 2700 -700 2700 -680 {lab=VSS}
N 2900 -570 2900 -520 {lab=VSS}
N 2900 -600 2930 -600 {lab=VSS}
N 2930 -600 2930 -520 {lab=VSS}
N 3060 -570 3060 -520 {lab=VSS}
N 3060 -600 3090 -600 {lab=VSS}
N 3090 -600 3090 -520 {lab=VSS}
N 3060 -840 3090 -840 {lab=VDD}
N 3090 -840 3090 -1000 {lab=VDD}
N 3060 -870 3060 -890 {lab=sae}
N 3020 -840 3000 -840 {lab=outl}
N 3000 -840 3000 -600 {lab=outl}
N 3000 -600 3020 -600 {lab=outl}
N 3060 -810 3060 -760 {lab=set}
N 3060 -760 3060 -700 {lab=set}
N 3060 -700 3060 -630 {lab=set}
N 2900 -630 2900 -700 {lab=set}
N 2900 -700 3060 -700 {lab=set}
N 3060 -760 3140 -760 {lab=set}
N 3140 -760 3260 -760 {lab=set}
N 3140 -700 3140 -680 {lab=VSS}
N 3280 -920 3260 -920 {lab=set}
N 3260 -920 3260 -760 {lab=set}
N 3260 -760 3260 -600 {lab=set}
N 3260 -600 3280 -600 {lab=set}
N 3320 -950 3320 -1000 {lab=VDD}
N 3320 -920 3350 -920 {lab=VDD}
N 3350 -920 3350 -1000 {lab=VDD}
N 3320 -570 3320 -520 {lab=VSS}
N 3320 -600 3350 -600 {lab=VSS}
N 3350 -600 3350 -520 {lab=VSS}
N 3320 -890 3320 -760 {lab=set_n}
N 3320 -760 3320 -630 {lab=set_n}
N 3320 -760 3400 -760 {lab=set_n}
N 3400 -700 3400 -680 {lab=VSS}
N 3540 -600 3520 -600 {lab=sae_n}
N 3580 -570 3580 -520 {lab=VSS}
N 3580 -600 3610 -600 {lab=VSS}
N 3610 -600 3610 -520 {lab=VSS}
N 3740 -570 3740 -520 {lab=VSS}
N 3740 -600 3770 -600 {lab=VSS}
N 3770 -600 3770 -520 {lab=VSS}
N 3740 -840 3770 -840 {lab=VDD}
N 3770 -840 3770 -1000 {lab=VDD}
N 3740 -870 3740 -890 {lab=sae}
N 3700 -840 3680 -840 {lab=outr}
N 3680 -840 3680 -600 {lab=outr}
N 3680 -600 3700 -600 {lab=outr}
N 3740 -810 3740 -760 {lab=reset}
N 3740 -760 3740 -700 {lab=reset}
N 3740 -700 3740 -630 {lab=reset}
N 3580 -630 3580 -700 {lab=reset}
N 3580 -700 3740 -700 {lab=reset}
N 3740 -760 3820 -760 {lab=reset}
N 3820 -760 3940 -760 {lab=reset}
N 3820 -700 3820 -680 {lab=VSS}
N 3960 -920 3940 -920 {lab=reset}
N 3940 -920 3940 -760 {lab=reset}
N 3940 -760 3940 -600 {lab=reset}
N 3940 -600 3960 -600 {lab=reset}
N 4000 -950 4000 -1000 {lab=VDD}
N 4000 -920 4030 -920 {lab=VDD}
N 4030 -920 4030 -1000 {lab=VDD}
N 4000 -570 4000 -520 {lab=VSS}
N 4000 -600 4030 -600 {lab=VSS}
N 4030 -600 4030 -520 {lab=VSS}
N 4000 -890 4000 -760 {lab=reset_n}
N 4000 -760 4000 -630 {lab=reset_n}
N 4000 -760 4060 -760 {lab=reset_n}
N 4260 -890 4260 -870 {lab=#net21}
N 4260 -950 4260 -1000 {lab=VDD}
N 4260 -920 4290 -920 {lab=VDD}
N 4260 -840 4290 -840 {lab=VDD}
N 4290 -840 4290 -920 {lab=VDD}
N 4290 -920 4290 -1000 {lab=VDD}
N 4220 -920 4200 -920 {lab=sae_n}
N 4220 -840 4200 -840 {lab=outr}
N 4260 -810 4260 -790 {lab=VDD}
N 4500 -890 4500 -870 {lab=#net22}
N 4500 -650 4500 -630 {lab=#net23}
N 4500 -950 4500 -1000 {lab=VDD}
N 4500 -920 4530 -920 {lab=VDD}
N 4500 -840 4530 -840 {lab=VDD}
N 4530 -840 4530 -920 {lab=VDD}
N 4530 -920 4530 -1000 {lab=VDD}
N 4500 -570 4500 -520 {lab=VSS}
N 4500 -680 4530 -680 {lab=VSS}
N 4500 -600 4530 -600 {lab=VSS}
N 4530 -680 4530 -600 {lab=VSS}
N 4530 -600 4530 -520 {lab=VSS}
N 4460 -920 4440 -920 {lab=sae_n}
N 4460 -840 4440 -840 {lab=outl}
N 4460 -680 4440 -680 {lab=reset}
N 4460 -600 4440 -600 {lab=sae}
N 4500 -810 4500 -760 {lab=dout}
N 4500 -760 4500 -710 {lab=dout}
N 4500 -760 4740 -760 {lab=dout}
N 4740 -890 4740 -870 {lab=#net24}
N 4740 -650 4740 -630 {lab=#net25}
N 4740 -950 4740 -1000 {lab=VDD}
N 4740 -920 4770 -920 {lab=VDD}
N 4740 -840 4770 -840 {lab=VDD}
N 4770 -840 4770 -920 {lab=VDD}
N 4770 -920 4770 -1000 {lab=VDD}
N 4740 -570 4740 -520 {lab=VSS}
N 4740 -680 4770 -680 {lab=VSS}
N 4740 -600 4770 -600 {lab=VSS}
N 4770 -680 4770 -600 {lab=VSS}
N 4770 -600 4770 -520 {lab=VSS}
N 4700 -920 4680 -920 {lab=hold_n}
N 4700 -840 4680 -840 {lab=reset}
N 4700 -680 4680 -680 {lab=hold_n}
N 4700 -600 4680 -600 {lab=set_n}
N 4740 -810 4740 -760 {lab=dout}
N 4740 -760 4740 -710 {lab=dout}
N 4740 -760 4820 -760 {lab=dout}
N 4820 -760 4920 -760 {lab=dout}
N 4820 -700 4820 -680 {lab=VSS}
N 4940 -920 4920 -920 {lab=dout}
N 4920 -920 4920 -760 {lab=dout}
N 4920 -760 4920 -600 {lab=dout}
N 4920 -600 4940 -600 {lab=dout}
N 4980 -950 4980 -1000 {lab=VDD}
N 4980 -920 5010 -920 {lab=VDD}
N 5010 -920 5010 -1000 {lab=VDD}
N 4980 -570 4980 -520 {lab=VSS}
N 4980 -600 5010 -600 {lab=VSS}
N 5010 -600 5010 -520 {lab=VSS}
N 4980 -890 4980 -760 {lab=hold_n}
N 4980 -760 4980 -630 {lab=hold_n}
N 4980 -760 5040 -760 {lab=hold_n}
N 5040 -700 5040 -680 {lab=VSS}
N 5200 -890 5200 -870 {lab=#net26}
N 5440 -890 5440 -870 {lab=#net27}
N 5200 -650 5200 -640 {lab=#net28}
N 5200 -640 5200 -630 {lab=#net28}
N 5440 -650 5440 -640 {lab=#net28}
N 5440 -640 5440 -630 {lab=#net28}
N 5200 -640 5440 -640 {lab=#net28}
N 5200 -950 5200 -1000 {lab=VDD}
N 5200 -920 5230 -920 {lab=VDD}
N 5200 -840 5230 -840 {lab=VDD}
N 5230 -840 5230 -920 {lab=VDD}
N 5230 -920 5230 -1000 {lab=VDD}
N 5440 -950 5440 -1000 {lab=VDD}
N 5440 -920 5470 -920 {lab=VDD}
N 5440 -840 5470 -840 {lab=VDD}
N 5470 -840 5470 -920 {lab=VDD}
N 5470 -920 5470 -1000 {lab=VDD}
N 5200 -570 5200 -520 {lab=VSS}
N 5440 -570 5440 -520 {lab=VSS}
N 5200 -680 5230 -680 {lab=VSS}
N 5200 -600 5230 -600 {lab=VSS}
N 5230 -680 5230 -600 {lab=VSS}
N 5230 -600 5230 -520 {lab=VSS}
N 5440 -680 5470 -680 {lab=VSS}
N 5440 -600 5470 -600 {lab=VSS}
N 5470 -680 5470 -600 {lab=VSS}
N 5470 -600 5470 -520 {lab=VSS}
N 5160 -920 5140 -920 {lab=set_n}
N 5160 -840 5140 -840 {lab=hold_n}
N 5160 -680 5140 -680 {lab=set_n}
N 5160 -600 5140 -600 {lab=reset_n}
N 5400 -920 5380 -920 {lab=reset_n}
N 5400 -840 5380 -840 {lab=dout}
N 5400 -680 5380 -680 {lab=hold_n}
N 5400 -600 5380 -600 {lab=dout}
N 5200 -810 5200 -760 {lab=done}
N 5200 -760 5200 -710 {lab=done}
N 5440 -810 5440 -760 {lab=done}
N 5440 -760 5440 -710 {lab=done}
N 5200 -760 5440 -760 {lab=done}
N 5440 -760 5560 -760 {lab=done}
N 5560 -760 5680 -760 {lab=done}
N 5560 -700 5560 -680 {lab=VSS}
C {ipin.sym} -1000 -600 0 0 {name=p1 lab=bl0}
C {ipin.sym} -1000 -560 0 0 {name=p2 lab=bl1}
C {ipin.sym} -1000 -520 0 0 {name=p3 lab=bl2}
C {ipin.sym} -1000 -480 0 0 {name=p4 lab=bl3}
C {ipin.sym} -1000 -440 0 0 {name=p5 lab=vref}
C {ipin.sym} -1000 -360 0 0 {name=p6 lab=sel0}
C {ipin.sym} -1000 -320 0 0 {name=p7 lab=sel1}
C {ipin.sym} -1000 -280 0 0 {name=p8 lab=sel2}
C {ipin.sym} -1000 -240 0 0 {name=p9 lab=sel3}
C {ipin.sym} -1000 260 0 0 {name=p10 lab=sae}
C {opin.sym} 5680 -700 0 0 {name=p11 lab=dout}
C {opin.sym} 5680 -760 0 0 {name=p12 lab=done}
C {iopin.sym} -1000 -1000 0 1 {name=p13 lab=VDD}
C {iopin.sym} -1000 340 0 1 {name=p14 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 -840 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 -840 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2700 -730 0 0 {name=C5 model=cparasitic C=0.3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3140 -730 0 0 {name=C6 model=cparasitic C=0.3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3400 -730 0 0 {name=C7 model=cparasitic C=0.3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3820 -730 0 0 {name=C8 model=cparasitic C=0.3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5040 -730 0 0 {name=C9 model=cparasitic C=0.3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4820 -730 0 0 {name=C10 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5560 -730 0 0 {name=C11 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=Msw0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -500 0 1 {name=Mswr0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=Min0 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -400 0 1 {name=Mref0 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -290 0 0 {name=Mfoot0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=Mtgn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -120 0 0 {name=Mtgp0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -120 0 1 {name=Mfoff0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 50 0 0 {name=Mseln_p0 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 150 0 0 {name=Mseln_n0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=Msw1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -500 0 1 {name=Mswr1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=Min1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -400 0 1 {name=Mref1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -290 0 0 {name=Mfoot1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=Mtgn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -120 0 0 {name=Mtgp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -120 0 1 {name=Mfoff1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 50 0 0 {name=Mseln_p1 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 150 0 0 {name=Mseln_n1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=Msw2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -500 0 1 {name=Mswr2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=Min2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -400 0 1 {name=Mref2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -290 0 0 {name=Mfoot2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=Mtgn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -120 0 0 {name=Mtgp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -120 0 1 {name=Mfoff2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 50 0 0 {name=Mseln_p2 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 150 0 0 {name=Mseln_n2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -500 0 0 {name=Msw3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -500 0 1 {name=Mswr3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=Min3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -400 0 1 {name=Mref3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -290 0 0 {name=Mfoot3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -120 0 0 {name=Mtgn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -120 0 0 {name=Mtgp3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -120 0 1 {name=Mfoff3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 50 0 0 {name=Mseln_p3 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 150 0 0 {name=Mseln_n3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -780 0 1 {name=Mxn1 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -780 0 0 {name=Mxn2 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -920 0 1 {name=Mxp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -920 0 0 {name=Mxp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -920 0 0 {name=Mr1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -920 0 0 {name=Mr3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -920 0 1 {name=Mr2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -920 0 1 {name=Mr4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2200 -650 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2100 -610 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -920 0 0 {name=Msaen_p l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -600 0 0 {name=Msaen_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -840 0 0 {name=Mset_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 -600 0 0 {name=Mset_n1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -600 0 0 {name=Mset_n2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -840 0 0 {name=Mreset_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 -600 0 0 {name=Mreset_n1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 -600 0 0 {name=Mreset_n2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -920 0 0 {name=Mset_ip l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -600 0 0 {name=Mset_in l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 -920 0 0 {name=Mreset_ip l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 -600 0 0 {name=Mreset_in l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4240 -920 0 0 {name=Mupd1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4240 -840 0 0 {name=Mupd2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 -920 0 0 {name=Mup1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 -840 0 0 {name=Mup2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 -680 0 0 {name=Mpd1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 -600 0 0 {name=Mpd2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4720 -920 0 0 {name=Mkp1 l=0.3u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4720 -840 0 0 {name=Mkp2 l=0.3u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4720 -680 0 0 {name=Mkn1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4720 -600 0 0 {name=Mkn2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 -920 0 0 {name=Mhp l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 -600 0 0 {name=Mhn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5180 -920 0 0 {name=Mdp1 l=0.25u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5180 -840 0 0 {name=Mdp2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5420 -920 0 0 {name=Mdp3 l=0.25u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5420 -840 0 0 {name=Mdp4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 -680 0 0 {name=Mdn1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5420 -680 0 0 {name=Mdn2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 -600 0 0 {name=Mdn3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5420 -600 0 0 {name=Mdn4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 140 -450 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 120 -240 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 60 -290 0 0 {name=l3 lab=sel0}
C {lab_pin.sym} -40 -400 0 0 {name=l4 lab=bl0}
C {lab_pin.sym} 280 -400 0 1 {name=l5 lab=vref}
C {lab_pin.sym} -40 -120 0 0 {name=l6 lab=sel0}
C {lab_pin.sym} 200 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 -120 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 140 0 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l10 lab=sel0}
C {lab_pin.sym} 140 210 0 0 {name=l11 lab=VSS}
C {lab_wire.sym} 740 -450 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 720 -240 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 660 -290 0 0 {name=l14 lab=sel1}
C {lab_pin.sym} 560 -400 0 0 {name=l15 lab=bl1}
C {lab_pin.sym} 880 -400 0 1 {name=l16 lab=vref}
C {lab_pin.sym} 560 -120 0 0 {name=l17 lab=sel1}
C {lab_pin.sym} 800 -70 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1040 -120 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 740 0 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l21 lab=sel1}
C {lab_pin.sym} 740 210 0 0 {name=l22 lab=VSS}
C {lab_wire.sym} 1340 -450 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 -240 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1260 -290 0 0 {name=l25 lab=sel2}
C {lab_pin.sym} 1160 -400 0 0 {name=l26 lab=bl2}
C {lab_pin.sym} 1480 -400 0 1 {name=l27 lab=vref}
C {lab_pin.sym} 1160 -120 0 0 {name=l28 lab=sel2}
C {lab_pin.sym} 1400 -70 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1640 -120 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1340 0 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1280 100 0 0 {name=l32 lab=sel2}
C {lab_pin.sym} 1340 210 0 0 {name=l33 lab=VSS}
C {lab_wire.sym} 1940 -450 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1920 -240 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1860 -290 0 0 {name=l36 lab=sel3}
C {lab_pin.sym} 1760 -400 0 0 {name=l37 lab=bl3}
C {lab_pin.sym} 2080 -400 0 1 {name=l38 lab=vref}
C {lab_pin.sym} 1760 -120 0 0 {name=l39 lab=sel3}
C {lab_pin.sym} 2000 -70 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 2240 -120 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1940 0 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1880 100 0 0 {name=l43 lab=sel3}
C {lab_pin.sym} 1940 210 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 620 -920 0 0 {name=l45 lab=sae}
C {lab_pin.sym} 820 -920 0 0 {name=l46 lab=sae}
C {lab_pin.sym} 1500 -920 0 1 {name=l47 lab=sae}
C {lab_pin.sym} 1700 -920 0 1 {name=l48 lab=sae}
C {lab_wire.sym} 1000 -870 0 0 {name=l49 lab=outl}
C {lab_wire.sym} 1380 -870 0 0 {name=l50 lab=outr}
C {lab_pin.sym} 880 -790 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1440 -790 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1000 -780 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1320 -780 0 1 {name=l54 lab=VSS}
C {lab_wire.sym} 500 -680 0 0 {name=l55 lab=left}
C {lab_wire.sym} 500 -640 0 0 {name=l56 lab=right}
C {lab_pin.sym} 2200 -600 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 2100 -560 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 2540 -520 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2520 -760 0 0 {name=l60 lab=sae}
C {lab_wire.sym} 2800 -760 0 0 {name=l61 lab=sae_n}
C {lab_pin.sym} 2700 -680 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 3060 -890 0 0 {name=l63 lab=sae}
C {lab_pin.sym} 3000 -780 0 0 {name=l64 lab=outl}
C {lab_wire.sym} 3220 -760 0 0 {name=l65 lab=set}
C {lab_pin.sym} 3140 -680 0 0 {name=l66 lab=VSS}
C {lab_wire.sym} 3380 -760 0 0 {name=l67 lab=set_n}
C {lab_pin.sym} 3400 -680 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 3520 -600 0 0 {name=l69 lab=sae_n}
C {lab_pin.sym} 3740 -890 0 0 {name=l70 lab=sae}
C {lab_pin.sym} 3680 -780 0 0 {name=l71 lab=outr}
C {lab_wire.sym} 3900 -760 0 0 {name=l72 lab=reset}
C {lab_pin.sym} 3820 -680 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 4060 -760 0 1 {name=l74 lab=reset_n}
C {lab_pin.sym} 4200 -920 0 0 {name=l75 lab=sae_n}
C {lab_pin.sym} 4200 -840 0 0 {name=l76 lab=outr}
C {lab_pin.sym} 4260 -790 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 4440 -920 0 0 {name=l78 lab=sae_n}
C {lab_pin.sym} 4440 -840 0 0 {name=l79 lab=outl}
C {lab_pin.sym} 4440 -680 0 0 {name=l80 lab=reset}
C {lab_pin.sym} 4440 -600 0 0 {name=l81 lab=sae}
C {lab_pin.sym} 4680 -920 0 0 {name=l82 lab=hold_n}
C {lab_pin.sym} 4680 -840 0 0 {name=l83 lab=reset}
C {lab_pin.sym} 4680 -680 0 0 {name=l84 lab=hold_n}
C {lab_pin.sym} 4680 -600 0 0 {name=l85 lab=set_n}
C {lab_wire.sym} 4900 -760 0 0 {name=l86 lab=dout}
C {lab_pin.sym} 4820 -680 0 1 {name=l87 lab=VSS}
C {lab_wire.sym} 5030 -760 0 0 {name=l88 lab=hold_n}
C {lab_pin.sym} 5040 -680 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 5140 -920 0 0 {name=l90 lab=set_n}
C {lab_pin.sym} 5140 -840 0 0 {name=l91 lab=hold_n}
C {lab_pin.sym} 5140 -680 0 0 {name=l92 lab=set_n}
C {lab_pin.sym} 5140 -600 0 0 {name=l93 lab=reset_n}
C {lab_pin.sym} 5380 -920 0 0 {name=l94 lab=reset_n}
C {lab_pin.sym} 5380 -840 0 0 {name=l95 lab=dout}
C {lab_pin.sym} 5380 -680 0 0 {name=l96 lab=hold_n}
C {lab_pin.sym} 5380 -600 0 0 {name=l97 lab=dout}
C {lab_pin.sym} 5560 -680 0 0 {name=l98 lab=VSS}
