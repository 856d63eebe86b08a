v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pairs, one per word, selected at the drains} 0 -1520 0 0 0.3 0.3 {}
T {wide: a switch, not a
cascode, so its mismatch
stays out of the offset} 60 -1420 0 0 0.2 0.2 {}
T {matched to bl side} 360 -1420 0 0 0.2 0.2 {}
T {long and wide: 3 sigma
offset well under 50 mV} 60 -1170 0 0 0.2 0.2 {}
T {matched to bl side} 360 -1170 0 0 0.2 0.2 {}
T {word select} 760 -1420 0 0 0.2 0.2 {}
T {matched to bl side} 1060 -1420 0 0 0.2 0.2 {}
T {same as bl0 pair} 760 -1170 0 0 0.2 0.2 {}
T {matched to bl side} 1060 -1170 0 0 0.2 0.2 {}
T {word select} 1460 -1420 0 0 0.2 0.2 {}
T {matched to bl side} 1760 -1420 0 0 0.2 0.2 {}
T {same as bl0 pair} 1460 -1170 0 0 0.2 0.2 {}
T {matched to bl side} 1760 -1170 0 0 0.2 0.2 {}
T {word select} 2160 -1420 0 0 0.2 0.2 {}
T {matched to bl side} 2460 -1420 0 0 0.2 0.2 {}
T {same as bl0 pair} 2160 -1170 0 0 0.2 0.2 {}
T {matched to bl side} 2460 -1170 0 0 0.2 0.2 {}
T {clocked tail shared by
the four pairs, wide for speed} 1260 -920 0 0 0.2 0.2 {}
T {stacked for leakage, wide
so the stack costs little speed} 1660 -920 0 0 0.2 0.2 {}
T {kickback cancellation} 0 -720 0 0 0.3 0.3 {}
T {releases the channel charge
that the input device takes
when sae rises} 60 -620 0 0 0.2 0.2 {}
T {same as bl0} 360 -620 0 0 0.2 0.2 {}
T {same as bl0} 760 -620 0 0 0.2 0.2 {}
T {same as bl0} 1060 -620 0 0 0.2 0.2 {}
T {same as bl0} 1460 -620 0 0 0.2 0.2 {}
T {same as bl0} 1760 -620 0 0 0.2 0.2 {}
T {same as bl0} 2160 -620 0 0 0.2 0.2 {}
T {same as bl0} 2460 -620 0 0 0.2 0.2 {}
T {cross-coupled latch and reset} 0 -2120 0 0 0.3 0.3 {}
T {latch n, long l: its offset
is barely divided down
at 0.75 v} 60 -1720 0 0 0.2 0.2 {}
T {latch n, matched} 360 -1720 0 0 0.2 0.2 {}
T {latch p, restores the
losing output to vdd} 60 -1970 0 0 0.2 0.2 {}
T {latch p, matched} 360 -1970 0 0 0.2 0.2 {}
T {output reset} 760 -1970 0 0 0.2 0.2 {}
T {output reset} 1060 -1970 0 0 0.2 0.2 {}
T {internal reset, wide: it also
recharges the selected pair
through sel before sae} 760 -1720 0 0 0.2 0.2 {}
T {internal reset, matched} 1060 -1720 0 0 0.2 0.2 {}
T {output buffers of the latch} 0 -2520 0 0 0.3 0.3 {}
T {off when idle, long l
for leakage} 60 -2420 0 0 0.2 0.2 {}
T {small: light load on the latch} 60 -2270 0 0 0.2 0.2 {}
T {drives the dout pull-up} 360 -2420 0 0 0.2 0.2 {}
T {off when idle} 360 -2270 0 0 0.2 0.2 {}
T {matched} 660 -2420 0 0 0.2 0.2 {}
T {matched} 660 -2270 0 0 0.2 0.2 {}
T {small: drives completion only} 960 -2420 0 0 0.2 0.2 {}
T {off when idle, small} 960 -2270 0 0 0.2 0.2 {}
T {dout driver and keeper} 1500 -2120 0 0 0.3 0.3 {}
T {raises the 10 fF load,
l above minimum for leakage} 1560 -1970 0 0 0.2 0.2 {}
T {lowers the 10 fF load
one gate after the latch} 1560 -1720 0 0 0.2 0.2 {}
T {keeper} 1860 -1970 0 0 0.2 0.2 {}
T {off while reset is high} 1860 -1820 0 0 0.2 0.2 {}
T {keeper} 1860 -1620 0 0 0.2 0.2 {}
T {off while set_n is low} 1860 -1470 0 0 0.2 0.2 {}
T {feedback inverter,
also feeds completion} 2260 -1970 0 0 0.2 0.2 {}
T {feedback inverter} 2260 -1720 0 0 0.2 0.2 {}
T {completion} 3000 -2120 0 0 0.3 0.3 {}
T {oai22 series pull-up, off
when idle, shorter than
its twin: a read of 1
ends later} 3660 -1970 0 0 0.2 0.2 {}
T {hold_n falls only once
dout has risen} 3660 -1820 0 0 0.2 0.2 {}
T {oai22 series pull-up,
off when idle} 3960 -1970 0 0 0.2 0.2 {}
T {waits for dout to fall} 3960 -1820 0 0 0.2 0.2 {}
T {oai22 pull-down} 3660 -1620 0 0 0.2 0.2 {}
T {oai22 pull-down} 3960 -1620 0 0 0.2 0.2 {}
T {oai22 pull-down} 3660 -1420 0 0 0.2 0.2 {}
T {oai22 pull-down} 3960 -1420 0 0 0.2 0.2 {}
T {wire loads} 3000 -1220 0 0 0.3 0.3 {}
T {int_bl and int_ref run across the four pairs} 3000 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1400 0 0 {name=M1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1430 0 1 {name=l1 lab=int_bl}
C {lab_pin.sym} -20 -1400 0 0 {name=l2 lab=sel0}
C {lab_pin.sym} 20 -1370 0 1 {name=l3 lab=bl_mux0}
C {lab_pin.sym} 20 -1400 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1400 0 0 {name=M2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -1430 0 1 {name=l5 lab=int_ref}
C {lab_pin.sym} 280 -1400 0 0 {name=l6 lab=sel0}
C {lab_pin.sym} 320 -1370 0 1 {name=l7 lab=ref_mux0}
C {lab_pin.sym} 320 -1400 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1150 0 0 {name=M3 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1180 0 1 {name=l9 lab=bl_mux0}
C {lab_pin.sym} -20 -1150 0 0 {name=l10 lab=bl0}
C {lab_pin.sym} 20 -1120 0 1 {name=l11 lab=foot}
C {lab_pin.sym} 20 -1150 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1150 0 0 {name=M4 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -1180 0 1 {name=l13 lab=ref_mux0}
C {lab_pin.sym} 280 -1150 0 0 {name=l14 lab=vref}
C {lab_pin.sym} 320 -1120 0 1 {name=l15 lab=foot}
C {lab_pin.sym} 320 -1150 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -1400 0 0 {name=M5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -1430 0 1 {name=l17 lab=int_bl}
C {lab_pin.sym} 680 -1400 0 0 {name=l18 lab=sel1}
C {lab_pin.sym} 720 -1370 0 1 {name=l19 lab=bl_mux1}
C {lab_pin.sym} 720 -1400 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1400 0 0 {name=M6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1430 0 1 {name=l21 lab=int_ref}
C {lab_pin.sym} 980 -1400 0 0 {name=l22 lab=sel1}
C {lab_pin.sym} 1020 -1370 0 1 {name=l23 lab=ref_mux1}
C {lab_pin.sym} 1020 -1400 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -1150 0 0 {name=M7 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -1180 0 1 {name=l25 lab=bl_mux1}
C {lab_pin.sym} 680 -1150 0 0 {name=l26 lab=bl1}
C {lab_pin.sym} 720 -1120 0 1 {name=l27 lab=foot}
C {lab_pin.sym} 720 -1150 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1150 0 0 {name=M8 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1180 0 1 {name=l29 lab=ref_mux1}
C {lab_pin.sym} 980 -1150 0 0 {name=l30 lab=vref}
C {lab_pin.sym} 1020 -1120 0 1 {name=l31 lab=foot}
C {lab_pin.sym} 1020 -1150 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -1400 0 0 {name=M9 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -1430 0 1 {name=l33 lab=int_bl}
C {lab_pin.sym} 1380 -1400 0 0 {name=l34 lab=sel2}
C {lab_pin.sym} 1420 -1370 0 1 {name=l35 lab=bl_mux2}
C {lab_pin.sym} 1420 -1400 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -1400 0 0 {name=M10 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -1430 0 1 {name=l37 lab=int_ref}
C {lab_pin.sym} 1680 -1400 0 0 {name=l38 lab=sel2}
C {lab_pin.sym} 1720 -1370 0 1 {name=l39 lab=ref_mux2}
C {lab_pin.sym} 1720 -1400 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -1150 0 0 {name=M11 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -1180 0 1 {name=l41 lab=bl_mux2}
C {lab_pin.sym} 1380 -1150 0 0 {name=l42 lab=bl2}
C {lab_pin.sym} 1420 -1120 0 1 {name=l43 lab=foot}
C {lab_pin.sym} 1420 -1150 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -1150 0 0 {name=M12 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -1180 0 1 {name=l45 lab=ref_mux2}
C {lab_pin.sym} 1680 -1150 0 0 {name=l46 lab=vref}
C {lab_pin.sym} 1720 -1120 0 1 {name=l47 lab=foot}
C {lab_pin.sym} 1720 -1150 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -1400 0 0 {name=M13 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -1430 0 1 {name=l49 lab=int_bl}
C {lab_pin.sym} 2080 -1400 0 0 {name=l50 lab=sel3}
C {lab_pin.sym} 2120 -1370 0 1 {name=l51 lab=bl_mux3}
C {lab_pin.sym} 2120 -1400 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -1400 0 0 {name=M14 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -1430 0 1 {name=l53 lab=int_ref}
C {lab_pin.sym} 2380 -1400 0 0 {name=l54 lab=sel3}
C {lab_pin.sym} 2420 -1370 0 1 {name=l55 lab=ref_mux3}
C {lab_pin.sym} 2420 -1400 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -1150 0 0 {name=M15 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -1180 0 1 {name=l57 lab=bl_mux3}
C {lab_pin.sym} 2080 -1150 0 0 {name=l58 lab=bl3}
C {lab_pin.sym} 2120 -1120 0 1 {name=l59 lab=foot}
C {lab_pin.sym} 2120 -1150 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -1150 0 0 {name=M16 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -1180 0 1 {name=l61 lab=ref_mux3}
C {lab_pin.sym} 2380 -1150 0 0 {name=l62 lab=vref}
C {lab_pin.sym} 2420 -1120 0 1 {name=l63 lab=foot}
C {lab_pin.sym} 2420 -1150 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -900 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 1 {name=l65 lab=foot}
C {lab_pin.sym} 1180 -900 0 0 {name=l66 lab=sae}
C {lab_pin.sym} 1220 -870 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 1220 -900 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -900 0 0 {name=M18 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -930 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 1580 -900 0 0 {name=l70 lab=sae}
C {lab_pin.sym} 1620 -870 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 -900 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M19 l=0.4u w=1.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l73 lab=sae}
C {lab_pin.sym} -20 -600 0 0 {name=l74 lab=bl0}
C {lab_pin.sym} 20 -570 0 1 {name=l75 lab=sae}
C {lab_pin.sym} 20 -600 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=M20 l=0.4u w=1.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l77 lab=sae}
C {lab_pin.sym} 280 -600 0 0 {name=l78 lab=vref}
C {lab_pin.sym} 320 -570 0 1 {name=l79 lab=sae}
C {lab_pin.sym} 320 -600 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=M21 l=0.4u w=1.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l81 lab=sae}
C {lab_pin.sym} 680 -600 0 0 {name=l82 lab=bl1}
C {lab_pin.sym} 720 -570 0 1 {name=l83 lab=sae}
C {lab_pin.sym} 720 -600 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -600 0 0 {name=M22 l=0.4u w=1.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l85 lab=sae}
C {lab_pin.sym} 980 -600 0 0 {name=l86 lab=vref}
C {lab_pin.sym} 1020 -570 0 1 {name=l87 lab=sae}
C {lab_pin.sym} 1020 -600 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -600 0 0 {name=M23 l=0.4u w=1.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l89 lab=sae}
C {lab_pin.sym} 1380 -600 0 0 {name=l90 lab=bl2}
C {lab_pin.sym} 1420 -570 0 1 {name=l91 lab=sae}
C {lab_pin.sym} 1420 -600 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -600 0 0 {name=M24 l=0.4u w=1.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 1 {name=l93 lab=sae}
C {lab_pin.sym} 1680 -600 0 0 {name=l94 lab=vref}
C {lab_pin.sym} 1720 -570 0 1 {name=l95 lab=sae}
C {lab_pin.sym} 1720 -600 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=M25 l=0.4u w=1.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=l97 lab=sae}
C {lab_pin.sym} 2080 -600 0 0 {name=l98 lab=bl3}
C {lab_pin.sym} 2120 -570 0 1 {name=l99 lab=sae}
C {lab_pin.sym} 2120 -600 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=M26 l=0.4u w=1.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 1 {name=l101 lab=sae}
C {lab_pin.sym} 2380 -600 0 0 {name=l102 lab=vref}
C {lab_pin.sym} 2420 -570 0 1 {name=l103 lab=sae}
C {lab_pin.sym} 2420 -600 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1700 0 0 {name=M27 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1730 0 1 {name=l105 lab=latch_set_n}
C {lab_pin.sym} -20 -1700 0 0 {name=l106 lab=latch_reset_n}
C {lab_pin.sym} 20 -1670 0 1 {name=l107 lab=int_bl}
C {lab_pin.sym} 20 -1700 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1700 0 0 {name=M28 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -1730 0 1 {name=l109 lab=latch_reset_n}
C {lab_pin.sym} 280 -1700 0 0 {name=l110 lab=latch_set_n}
C {lab_pin.sym} 320 -1670 0 1 {name=l111 lab=int_ref}
C {lab_pin.sym} 320 -1700 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1950 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1980 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} -20 -1950 0 0 {name=l114 lab=latch_reset_n}
C {lab_pin.sym} 20 -1920 0 1 {name=l115 lab=latch_set_n}
C {lab_pin.sym} 20 -1950 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1950 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1980 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 280 -1950 0 0 {name=l118 lab=latch_set_n}
C {lab_pin.sym} 320 -1920 0 1 {name=l119 lab=latch_reset_n}
C {lab_pin.sym} 320 -1950 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1950 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -1980 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 680 -1950 0 0 {name=l122 lab=sae}
C {lab_pin.sym} 720 -1920 0 1 {name=l123 lab=latch_set_n}
C {lab_pin.sym} 720 -1950 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1950 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -1980 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 980 -1950 0 0 {name=l126 lab=sae}
C {lab_pin.sym} 1020 -1920 0 1 {name=l127 lab=latch_reset_n}
C {lab_pin.sym} 1020 -1950 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1700 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -1730 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 680 -1700 0 0 {name=l130 lab=sae}
C {lab_pin.sym} 720 -1670 0 1 {name=l131 lab=int_bl}
C {lab_pin.sym} 720 -1700 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1700 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -1730 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 980 -1700 0 0 {name=l134 lab=sae}
C {lab_pin.sym} 1020 -1670 0 1 {name=l135 lab=int_ref}
C {lab_pin.sym} 1020 -1700 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -2400 0 0 {name=M35 l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -2430 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} -20 -2400 0 0 {name=l138 lab=latch_set_n}
C {lab_pin.sym} 20 -2370 0 1 {name=l139 lab=set}
C {lab_pin.sym} 20 -2400 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -2250 0 0 {name=M36 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -2280 0 1 {name=l141 lab=set}
C {lab_pin.sym} -20 -2250 0 0 {name=l142 lab=latch_set_n}
C {lab_pin.sym} 20 -2220 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 20 -2250 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -2400 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -2430 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 280 -2400 0 0 {name=l146 lab=set}
C {lab_pin.sym} 320 -2370 0 1 {name=l147 lab=set_n}
C {lab_pin.sym} 320 -2400 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -2250 0 0 {name=M38 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -2280 0 1 {name=l149 lab=set_n}
C {lab_pin.sym} 280 -2250 0 0 {name=l150 lab=set}
C {lab_pin.sym} 320 -2220 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 320 -2250 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -2400 0 0 {name=M39 l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -2430 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 580 -2400 0 0 {name=l154 lab=latch_reset_n}
C {lab_pin.sym} 620 -2370 0 1 {name=l155 lab=reset}
C {lab_pin.sym} 620 -2400 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -2250 0 0 {name=M40 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -2280 0 1 {name=l157 lab=reset}
C {lab_pin.sym} 580 -2250 0 0 {name=l158 lab=latch_reset_n}
C {lab_pin.sym} 620 -2220 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 620 -2250 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -2400 0 0 {name=M41 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -2430 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 880 -2400 0 0 {name=l162 lab=reset}
C {lab_pin.sym} 920 -2370 0 1 {name=l163 lab=reset_n}
C {lab_pin.sym} 920 -2400 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -2250 0 0 {name=M42 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -2280 0 1 {name=l165 lab=reset_n}
C {lab_pin.sym} 880 -2250 0 0 {name=l166 lab=reset}
C {lab_pin.sym} 920 -2220 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 920 -2250 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -1950 0 0 {name=M43 l=0.25u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -1980 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1480 -1950 0 0 {name=l170 lab=set_n}
C {lab_pin.sym} 1520 -1920 0 1 {name=l171 lab=dout}
C {lab_pin.sym} 1520 -1950 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1700 0 0 {name=M44 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -1730 0 1 {name=l173 lab=dout}
C {lab_pin.sym} 1480 -1700 0 0 {name=l174 lab=reset}
C {lab_pin.sym} 1520 -1670 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1520 -1700 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -1950 0 0 {name=M45 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -1980 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 1780 -1950 0 0 {name=l178 lab=hold_n}
C {lab_pin.sym} 1820 -1920 0 1 {name=l179 lab=keep_up}
C {lab_pin.sym} 1820 -1950 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -1800 0 0 {name=M46 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -1830 0 1 {name=l181 lab=keep_up}
C {lab_pin.sym} 1780 -1800 0 0 {name=l182 lab=reset}
C {lab_pin.sym} 1820 -1770 0 1 {name=l183 lab=dout}
C {lab_pin.sym} 1820 -1800 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -1600 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -1630 0 1 {name=l185 lab=dout}
C {lab_pin.sym} 1780 -1600 0 0 {name=l186 lab=hold_n}
C {lab_pin.sym} 1820 -1570 0 1 {name=l187 lab=keep_down}
C {lab_pin.sym} 1820 -1600 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -1450 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -1480 0 1 {name=l189 lab=keep_down}
C {lab_pin.sym} 1780 -1450 0 0 {name=l190 lab=set_n}
C {lab_pin.sym} 1820 -1420 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1820 -1450 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1950 0 0 {name=M49 l=0.25u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -1980 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 2180 -1950 0 0 {name=l194 lab=dout}
C {lab_pin.sym} 2220 -1920 0 1 {name=l195 lab=hold_n}
C {lab_pin.sym} 2220 -1950 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -1700 0 0 {name=M50 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -1730 0 1 {name=l197 lab=hold_n}
C {lab_pin.sym} 2180 -1700 0 0 {name=l198 lab=dout}
C {lab_pin.sym} 2220 -1670 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 2220 -1700 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -1950 0 0 {name=M51 l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -1980 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 3580 -1950 0 0 {name=l202 lab=set_n}
C {lab_pin.sym} 3620 -1920 0 1 {name=l203 lab=done_up1}
C {lab_pin.sym} 3620 -1950 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -1800 0 0 {name=M52 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -1830 0 1 {name=l205 lab=done_up1}
C {lab_pin.sym} 3580 -1800 0 0 {name=l206 lab=hold_n}
C {lab_pin.sym} 3620 -1770 0 1 {name=l207 lab=done}
C {lab_pin.sym} 3620 -1800 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -1950 0 0 {name=M53 l=0.4u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -1980 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 3880 -1950 0 0 {name=l210 lab=reset_n}
C {lab_pin.sym} 3920 -1920 0 1 {name=l211 lab=done_up2}
C {lab_pin.sym} 3920 -1950 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -1800 0 0 {name=M54 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -1830 0 1 {name=l213 lab=done_up2}
C {lab_pin.sym} 3880 -1800 0 0 {name=l214 lab=dout}
C {lab_pin.sym} 3920 -1770 0 1 {name=l215 lab=done}
C {lab_pin.sym} 3920 -1800 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -1600 0 0 {name=M55 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -1630 0 1 {name=l217 lab=done}
C {lab_pin.sym} 3580 -1600 0 0 {name=l218 lab=set_n}
C {lab_pin.sym} 3620 -1570 0 1 {name=l219 lab=done_down}
C {lab_pin.sym} 3620 -1600 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -1600 0 0 {name=M56 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -1630 0 1 {name=l221 lab=done}
C {lab_pin.sym} 3880 -1600 0 0 {name=l222 lab=hold_n}
C {lab_pin.sym} 3920 -1570 0 1 {name=l223 lab=done_down}
C {lab_pin.sym} 3920 -1600 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -1400 0 0 {name=M57 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -1430 0 1 {name=l225 lab=done_down}
C {lab_pin.sym} 3580 -1400 0 0 {name=l226 lab=reset_n}
C {lab_pin.sym} 3620 -1370 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 3620 -1400 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -1400 0 0 {name=M58 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -1430 0 1 {name=l229 lab=done_down}
C {lab_pin.sym} 3880 -1400 0 0 {name=l230 lab=dout}
C {lab_pin.sym} 3920 -1370 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 3920 -1400 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 -1100 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 -1130 0 0 {name=l233 lab=int_bl}
C {lab_pin.sym} 3000 -1070 0 0 {name=l234 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3100 -1100 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3100 -1130 0 0 {name=l235 lab=int_ref}
C {lab_pin.sym} 3100 -1070 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 -1100 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3200 -1130 0 0 {name=l237 lab=latch_set_n}
C {lab_pin.sym} 3200 -1070 0 0 {name=l238 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3300 -1100 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3300 -1130 0 0 {name=l239 lab=latch_reset_n}
C {lab_pin.sym} 3300 -1070 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3400 -1100 0 0 {name=C5 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 3400 -1130 0 0 {name=l241 lab=set_n}
C {lab_pin.sym} 3400 -1070 0 0 {name=l242 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 -1100 0 0 {name=C6 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 3500 -1130 0 0 {name=l243 lab=reset_n}
C {lab_pin.sym} 3500 -1070 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 -1100 0 0 {name=C7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3600 -1130 0 0 {name=l245 lab=foot}
C {lab_pin.sym} 3600 -1070 0 0 {name=l246 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3700 -1100 0 0 {name=C8 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 3700 -1130 0 0 {name=l247 lab=hold_n}
C {lab_pin.sym} 3700 -1070 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3800 -1100 0 0 {name=C9 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3800 -1130 0 0 {name=l249 lab=dout}
C {lab_pin.sym} 3800 -1070 0 0 {name=l250 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3900 -1100 0 0 {name=C10 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3900 -1130 0 0 {name=l251 lab=done}
C {lab_pin.sym} 3900 -1070 0 0 {name=l252 lab=VSS}
C {ipin.sym} -300 -2100 0 0 {name=p1 lab=bl0}
C {ipin.sym} -300 -2070 0 0 {name=p2 lab=bl1}
C {ipin.sym} -300 -2040 0 0 {name=p3 lab=bl2}
C {ipin.sym} -300 -2010 0 0 {name=p4 lab=bl3}
C {ipin.sym} -300 -1980 0 0 {name=p5 lab=vref}
C {ipin.sym} -300 -1950 0 0 {name=p6 lab=sel0}
C {ipin.sym} -300 -1920 0 0 {name=p7 lab=sel1}
C {ipin.sym} -300 -1890 0 0 {name=p8 lab=sel2}
C {ipin.sym} -300 -1860 0 0 {name=p9 lab=sel3}
C {ipin.sym} -300 -1830 0 0 {name=p10 lab=sae}
C {opin.sym} -300 -1800 0 0 {name=p11 lab=dout}
C {opin.sym} -300 -1770 0 0 {name=p12 lab=done}
C {iopin.sym} -300 -1740 0 0 {name=p13 lab=VDD}
C {iopin.sym} -300 -1710 0 0 {name=p14 lab=VSS}
