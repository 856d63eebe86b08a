v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {select: start rises, WWL and RWL rise with the precharge on} -300 -140 0 0 0.3 0.3 {}
T {header} -160 -60 0 0 0.2 0.2 {}
T {wwlen = start & (running | WL up | RGND down)} 160 -60 0 0 0.2 0.2 {}
T {end: WWL falls only after RGND
has risen and the dummy WL has fallen} 520 140 0 0 0.16 0.16 {}
T {wwl loaded like a word_sel line (4 columns and
4 amplifiers, 100 fF), so it tracks the decoder} -380 540 0 0 0.16 0.16 {}
T {header of the wwlen, rwlen, wlen and relw drivers, stacked with
them in standby. At ss_cold it passes only about 50 uA at 80 mV,
so the drivers on the read path (rel, rgnden, saen and the dummies)
sit on VDD with L = 0.25 instead} -380 600 0 0 0.16 0.16 {}
T {16 column drivers, 55 fF} 960 540 0 0 0.16 0.16 {}
T {release: the dummy WWL has risen} 1160 -140 0 0 0.3 0.3 {}
T {dummy column driver, WWL} 1560 -60 0 0 0.2 0.2 {}
T {one WWL column (16 cells, 38 fF with the gates that
follow) and 10 fF more, so that the release trails
every real WWL by 150 ps at ff, 1.32 V, -20 C} 1560 540 0 0 0.16 0.16 {}
T {L = 0.25 for 150 ps at ff_hot, stacked on
a short one because a long NMOS alone
leaks more there} 1860 600 0 0 0.16 0.16 {}
T {16 precharge gates, 70 fF; L = 0.25
against leakage} 2080 540 0 0 0.16 0.16 {}
T {relw = dummy WWL & wl} 2280 -60 0 0 0.2 0.2 {}
T {line: the release has switched, RGND falls (read) or WL rises (write)} -300 760 0 0 0.3 0.3 {}
T {rwlen = rwl & running} 160 840 0 0 0.2 0.2 {}
T {16 row drivers, 55 fF} 560 1440 0 0 0.16 0.16 {}
T {dummy row driver, RWL} 760 840 0 0 0.2 0.2 {}
T {one RWL row: 16 cells} 1240 1440 0 0 0.16 0.16 {}
T {rgnden = dummy RWL & rwl} 1420 840 0 0 0.2 0.2 {}
T {RGND waits for RWL, and rises again only after RWL has fallen} 1420 1470 0 0 0.16 0.16 {}
T {16 RGND sinks, 170 fF; L = 0.25 against leakage} 1800 1440 0 0 0.16 0.16 {}
T {dummy column driver, RGND} 2020 840 0 0 0.2 0.2 {}
T {one RGND column: 16 cells} 2340 1470 0 0 0.16 0.16 {}
T {wlen = relw & running & wl} 2520 840 0 0 0.2 0.2 {}
T {16 row drivers and 16 write drivers, 130 fF} 3080 1440 0 0 0.16 0.16 {}
T {dummy row driver, WL} 3320 840 0 0 0.2 0.2 {}
T {one WL row: 16 cells} 3800 1440 0 0 0.16 0.16 {}
T {sense: replica read column, three read ports on one bitline's capacitance} -300 1660 0 0 0.3 0.3 {}
T {k = 3: the real bitline has moved a third of the replica's fall} 120 1740 0 0 0.2 0.2 {}
T {precharge, off with the release} 300 1870 0 0 0.16 0.16 {}
T {M11} 60 2150 0 0 0.16 0.16 {}
T {M12, QB high} 20 2230 0 0 0.16 0.16 {}
T {second port} 430 2090 0 0 0.16 0.16 {}
T {third port} 630 2090 0 0 0.16 0.16 {}
T {with the ports and the detector, one bitline: 45 fF} -280 1900 0 0 0.16 0.16 {}
T {P 2/0.13 over N 0.3/0.13: trips above VDD/2 at 1.2 V and near
it at 0.75 V, where both devices are near threshold} 860 1700 0 0 0.2 0.2 {}
T {4 sense amplifiers; L = 0.25 against leakage} 1240 2360 0 0 0.16 0.16 {}
T {write replica: a bit cell written to 0 through the dummy WL and WWL} 1560 1660 0 0 0.3 0.3 {}
T {QB side} 1700 1750 0 0 0.2 0.2 {}
T {Q side} 1990 1750 0 0 0.2 0.2 {}
T {M5} 1710 1870 0 0 0.16 0.16 {}
T {M3} 1710 2150 0 0 0.16 0.16 {}
T {M1, foot cut by BL low} 1700 2360 0 0 0.16 0.16 {}
T {reset to QB low} 1500 2120 0 0 0.16 0.16 {}
T {M6} 2090 1870 0 0 0.16 0.16 {}
T {reset to Q high} 2300 1870 0 0 0.16 0.16 {}
T {M4} 2090 2150 0 0 0.16 0.16 {}
T {M2} 2090 2230 0 0 0.16 0.16 {}
T {M8} 2300 2150 0 0 0.16 0.16 {}
T {M10, BL driven low} 2300 2230 0 0 0.16 0.16 {}
T {storage node and margin} 2460 2130 0 0 0.16 0.16 {}
T {time-out from the line phase: rgnden (read) or wlen (write)} 2820 1740 0 0 0.2 0.2 {}
T {300 fF on 5 uA: some 20 ns at ss_cold, three times a read from line to done} 2600 2360 0 0 0.16 0.16 {}
T {end: sense completion, write replica or time-out; restore and done} -300 2560 0 0 0.3 0.3 {}
T {end latch: set by all four done, the write replica or the time-out} 160 2640 0 0 0.2 0.2 {}
T {cleared while start is low} 230 2840 0 0 0.16 0.16 {}
T {keeper} 470 2840 0 0 0.16 0.16 {}
T {done = stopped & precharge on & saen low} 1340 2640 0 0 0.2 0.2 {}
N 440 110 440 130 {lab=#net1}
N 440 190 440 210 {lab=#net2}
N 220 410 220 400 {lab=#net3}
N 440 390 440 400 {lab=#net3}
N 660 390 660 400 {lab=#net3}
N 880 390 880 400 {lab=#net3}
N 220 400 440 400 {lab=#net3}
N 440 400 660 400 {lab=#net3}
N 660 400 880 400 {lab=#net3}
N 420 1290 420 1310 {lab=#net4}
N 1460 390 1460 410 {lab=#net5}
N 1900 390 1900 410 {lab=#net6}
N 2540 390 2540 410 {lab=#net7}
N 1020 1290 1020 1310 {lab=#net8}
N 1680 1290 1680 1310 {lab=#net9}
N 2280 1290 2280 1310 {lab=#net10}
N 2980 1210 2980 1230 {lab=#net11}
N 2980 1290 2980 1310 {lab=#net12}
N 3580 1290 3580 1310 {lab=#net13}
N 220 2190 220 2210 {lab=#net14}
N 220 3130 220 3150 {lab=#net15}
N 220 3210 220 3230 {lab=#net16}
N 220 3290 220 3310 {lab=#net17}
N 220 3370 220 3380 {lab=#net18}
N 220 3380 220 3390 {lab=#net18}
N 460 3370 460 3380 {lab=#net18}
N 700 3370 700 3380 {lab=#net18}
N 940 3370 940 3380 {lab=#net18}
N 220 3380 460 3380 {lab=#net18}
N 460 3380 700 3380 {lab=#net18}
N 700 3380 940 3380 {lab=#net18}
N 2960 2190 2960 2200 {lab=#net19}
N 2960 2200 3160 2200 {lab=#net19}
N 3160 2190 3160 2200 {lab=#net19}
N 3160 2200 3160 2210 {lab=#net19}
N 1460 2810 1460 2830 {lab=#net20}
N 1460 2890 1460 2910 {lab=#net21}
N 1820 2190 1820 2210 {lab=#net22}
N 2020 2190 2020 2210 {lab=#net23}
N 2220 2190 2220 2210 {lab=#net24}
N 420 2190 420 2210 {lab=#net25}
N 620 2190 620 2210 {lab=#net26}
N -400 0 2770 0 {lab=VDD}
N -400 520 2770 520 {lab=VSS}
N -400 80 -120 80 {lab=pre}
N -80 50 -80 0 {lab=VDD}
N -80 80 -50 80 {lab=VDD}
N -50 80 -50 0 {lab=VDD}
N -80 110 -80 160 {lab=head}
N -400 420 -40 420 {lab=wwl}
N -40 480 -40 520 {lab=VSS}
N -400 200 160 200 {lab=start}
N 180 80 160 80 {lab=start}
N 160 80 160 200 {lab=start}
N 160 200 160 440 {lab=start}
N 160 440 180 440 {lab=start}
N 220 50 220 0 {lab=VDD}
N 220 80 250 80 {lab=VDD}
N 250 80 250 0 {lab=VDD}
N 440 50 440 0 {lab=VDD}
N 440 80 470 80 {lab=VDD}
N 440 160 470 160 {lab=VDD}
N 440 240 470 240 {lab=VDD}
N 470 240 470 160 {lab=VDD}
N 470 160 470 80 {lab=VDD}
N 470 80 470 0 {lab=VDD}
N 400 80 380 80 {lab=stop_n}
N 400 160 380 160 {lab=dwl}
N 400 240 380 240 {lab=rgnden}
N 400 360 380 360 {lab=stop_n}
N 620 360 600 360 {lab=dwl}
N 840 360 820 360 {lab=rgnden}
N 220 110 220 300 {lab=wwlen_n}
N 440 270 440 300 {lab=wwlen_n}
N 440 330 440 300 {lab=wwlen_n}
N 660 330 660 300 {lab=wwlen_n}
N 880 330 880 300 {lab=wwlen_n}
N 220 300 440 300 {lab=wwlen_n}
N 440 300 660 300 {lab=wwlen_n}
N 660 300 880 300 {lab=wwlen_n}
N 880 300 980 300 {lab=wwlen_n}
N 220 470 220 520 {lab=VSS}
N 220 440 250 440 {lab=VSS}
N 250 440 250 520 {lab=VSS}
N 440 360 470 360 {lab=VSS}
N 470 360 470 520 {lab=VSS}
N 660 360 690 360 {lab=VSS}
N 690 360 690 520 {lab=VSS}
N 880 360 910 360 {lab=VSS}
N 910 360 910 520 {lab=VSS}
N 1000 80 980 80 {lab=wwlen_n}
N 980 80 980 300 {lab=wwlen_n}
N 980 300 980 440 {lab=wwlen_n}
N 980 440 1000 440 {lab=wwlen_n}
N 1040 50 1040 30 {lab=head}
N 1040 80 1070 80 {lab=VDD}
N 1070 80 1070 0 {lab=VDD}
N 1040 470 1040 520 {lab=VSS}
N 1040 440 1070 440 {lab=VSS}
N 1070 440 1070 520 {lab=VSS}
N 1040 110 1040 300 {lab=wwlen}
N 1040 300 1040 410 {lab=wwlen}
N 1040 300 1200 300 {lab=wwlen}
N 1200 80 1200 300 {lab=wwlen}
N 1200 300 1200 360 {lab=wwlen}
N 1200 80 1220 80 {lab=wwlen}
N 1200 360 1420 360 {lab=wwlen}
N 1420 80 1400 80 {lab=wwl}
N 1420 440 1400 440 {lab=wwl}
N 1260 110 1260 250 {lab=dwwl_b}
N 1460 110 1460 250 {lab=dwwl_b}
N 1460 330 1460 250 {lab=dwwl_b}
N 1260 250 1460 250 {lab=dwwl_b}
N 1460 250 1580 250 {lab=dwwl_b}
N 1260 50 1260 0 {lab=VDD}
N 1260 80 1290 80 {lab=VDD}
N 1290 80 1290 0 {lab=VDD}
N 1460 50 1460 0 {lab=VDD}
N 1460 80 1490 80 {lab=VDD}
N 1490 80 1490 0 {lab=VDD}
N 1460 470 1460 520 {lab=VSS}
N 1460 360 1490 360 {lab=VSS}
N 1460 440 1490 440 {lab=VSS}
N 1490 360 1490 440 {lab=VSS}
N 1490 440 1490 520 {lab=VSS}
N 1600 80 1580 80 {lab=dwwl_b}
N 1580 80 1580 250 {lab=dwwl_b}
N 1580 250 1580 440 {lab=dwwl_b}
N 1580 440 1600 440 {lab=dwwl_b}
N 1640 110 1640 250 {lab=dwwl}
N 1640 250 1640 410 {lab=dwwl}
N 1640 250 1720 250 {lab=dwwl}
N 1720 250 1840 250 {lab=dwwl}
N 1720 310 1720 520 {lab=VSS}
N 1640 50 1640 0 {lab=VDD}
N 1640 80 1670 80 {lab=VDD}
N 1670 80 1670 0 {lab=VDD}
N 1640 470 1640 520 {lab=VSS}
N 1640 440 1670 440 {lab=VSS}
N 1670 440 1670 520 {lab=VSS}
N 1860 80 1840 80 {lab=dwwl}
N 1840 80 1840 250 {lab=dwwl}
N 1840 250 1840 360 {lab=dwwl}
N 1840 360 1840 440 {lab=dwwl}
N 1840 360 1860 360 {lab=dwwl}
N 1840 440 1860 440 {lab=dwwl}
N 1900 110 1900 250 {lab=rel_n}
N 1900 330 1900 250 {lab=rel_n}
N 1900 250 2040 250 {lab=rel_n}
N 1900 50 1900 0 {lab=VDD}
N 1900 80 1930 80 {lab=VDD}
N 1930 80 1930 0 {lab=VDD}
N 1900 470 1900 520 {lab=VSS}
N 1900 360 1930 360 {lab=VSS}
N 1900 440 1930 440 {lab=VSS}
N 1930 360 1930 440 {lab=VSS}
N 1930 440 1930 520 {lab=VSS}
N 2060 80 2040 80 {lab=rel_n}
N 2040 80 2040 250 {lab=rel_n}
N 2040 250 2040 440 {lab=rel_n}
N 2040 440 2060 440 {lab=rel_n}
N 2100 110 2100 250 {lab=rel}
N 2100 250 2100 410 {lab=rel}
N 2100 250 2160 250 {lab=rel}
N 2100 50 2100 0 {lab=VDD}
N 2100 80 2130 80 {lab=VDD}
N 2130 80 2130 0 {lab=VDD}
N 2100 470 2100 520 {lab=VSS}
N 2100 440 2130 440 {lab=VSS}
N 2130 440 2130 520 {lab=VSS}
N 2300 80 2280 80 {lab=dwwl}
N 2280 80 2280 200 {lab=dwwl}
N 2280 200 2280 360 {lab=dwwl}
N 2280 360 2500 360 {lab=dwwl}
N 2500 80 2480 80 {lab=wl}
N 2500 440 2480 440 {lab=wl}
N 2340 110 2340 250 {lab=relw_n}
N 2540 110 2540 250 {lab=relw_n}
N 2540 330 2540 250 {lab=relw_n}
N 2340 250 2540 250 {lab=relw_n}
N 2540 250 2680 250 {lab=relw_n}
N 2340 50 2340 0 {lab=VDD}
N 2340 80 2370 80 {lab=VDD}
N 2370 80 2370 0 {lab=VDD}
N 2540 50 2540 0 {lab=VDD}
N 2540 80 2570 80 {lab=VDD}
N 2570 80 2570 0 {lab=VDD}
N 2540 470 2540 520 {lab=VSS}
N 2540 360 2570 360 {lab=VSS}
N 2540 440 2570 440 {lab=VSS}
N 2570 360 2570 440 {lab=VSS}
N 2570 440 2570 520 {lab=VSS}
N 2700 80 2680 80 {lab=relw_n}
N 2680 80 2680 250 {lab=relw_n}
N 2680 250 2680 440 {lab=relw_n}
N 2680 440 2700 440 {lab=relw_n}
N 2740 50 2740 30 {lab=head}
N 2740 80 2770 80 {lab=VDD}
N 2770 80 2770 0 {lab=VDD}
N 2740 470 2740 520 {lab=VSS}
N 2740 440 2770 440 {lab=VSS}
N 2770 440 2770 520 {lab=VSS}
N 2740 110 2740 250 {lab=relw}
N 2740 250 2740 410 {lab=relw}
N 2740 250 4100 250 {lab=relw}
N -300 900 3810 900 {lab=VDD}
N -300 1420 3880 1420 {lab=VSS}
N -400 1160 160 1160 {lab=rwl}
N 160 980 160 1160 {lab=rwl}
N 160 1160 160 1260 {lab=rwl}
N 160 980 180 980 {lab=rwl}
N 160 1260 380 1260 {lab=rwl}
N 380 980 360 980 {lab=stop_n}
N 380 1340 360 1340 {lab=stop_n}
N 220 1010 220 1100 {lab=rwlen_n}
N 420 1010 420 1100 {lab=rwlen_n}
N 420 1230 420 1100 {lab=rwlen_n}
N 220 1100 420 1100 {lab=rwlen_n}
N 420 1100 560 1100 {lab=rwlen_n}
N 220 950 220 900 {lab=VDD}
N 220 980 250 980 {lab=VDD}
N 250 980 250 900 {lab=VDD}
N 420 950 420 900 {lab=VDD}
N 420 980 450 980 {lab=VDD}
N 450 980 450 900 {lab=VDD}
N 420 1370 420 1420 {lab=VSS}
N 420 1260 450 1260 {lab=VSS}
N 420 1340 450 1340 {lab=VSS}
N 450 1260 450 1340 {lab=VSS}
N 450 1340 450 1420 {lab=VSS}
N 580 980 560 980 {lab=rwlen_n}
N 560 980 560 1100 {lab=rwlen_n}
N 560 1100 560 1340 {lab=rwlen_n}
N 560 1340 580 1340 {lab=rwlen_n}
N 620 950 620 930 {lab=head}
N 620 980 650 980 {lab=VDD}
N 650 980 650 900 {lab=VDD}
N 620 1370 620 1420 {lab=VSS}
N 620 1340 650 1340 {lab=VSS}
N 650 1340 650 1420 {lab=VSS}
N 620 1010 620 1100 {lab=rwlen}
N 620 1100 620 1310 {lab=rwlen}
N 620 1100 760 1100 {lab=rwlen}
N 760 980 760 1100 {lab=rwlen}
N 760 1100 760 1260 {lab=rwlen}
N 760 980 780 980 {lab=rwlen}
N 760 1260 980 1260 {lab=rwlen}
N 980 980 960 980 {lab=rwl}
N 980 1340 960 1340 {lab=rwl}
N 820 1010 820 1100 {lab=drwl_b}
N 1020 1010 1020 1100 {lab=drwl_b}
N 1020 1230 1020 1100 {lab=drwl_b}
N 820 1100 1020 1100 {lab=drwl_b}
N 1020 1100 1160 1100 {lab=drwl_b}
N 820 950 820 900 {lab=VDD}
N 820 980 850 980 {lab=VDD}
N 850 980 850 900 {lab=VDD}
N 1020 950 1020 900 {lab=VDD}
N 1020 980 1050 980 {lab=VDD}
N 1050 980 1050 900 {lab=VDD}
N 1020 1370 1020 1420 {lab=VSS}
N 1020 1260 1050 1260 {lab=VSS}
N 1020 1340 1050 1340 {lab=VSS}
N 1050 1260 1050 1340 {lab=VSS}
N 1050 1340 1050 1420 {lab=VSS}
N 1180 980 1160 980 {lab=drwl_b}
N 1160 980 1160 1100 {lab=drwl_b}
N 1160 1100 1160 1340 {lab=drwl_b}
N 1160 1340 1180 1340 {lab=drwl_b}
N 1220 1010 1220 1100 {lab=drwl}
N 1220 1100 1220 1310 {lab=drwl}
N 1220 1100 1300 1100 {lab=drwl}
N 1300 1100 1420 1100 {lab=drwl}
N 1300 1160 1300 1420 {lab=VSS}
N 1220 950 1220 900 {lab=VDD}
N 1220 980 1250 980 {lab=VDD}
N 1250 980 1250 900 {lab=VDD}
N 1220 1370 1220 1420 {lab=VSS}
N 1220 1340 1250 1340 {lab=VSS}
N 1250 1340 1250 1420 {lab=VSS}
N 1420 980 1420 1100 {lab=drwl}
N 1420 1100 1420 1340 {lab=drwl}
N 1420 980 1440 980 {lab=drwl}
N 1420 1340 1640 1340 {lab=drwl}
N 1640 980 1620 980 {lab=rwl}
N 1640 1260 1620 1260 {lab=rwl}
N 1480 1010 1480 1100 {lab=rgnden_n}
N 1680 1010 1680 1100 {lab=rgnden_n}
N 1680 1230 1680 1100 {lab=rgnden_n}
N 1480 1100 1680 1100 {lab=rgnden_n}
N 1680 1100 1820 1100 {lab=rgnden_n}
N 1480 950 1480 900 {lab=VDD}
N 1480 980 1510 980 {lab=VDD}
N 1510 980 1510 900 {lab=VDD}
N 1680 950 1680 900 {lab=VDD}
N 1680 980 1710 980 {lab=VDD}
N 1710 980 1710 900 {lab=VDD}
N 1680 1370 1680 1420 {lab=VSS}
N 1680 1260 1710 1260 {lab=VSS}
N 1680 1340 1710 1340 {lab=VSS}
N 1710 1260 1710 1340 {lab=VSS}
N 1710 1340 1710 1420 {lab=VSS}
N 1840 980 1820 980 {lab=rgnden_n}
N 1820 980 1820 1100 {lab=rgnden_n}
N 1820 1100 1820 1340 {lab=rgnden_n}
N 1820 1340 1840 1340 {lab=rgnden_n}
N 1880 1010 1880 1100 {lab=rgnden}
N 1880 1100 1880 1310 {lab=rgnden}
N 1880 1100 2020 1100 {lab=rgnden}
N 1880 950 1880 900 {lab=VDD}
N 1880 980 1910 980 {lab=VDD}
N 1910 980 1910 900 {lab=VDD}
N 1880 1370 1880 1420 {lab=VSS}
N 1880 1340 1910 1340 {lab=VSS}
N 1910 1340 1910 1420 {lab=VSS}
N 2020 980 2020 1100 {lab=rgnden}
N 2020 1100 2020 1260 {lab=rgnden}
N 2020 980 2040 980 {lab=rgnden}
N 2020 1260 2240 1260 {lab=rgnden}
N 2240 980 2220 980 {lab=VDD}
N 2240 1340 2220 1340 {lab=sae}
N 2080 1010 2080 1100 {lab=drgnd}
N 2280 1010 2280 1100 {lab=drgnd}
N 2280 1230 2280 1100 {lab=drgnd}
N 2080 1100 2280 1100 {lab=drgnd}
N 2280 1100 2380 1100 {lab=drgnd}
N 2380 1160 2380 1420 {lab=VSS}
N 2080 950 2080 900 {lab=VDD}
N 2080 980 2110 980 {lab=VDD}
N 2110 980 2110 900 {lab=VDD}
N 2280 950 2280 900 {lab=VDD}
N 2280 980 2310 980 {lab=VDD}
N 2310 980 2310 900 {lab=VDD}
N 2280 1370 2280 1420 {lab=VSS}
N 2280 1260 2310 1260 {lab=VSS}
N 2280 1340 2310 1340 {lab=VSS}
N 2310 1260 2310 1340 {lab=VSS}
N 2310 1340 2310 1420 {lab=VSS}
N 2540 980 2520 980 {lab=relw}
N 2520 980 2520 1080 {lab=relw}
N 2520 1080 2520 1180 {lab=relw}
N 2520 1180 2940 1180 {lab=relw}
N 2740 980 2720 980 {lab=stop_n}
N 2940 1260 2920 1260 {lab=stop_n}
N 2940 980 2920 980 {lab=wl}
N 2940 1340 2920 1340 {lab=wl}
N 2580 1010 2580 1100 {lab=wlen_n}
N 2780 1010 2780 1100 {lab=wlen_n}
N 2980 1010 2980 1100 {lab=wlen_n}
N 2980 1150 2980 1100 {lab=wlen_n}
N 2580 1100 2780 1100 {lab=wlen_n}
N 2780 1100 2980 1100 {lab=wlen_n}
N 2980 1100 3120 1100 {lab=wlen_n}
N 2580 950 2580 900 {lab=VDD}
N 2580 980 2610 980 {lab=VDD}
N 2610 980 2610 900 {lab=VDD}
N 2780 950 2780 900 {lab=VDD}
N 2780 980 2810 980 {lab=VDD}
N 2810 980 2810 900 {lab=VDD}
N 2980 950 2980 900 {lab=VDD}
N 2980 980 3010 980 {lab=VDD}
N 3010 980 3010 900 {lab=VDD}
N 2980 1370 2980 1420 {lab=VSS}
N 2980 1180 3010 1180 {lab=VSS}
N 2980 1260 3010 1260 {lab=VSS}
N 2980 1340 3010 1340 {lab=VSS}
N 3010 1180 3010 1260 {lab=VSS}
N 3010 1260 3010 1340 {lab=VSS}
N 3010 1340 3010 1420 {lab=VSS}
N 3140 980 3120 980 {lab=wlen_n}
N 3120 980 3120 1100 {lab=wlen_n}
N 3120 1100 3120 1340 {lab=wlen_n}
N 3120 1340 3140 1340 {lab=wlen_n}
N 3180 950 3180 930 {lab=head}
N 3180 980 3210 980 {lab=VDD}
N 3210 980 3210 900 {lab=VDD}
N 3180 1370 3180 1420 {lab=VSS}
N 3180 1340 3210 1340 {lab=VSS}
N 3210 1340 3210 1420 {lab=VSS}
N 3180 1010 3180 1100 {lab=wlen}
N 3180 1100 3180 1310 {lab=wlen}
N 3180 1100 3320 1100 {lab=wlen}
N 3320 980 3320 1100 {lab=wlen}
N 3320 1100 3320 1260 {lab=wlen}
N 3320 980 3340 980 {lab=wlen}
N 3320 1260 3540 1260 {lab=wlen}
N 3540 980 3520 980 {lab=wl}
N 3540 1340 3520 1340 {lab=wl}
N 3380 1010 3380 1100 {lab=dwl_b}
N 3580 1010 3580 1100 {lab=dwl_b}
N 3580 1230 3580 1100 {lab=dwl_b}
N 3380 1100 3580 1100 {lab=dwl_b}
N 3580 1100 3720 1100 {lab=dwl_b}
N 3380 950 3380 900 {lab=VDD}
N 3380 980 3410 980 {lab=VDD}
N 3410 980 3410 900 {lab=VDD}
N 3580 950 3580 900 {lab=VDD}
N 3580 980 3610 980 {lab=VDD}
N 3610 980 3610 900 {lab=VDD}
N 3580 1370 3580 1420 {lab=VSS}
N 3580 1260 3610 1260 {lab=VSS}
N 3580 1340 3610 1340 {lab=VSS}
N 3610 1260 3610 1340 {lab=VSS}
N 3610 1340 3610 1420 {lab=VSS}
N 3740 980 3720 980 {lab=dwl_b}
N 3720 980 3720 1100 {lab=dwl_b}
N 3720 1100 3720 1340 {lab=dwl_b}
N 3720 1340 3740 1340 {lab=dwl_b}
N 3780 1010 3780 1100 {lab=dwl}
N 3780 1100 3780 1310 {lab=dwl}
N 3780 1100 3880 1100 {lab=dwl}
N 3880 1160 3880 1420 {lab=VSS}
N 3780 950 3780 900 {lab=VDD}
N 3780 980 3810 980 {lab=VDD}
N 3810 980 3810 900 {lab=VDD}
N 3780 1370 3780 1420 {lab=VSS}
N 3780 1340 3810 1340 {lab=VSS}
N 3810 1340 3810 1420 {lab=VSS}
N -300 1800 3470 1800 {lab=VDD}
N -300 2340 3470 2340 {lab=VSS}
N 180 1880 160 1880 {lab=rel}
N 180 2160 160 2160 {lab=drwl}
N 180 2240 160 2240 {lab=VDD}
N 380 2160 360 2160 {lab=drwl}
N 380 2240 360 2240 {lab=VDD}
N 580 2160 560 2160 {lab=drwl}
N 580 2240 560 2240 {lab=VDD}
N 220 1910 220 2000 {lab=rbl}
N 220 2000 220 2130 {lab=rbl}
N 220 2000 420 2000 {lab=rbl}
N 420 2000 420 2130 {lab=rbl}
N 420 2000 620 2000 {lab=rbl}
N 620 2000 620 2130 {lab=rbl}
N 620 2000 880 2000 {lab=rbl}
N 100 2000 220 2000 {lab=rbl}
N 220 2270 220 2300 {lab=drgnd}
N 420 2270 420 2300 {lab=drgnd}
N 620 2270 620 2300 {lab=drgnd}
N 620 2300 700 2300 {lab=drgnd}
N 220 2300 420 2300 {lab=drgnd}
N 420 2300 620 2300 {lab=drgnd}
N 220 1850 220 1800 {lab=VDD}
N 220 1880 250 1880 {lab=VDD}
N 250 1880 250 1800 {lab=VDD}
N 220 2160 250 2160 {lab=VSS}
N 220 2240 250 2240 {lab=VSS}
N 250 2160 250 2240 {lab=VSS}
N 250 2240 250 2340 {lab=VSS}
N 420 2160 450 2160 {lab=VSS}
N 420 2240 450 2240 {lab=VSS}
N 450 2160 450 2240 {lab=VSS}
N 450 2240 450 2340 {lab=VSS}
N 620 2160 650 2160 {lab=VSS}
N 620 2240 650 2240 {lab=VSS}
N 650 2160 650 2240 {lab=VSS}
N 650 2240 650 2340 {lab=VSS}
N 100 2060 100 2340 {lab=VSS}
N 900 1880 880 1880 {lab=rbl}
N 880 1880 880 2000 {lab=rbl}
N 880 2000 880 2240 {lab=rbl}
N 880 2240 900 2240 {lab=rbl}
N 940 1910 940 2000 {lab=sensed}
N 940 2000 940 2210 {lab=sensed}
N 940 2000 1080 2000 {lab=sensed}
N 940 1850 940 1800 {lab=VDD}
N 940 1880 970 1880 {lab=VDD}
N 970 1880 970 1800 {lab=VDD}
N 940 2270 940 2340 {lab=VSS}
N 940 2240 970 2240 {lab=VSS}
N 970 2240 970 2340 {lab=VSS}
N 1100 1880 1080 1880 {lab=sensed}
N 1080 1880 1080 2000 {lab=sensed}
N 1080 2000 1080 2240 {lab=sensed}
N 1080 2240 1100 2240 {lab=sensed}
N 1140 1910 1140 2000 {lab=saen_n}
N 1140 2000 1140 2210 {lab=saen_n}
N 1140 2000 1280 2000 {lab=saen_n}
N 1140 1850 1140 1800 {lab=VDD}
N 1140 1880 1170 1880 {lab=VDD}
N 1170 1880 1170 1800 {lab=VDD}
N 1140 2270 1140 2340 {lab=VSS}
N 1140 2240 1170 2240 {lab=VSS}
N 1170 2240 1170 2340 {lab=VSS}
N 1300 1880 1280 1880 {lab=saen_n}
N 1280 1880 1280 2000 {lab=saen_n}
N 1280 2000 1280 2240 {lab=saen_n}
N 1280 2240 1300 2240 {lab=saen_n}
N 1340 1910 1340 2000 {lab=saen}
N 1340 2000 1340 2210 {lab=saen}
N 1340 2000 1440 2000 {lab=saen}
N 1340 1850 1340 1800 {lab=VDD}
N 1340 1880 1370 1880 {lab=VDD}
N 1370 1880 1370 1800 {lab=VDD}
N 1340 2270 1340 2340 {lab=VSS}
N 1340 2240 1370 2240 {lab=VSS}
N 1370 2240 1370 2340 {lab=VSS}
N 1580 2240 1560 2240 {lab=relw_n}
N 1620 2210 1620 2020 {lab=write_qb}
N 1620 2020 1820 2020 {lab=write_qb}
N 1820 1910 1820 2020 {lab=write_qb}
N 1820 2020 1820 2130 {lab=write_qb}
N 1820 2020 1980 2020 {lab=write_qb}
N 1980 1880 1980 2020 {lab=write_qb}
N 1980 2020 1980 2160 {lab=write_qb}
N 2020 1910 2020 2060 {lab=write_q}
N 2020 2060 2020 2130 {lab=write_q}
N 1860 2060 2020 2060 {lab=write_q}
N 1860 1880 1860 2060 {lab=write_q}
N 1860 2060 1860 2160 {lab=write_q}
N 2020 2060 2220 2060 {lab=write_q}
N 2220 1910 2220 2060 {lab=write_q}
N 2220 2060 2220 2130 {lab=write_q}
N 2220 2060 2440 2060 {lab=write_q}
N 1860 2240 1860 2340 {lab=VSS}
N 1980 2240 1960 2240 {lab=VDD}
N 2180 1880 2160 1880 {lab=relw}
N 2180 2160 2160 2160 {lab=dwl}
N 2180 2240 2160 2240 {lab=dwwl}
N 1620 2270 1620 2340 {lab=VSS}
N 1620 2240 1650 2240 {lab=VSS}
N 1650 2240 1650 2340 {lab=VSS}
N 1820 1850 1820 1800 {lab=VDD}
N 1820 1880 1790 1880 {lab=VDD}
N 1790 1880 1790 1800 {lab=VDD}
N 1820 2270 1820 2340 {lab=VSS}
N 1820 2160 1790 2160 {lab=VSS}
N 1820 2240 1790 2240 {lab=VSS}
N 1790 2160 1790 2240 {lab=VSS}
N 1790 2240 1790 2340 {lab=VSS}
N 2020 1850 2020 1800 {lab=VDD}
N 2020 1880 2050 1880 {lab=VDD}
N 2050 1880 2050 1800 {lab=VDD}
N 2020 2270 2020 2340 {lab=VSS}
N 2020 2160 2050 2160 {lab=VSS}
N 2020 2240 2050 2240 {lab=VSS}
N 2050 2160 2050 2240 {lab=VSS}
N 2050 2240 2050 2340 {lab=VSS}
N 2220 1850 2220 1800 {lab=VDD}
N 2220 1880 2250 1880 {lab=VDD}
N 2250 1880 2250 1800 {lab=VDD}
N 2220 2270 2220 2340 {lab=VSS}
N 2220 2160 2250 2160 {lab=VSS}
N 2220 2240 2250 2240 {lab=VSS}
N 2250 2160 2250 2240 {lab=VSS}
N 2250 2240 2250 2340 {lab=VSS}
N 2440 2120 2440 2340 {lab=VSS}
N 2920 1880 2900 1880 {lab=rel}
N 2920 2160 2900 2160 {lab=rgnden}
N 3120 2160 3100 2160 {lab=wlen}
N 3120 2240 3100 2240 {lab=VDD}
N 2960 1910 2960 2000 {lab=tnode}
N 2960 2000 2960 2130 {lab=tnode}
N 2800 2000 2960 2000 {lab=tnode}
N 2960 2000 3160 2000 {lab=tnode}
N 3160 2000 3160 2130 {lab=tnode}
N 3160 2000 3380 2000 {lab=tnode}
N 2960 1850 2960 1800 {lab=VDD}
N 2960 1880 2990 1880 {lab=VDD}
N 2990 1880 2990 1800 {lab=VDD}
N 2960 2160 2990 2160 {lab=VSS}
N 2990 2160 2990 2340 {lab=VSS}
N 3160 2270 3160 2340 {lab=VSS}
N 3160 2160 3190 2160 {lab=VSS}
N 3160 2240 3190 2240 {lab=VSS}
N 3190 2160 3190 2240 {lab=VSS}
N 3190 2240 3190 2340 {lab=VSS}
N 2800 2060 2800 2340 {lab=VSS}
N 3400 1880 3380 1880 {lab=tnode}
N 3380 1880 3380 2000 {lab=tnode}
N 3380 2000 3380 2240 {lab=tnode}
N 3380 2240 3400 2240 {lab=tnode}
N 3440 1910 3440 2000 {lab=timeout}
N 3440 2000 3440 2210 {lab=timeout}
N 3440 2000 3540 2000 {lab=timeout}
N 3440 1850 3440 1800 {lab=VDD}
N 3440 1880 3470 1880 {lab=VDD}
N 3470 1880 3470 1800 {lab=VDD}
N 3440 2270 3440 2340 {lab=VSS}
N 3440 2240 3470 2240 {lab=VSS}
N 3470 2240 3470 2340 {lab=VSS}
N -300 2700 1490 2700 {lab=VDD}
N -300 3500 1890 3500 {lab=VSS}
N -400 3100 180 3100 {lab=done0}
N -400 3180 180 3180 {lab=done1}
N -400 3260 180 3260 {lab=done2}
N -400 3340 180 3340 {lab=done3}
N 180 2780 160 2780 {lab=start}
N 180 3420 160 3420 {lab=start}
N 420 2780 400 2780 {lab=stop}
N 420 3340 400 3340 {lab=write_qb}
N 660 3340 640 3340 {lab=timeout}
N 900 3340 880 3340 {lab=stop}
N 220 2810 220 3020 {lab=stop_n}
N 460 2810 460 3020 {lab=stop_n}
N 220 3070 220 3020 {lab=stop_n}
N 460 3310 460 3020 {lab=stop_n}
N 700 3310 700 3020 {lab=stop_n}
N 940 3310 940 3020 {lab=stop_n}
N 220 3020 460 3020 {lab=stop_n}
N 460 3020 700 3020 {lab=stop_n}
N 700 3020 940 3020 {lab=stop_n}
N 940 3020 1100 3020 {lab=stop_n}
N 220 3450 220 3500 {lab=VSS}
N 220 2750 220 2700 {lab=VDD}
N 220 2780 250 2780 {lab=VDD}
N 250 2780 250 2700 {lab=VDD}
N 460 2750 460 2700 {lab=VDD}
N 460 2780 490 2780 {lab=VDD}
N 490 2780 490 2700 {lab=VDD}
N 220 3100 250 3100 {lab=VSS}
N 220 3180 250 3180 {lab=VSS}
N 220 3260 250 3260 {lab=VSS}
N 220 3340 250 3340 {lab=VSS}
N 220 3420 250 3420 {lab=VSS}
N 250 3100 250 3180 {lab=VSS}
N 250 3180 250 3260 {lab=VSS}
N 250 3260 250 3340 {lab=VSS}
N 250 3340 250 3420 {lab=VSS}
N 250 3420 250 3500 {lab=VSS}
N 460 3340 490 3340 {lab=VSS}
N 490 3340 490 3500 {lab=VSS}
N 700 3340 730 3340 {lab=VSS}
N 730 3340 730 3500 {lab=VSS}
N 940 3340 970 3340 {lab=VSS}
N 970 3340 970 3500 {lab=VSS}
N 1120 2780 1100 2780 {lab=stop_n}
N 1100 2780 1100 3020 {lab=stop_n}
N 1100 3020 1100 3420 {lab=stop_n}
N 1100 3420 1120 3420 {lab=stop_n}
N 1160 2810 1160 3020 {lab=stop}
N 1160 3020 1160 3390 {lab=stop}
N 1160 3020 1240 3020 {lab=stop}
N 1160 2750 1160 2700 {lab=VDD}
N 1160 2780 1190 2780 {lab=VDD}
N 1190 2780 1190 2700 {lab=VDD}
N 1160 3450 1160 3500 {lab=VSS}
N 1160 3420 1190 3420 {lab=VSS}
N 1190 3420 1190 3500 {lab=VSS}
N 1420 2780 1400 2780 {lab=stop_n}
N 1420 2860 1400 2860 {lab=rel}
N 1420 2940 1400 2940 {lab=saen}
N 1420 3420 1400 3420 {lab=stop_n}
N 1620 3420 1600 3420 {lab=rel}
N 1820 3420 1800 3420 {lab=saen}
N 1460 2970 1460 3100 {lab=done}
N 1460 3100 1460 3390 {lab=done}
N 1660 3390 1660 3100 {lab=done}
N 1860 3390 1860 3100 {lab=done}
N 1460 3100 1660 3100 {lab=done}
N 1660 3100 1860 3100 {lab=done}
N 1860 3100 4100 3100 {lab=done}
N 1460 2750 1460 2700 {lab=VDD}
N 1460 2780 1490 2780 {lab=VDD}
N 1460 2860 1490 2860 {lab=VDD}
N 1460 2940 1490 2940 {lab=VDD}
N 1490 2940 1490 2860 {lab=VDD}
N 1490 2860 1490 2780 {lab=VDD}
N 1490 2780 1490 2700 {lab=VDD}
N 1460 3450 1460 3500 {lab=VSS}
N 1460 3420 1490 3420 {lab=VSS}
N 1490 3420 1490 3500 {lab=VSS}
N 1660 3450 1660 3500 {lab=VSS}
N 1660 3420 1690 3420 {lab=VSS}
N 1690 3420 1690 3500 {lab=VSS}
N 1860 3450 1860 3500 {lab=VSS}
N 1860 3420 1890 3420 {lab=VSS}
N 1890 3420 1890 3500 {lab=VSS}
C {ipin.sym} -400 200 0 0 {name=p1 lab=start}
C {ipin.sym} -400 1000 0 0 {name=p2 lab=wl}
C {ipin.sym} -400 420 0 0 {name=p3 lab=wwl}
C {ipin.sym} -400 1160 0 0 {name=p4 lab=rwl}
C {ipin.sym} -400 1320 0 0 {name=p5 lab=rgnd}
C {ipin.sym} -400 80 0 0 {name=p6 lab=pre}
C {ipin.sym} -400 1240 0 0 {name=p7 lab=sae}
C {ipin.sym} -400 3100 0 0 {name=p8 lab=done0}
C {ipin.sym} -400 3180 0 0 {name=p9 lab=done1}
C {ipin.sym} -400 3260 0 0 {name=p10 lab=done2}
C {ipin.sym} -400 3340 0 0 {name=p11 lab=done3}
C {opin.sym} 4100 1120 0 0 {name=p12 lab=wlen}
C {opin.sym} 4100 1000 0 0 {name=p13 lab=rwlen}
C {opin.sym} 4100 1060 0 0 {name=p14 lab=rgnden}
C {opin.sym} 4100 120 0 0 {name=p15 lab=wwlen}
C {opin.sym} 4100 180 0 0 {name=p16 lab=rel}
C {opin.sym} 4100 250 0 0 {name=p17 lab=relw}
C {opin.sym} 4100 2000 0 0 {name=p18 lab=saen}
C {opin.sym} 4100 3100 0 0 {name=p19 lab=done}
C {iopin.sym} -400 0 0 1 {name=p20 lab=VDD}
C {iopin.sym} -400 520 0 1 {name=p21 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 80 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 80 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 160 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 240 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 360 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 360 0 0 {name=M6 l=0.18u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 360 0 0 {name=M7 l=0.18u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 440 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 80 0 0 {name=M9 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 440 0 0 {name=M10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 980 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 980 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1260 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1340 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 980 0 0 {name=M15 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1340 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 80 0 0 {name=M17 l=0.25u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -40 450 0 0 {name=C1 model=cap_cmim w=7.7u l=7.7u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 80 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 80 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 360 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 440 0 0 {name=M21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 80 0 0 {name=M22 l=0.5u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 440 0 0 {name=M23 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1720 280 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 80 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 360 0 0 {name=M25 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 440 0 0 {name=M112 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 80 0 0 {name=M26 l=0.25u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 440 0 0 {name=M27 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 80 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 80 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 360 0 0 {name=M30 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 440 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 80 0 0 {name=M32 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 440 0 0 {name=M33 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 980 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 980 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1260 0 0 {name=M36 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1340 0 0 {name=M37 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 980 0 0 {name=M38 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1340 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1300 1130 0 0 {name=C3 model=cparasitic C=16.5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 980 0 0 {name=M40 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 980 0 0 {name=M41 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1260 0 0 {name=M43 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1340 0 0 {name=M44 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 980 0 0 {name=M46 l=0.25u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1340 0 0 {name=M47 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 980 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 980 0 0 {name=M49 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1260 0 0 {name=M50 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1340 0 0 {name=M51 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2380 1130 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 980 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 980 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 980 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 1180 0 0 {name=M55 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 1260 0 0 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 1340 0 0 {name=M57 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 980 0 0 {name=M58 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 1340 0 0 {name=M59 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 980 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 980 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 1260 0 0 {name=M62 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 1340 0 0 {name=M63 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 980 0 0 {name=M64 l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 1340 0 0 {name=M65 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3880 1130 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1880 0 0 {name=M66 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2160 0 0 {name=M67 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2240 0 0 {name=M68 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2160 0 0 {name=M110 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2240 0 0 {name=M111 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 2030 0 0 {name=C6 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1880 0 0 {name=M69 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 2240 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1880 0 0 {name=M71 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2240 0 0 {name=M72 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1880 0 0 {name=M73 l=0.25u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2240 0 0 {name=M74 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2780 0 0 {name=M75 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2780 0 0 {name=M76 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3100 0 0 {name=M77 l=0.18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3180 0 0 {name=M78 l=0.18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3260 0 0 {name=M79 l=0.18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3340 0 0 {name=M80 l=0.18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3340 0 0 {name=M81 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 3340 0 0 {name=M82 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 3340 0 0 {name=M83 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3420 0 0 {name=M84 l=0.18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2780 0 0 {name=M85 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 3420 0 0 {name=M86 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1880 0 0 {name=M87 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 2160 0 0 {name=M88 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 2240 0 0 {name=M89 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 2160 0 0 {name=M90 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2800 2030 0 0 {name=C7 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 1880 0 0 {name=M92 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 2240 0 0 {name=M93 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2780 0 0 {name=M94 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2860 0 0 {name=M95 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2940 0 0 {name=M96 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3420 0 0 {name=M97 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 3420 0 0 {name=M98 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 3420 0 0 {name=M99 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1880 0 1 {name=M100 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 2160 0 1 {name=M101 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 2240 0 1 {name=M102 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2240 0 0 {name=M103 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1880 0 0 {name=M104 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1880 0 0 {name=M105 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2160 0 0 {name=M106 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2240 0 0 {name=M107 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2160 0 0 {name=M108 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2240 0 0 {name=M109 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2440 2090 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2160 0 0 {name=M113 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2240 0 0 {name=M114 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 160 0 0 {name=l1 lab=head}
C {lab_pin.sym} 380 80 0 0 {name=l2 lab=stop_n}
C {lab_pin.sym} 380 160 0 0 {name=l3 lab=dwl}
C {lab_pin.sym} 380 240 0 0 {name=l4 lab=rgnden}
C {lab_pin.sym} 380 360 0 0 {name=l5 lab=stop_n}
C {lab_pin.sym} 600 360 0 0 {name=l6 lab=dwl}
C {lab_pin.sym} 820 360 0 0 {name=l7 lab=rgnden}
C {lab_wire.sym} 950 300 0 0 {name=l8 lab=wwlen_n}
C {lab_pin.sym} 1040 30 0 0 {name=l9 lab=head}
C {lab_wire.sym} 1140 300 0 0 {name=l10 lab=wwlen}
C {lab_pin.sym} 1400 80 0 0 {name=l11 lab=wwl}
C {lab_pin.sym} 1400 440 0 0 {name=l12 lab=wwl}
C {lab_wire.sym} 1550 250 0 0 {name=l13 lab=dwwl_b}
C {lab_wire.sym} 1800 250 0 0 {name=l14 lab=dwwl}
C {lab_wire.sym} 1990 250 0 0 {name=l15 lab=rel_n}
C {lab_pin.sym} 2160 250 0 1 {name=l16 lab=rel}
C {lab_pin.sym} 2280 200 0 0 {name=l17 lab=dwwl}
C {lab_pin.sym} 2480 80 0 0 {name=l18 lab=wl}
C {lab_pin.sym} 2480 440 0 0 {name=l19 lab=wl}
C {lab_wire.sym} 2650 250 0 0 {name=l20 lab=relw_n}
C {lab_pin.sym} 2740 30 0 0 {name=l21 lab=head}
C {lab_wire.sym} 2900 250 0 0 {name=l22 lab=relw}
C {lab_pin.sym} -300 900 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} -300 1420 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 360 980 0 0 {name=l25 lab=stop_n}
C {lab_pin.sym} 360 1340 0 0 {name=l26 lab=stop_n}
C {lab_wire.sym} 530 1100 0 0 {name=l27 lab=rwlen_n}
C {lab_pin.sym} 620 930 0 0 {name=l28 lab=head}
C {lab_wire.sym} 720 1100 0 0 {name=l29 lab=rwlen}
C {lab_pin.sym} 960 980 0 0 {name=l30 lab=rwl}
C {lab_pin.sym} 960 1340 0 0 {name=l31 lab=rwl}
C {lab_wire.sym} 1130 1100 0 0 {name=l32 lab=drwl_b}
C {lab_wire.sym} 1400 1100 0 0 {name=l33 lab=drwl}
C {lab_pin.sym} 1620 980 0 0 {name=l34 lab=rwl}
C {lab_pin.sym} 1620 1260 0 0 {name=l35 lab=rwl}
C {lab_wire.sym} 1790 1100 0 0 {name=l36 lab=rgnden_n}
C {lab_wire.sym} 1980 1100 0 0 {name=l37 lab=rgnden}
C {lab_pin.sym} 2220 980 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 2220 1340 0 0 {name=l39 lab=sae}
C {lab_wire.sym} 2360 1100 0 0 {name=l40 lab=drgnd}
C {lab_pin.sym} 2520 1080 0 0 {name=l41 lab=relw}
C {lab_pin.sym} 2720 980 0 0 {name=l42 lab=stop_n}
C {lab_pin.sym} 2920 980 0 0 {name=l43 lab=wl}
C {lab_pin.sym} 2920 1260 0 0 {name=l44 lab=stop_n}
C {lab_pin.sym} 2920 1340 0 0 {name=l45 lab=wl}
C {lab_wire.sym} 3090 1100 0 0 {name=l46 lab=wlen_n}
C {lab_pin.sym} 3180 930 0 0 {name=l47 lab=head}
C {lab_wire.sym} 3280 1100 0 0 {name=l48 lab=wlen}
C {lab_pin.sym} 3520 980 0 0 {name=l49 lab=wl}
C {lab_pin.sym} 3520 1340 0 0 {name=l50 lab=wl}
C {lab_wire.sym} 3690 1100 0 0 {name=l51 lab=dwl_b}
C {lab_wire.sym} 3860 1100 0 0 {name=l52 lab=dwl}
C {lab_pin.sym} -300 1800 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} -300 2340 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 160 1880 0 0 {name=l55 lab=rel}
C {lab_pin.sym} 160 2160 0 0 {name=l56 lab=drwl}
C {lab_pin.sym} 160 2240 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 360 2160 0 0 {name=l58 lab=drwl}
C {lab_pin.sym} 360 2240 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 560 2160 0 0 {name=l60 lab=drwl}
C {lab_pin.sym} 560 2240 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 700 2300 0 1 {name=l62 lab=drgnd}
C {lab_wire.sym} 720 2000 0 0 {name=l63 lab=rbl}
C {lab_wire.sym} 1050 2000 0 0 {name=l64 lab=sensed}
C {lab_wire.sym} 1250 2000 0 0 {name=l65 lab=saen_n}
C {lab_pin.sym} 1440 2000 0 1 {name=l66 lab=saen}
C {lab_pin.sym} 1560 2240 0 0 {name=l67 lab=relw_n}
C {lab_pin.sym} 1960 2240 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 2160 1880 0 0 {name=l70 lab=relw}
C {lab_pin.sym} 2160 2160 0 0 {name=l71 lab=dwl}
C {lab_pin.sym} 2160 2240 0 0 {name=l72 lab=dwwl}
C {lab_wire.sym} 1770 2020 0 0 {name=l73 lab=write_qb}
C {lab_wire.sym} 2310 2060 0 0 {name=l74 lab=write_q}
C {lab_pin.sym} 2900 1880 0 0 {name=l75 lab=rel}
C {lab_pin.sym} 2900 2160 0 0 {name=l76 lab=rgnden}
C {lab_pin.sym} 3100 2160 0 0 {name=l77 lab=wlen}
C {lab_pin.sym} 3100 2240 0 0 {name=l78 lab=VDD}
C {lab_wire.sym} 3320 2000 0 0 {name=l79 lab=tnode}
C {lab_pin.sym} 3540 2000 0 1 {name=l80 lab=timeout}
C {lab_pin.sym} -300 2700 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} -300 3500 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 160 2780 0 0 {name=l83 lab=start}
C {lab_pin.sym} 160 3420 0 0 {name=l84 lab=start}
C {lab_pin.sym} 400 2780 0 0 {name=l85 lab=stop}
C {lab_pin.sym} 400 3340 0 0 {name=l86 lab=write_qb}
C {lab_pin.sym} 640 3340 0 0 {name=l87 lab=timeout}
C {lab_pin.sym} 880 3340 0 0 {name=l88 lab=stop}
C {lab_wire.sym} 1050 3020 0 0 {name=l89 lab=stop_n}
C {lab_pin.sym} 1240 3020 0 1 {name=l90 lab=stop}
C {lab_pin.sym} 1400 2780 0 0 {name=l91 lab=stop_n}
C {lab_pin.sym} 1400 2860 0 0 {name=l92 lab=rel}
C {lab_pin.sym} 1400 2940 0 0 {name=l93 lab=saen}
C {lab_pin.sym} 1400 3420 0 0 {name=l94 lab=stop_n}
C {lab_pin.sym} 1600 3420 0 0 {name=l95 lab=rel}
C {lab_pin.sym} 1800 3420 0 0 {name=l96 lab=saen}
