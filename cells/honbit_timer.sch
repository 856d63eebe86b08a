v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start: clk edge after the sequencer's clock-to-output time} 0 -260 0 0 0.3 0.3 {}
T {four buffers track the flops clock-to-output time, the fifth and the latch add the 100 ps} 0 -220 0 0 0.2 0.2 {}
T {access latch} 1000 -260 0 0 0.3 0.3 {}
T {release and line phases} 2000 -260 0 0 0.3 0.3 {}
T {three buffers for the line phase: 150 ps at ff_hot} 2000 -220 0 0 0.2 0.2 {}
T {strobes} 3000 -260 0 0 0.3 0.3 {}
T {read replica: two read-port stacks on a MIM load} 4000 -260 0 0 0.3 0.3 {}
T {same devices as M11 and M12, so the sense point follows the cell current at every corner} 4000 -220 0 0 0.2 0.2 {}
T {write replica: one access stack} 5000 -260 0 0 0.3 0.3 {}
T {end of access} 6000 -260 0 0 0.3 0.3 {}
T {time-out if the sense amplifiers never complete} 6000 -220 0 0 0.2 0.2 {}
C {ipin.sym} -300 -1000 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -970 0 0 {name=p2 lab=wl}
C {ipin.sym} -300 -940 0 0 {name=p3 lab=wwl}
C {ipin.sym} -300 -910 0 0 {name=p4 lab=rwl}
C {ipin.sym} -300 -880 0 0 {name=p5 lab=rgnd}
C {ipin.sym} -300 -850 0 0 {name=p6 lab=pre}
C {ipin.sym} -300 -820 0 0 {name=p7 lab=sae}
C {ipin.sym} -300 -790 0 0 {name=p8 lab=done0}
C {ipin.sym} -300 -760 0 0 {name=p9 lab=done1}
C {ipin.sym} -300 -730 0 0 {name=p10 lab=done2}
C {ipin.sym} -300 -700 0 0 {name=p11 lab=done3}
C {opin.sym} -300 -670 0 0 {name=p12 lab=wlen}
C {opin.sym} -300 -640 0 0 {name=p13 lab=rwlen}
C {opin.sym} -300 -610 0 0 {name=p14 lab=rgnden}
C {opin.sym} -300 -580 0 0 {name=p15 lab=wwlen}
C {opin.sym} -300 -550 0 0 {name=p16 lab=rel}
C {opin.sym} -300 -520 0 0 {name=p17 lab=relw}
C {opin.sym} -300 -490 0 0 {name=p18 lab=saen}
C {iopin.sym} -300 -460 0 0 {name=p19 lab=VDD}
C {iopin.sym} -300 -430 0 0 {name=p20 lab=VSS}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 0 0 0 {name=xd0a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=clk1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 200 0 0 {name=xd0b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 200 0 0 {name=l3 lab=clk1}
C {lab_pin.sym} 40 200 0 1 {name=l4 lab=clk2}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 400 0 0 {name=xd0c VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 400 0 0 {name=l5 lab=clk2}
C {lab_pin.sym} 40 400 0 1 {name=l6 lab=clk3}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -500 400 0 0 {name=xd0d VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -540 400 0 0 {name=l140 lab=clk3}
C {lab_pin.sym} -460 400 0 1 {name=l141 lab=clk4}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -500 600 0 0 {name=xd0e VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -540 600 0 0 {name=l142 lab=clk4}
C {lab_pin.sym} -460 600 0 1 {name=l143 lab=clkd}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 0 600 0 0 {name=xp1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 600 0 0 {name=l7 lab=clkd}
C {lab_pin.sym} 40 600 0 1 {name=l8 lab=pulse0}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} -500 800 0 0 {name=xp0 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {start pulse wide enough to set the latch when the request arrives with clkd} -400 840 0 0 0.2 0.2 {}
C {lab_pin.sym} -540 800 0 0 {name=l148 lab=pulse0}
C {lab_pin.sym} -460 800 0 1 {name=l149 lab=pulse1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 800 0 0 {name=xp2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 800 0 0 {name=l9 lab=pulse1}
C {lab_pin.sym} 40 800 0 1 {name=l10 lab=clkdb}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 1200 0 0 {name=xreq VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 1180 0 0 {name=l13 lab=wl}
C {lab_pin.sym} -60 1220 0 0 {name=l14 lab=rwl}
C {lab_pin.sym} 60 1200 0 1 {name=l15 lab=request}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 1400 0 0 {name=xstart VDD=VDD VSS=VSS prefix=sg13g2_ }
T {one pulse per rising edge, so a clock held high starts nothing more} 100 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 1360 0 0 {name=l16 lab=clkd}
C {lab_pin.sym} -60 1400 0 0 {name=l17 lab=clkdb}
C {lab_pin.sym} -60 1440 0 0 {name=l18 lab=request}
C {lab_pin.sym} 60 1400 0 1 {name=l19 lab=start_n}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 0 0 0 {name=xacta VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 -20 0 0 {name=l20 lab=start_n}
C {lab_pin.sym} 940 20 0 0 {name=l21 lab=act_b}
C {lab_pin.sym} 1060 0 0 1 {name=l22 lab=act}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1000 200 0 0 {name=xactb VDD=VDD VSS=VSS prefix=sg13g2_ }
T {no request clears the latch, so an idle cycle or power-up never leaves it set} 1100 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 160 0 0 {name=l23 lab=stop_n}
C {lab_pin.sym} 940 200 0 0 {name=l24 lab=act}
C {lab_pin.sym} 940 240 0 0 {name=l139 lab=request}
C {lab_pin.sym} 1060 200 0 1 {name=l25 lab=act_b}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2000 0 0 0 {name=xd1a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 0 0 0 {name=l26 lab=act}
C {lab_pin.sym} 2040 0 0 1 {name=l27 lab=act1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2000 200 0 0 {name=xd1b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 200 0 0 {name=l28 lab=act1}
C {lab_pin.sym} 2040 200 0 1 {name=l29 lab=act2}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1500 200 0 0 {name=xd1c VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 200 0 0 {name=l144 lab=act2}
C {lab_pin.sym} 1540 200 0 1 {name=l145 lab=act3}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1500 0 0 0 {name=xd1d VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 0 0 0 {name=l160 lab=act3}
C {lab_pin.sym} 1540 0 0 1 {name=l161 lab=act4}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1500 -200 0 0 {name=xd1e VDD=VDD VSS=VSS prefix=sg13g2_ }
T {four more: the column driver delays WWL, and the precharge must still be on when WWL is up} 1300 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -200 0 0 {name=l162 lab=act4}
C {lab_pin.sym} 1540 -200 0 1 {name=l163 lab=act5}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1500 -400 0 0 {name=xd1f VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 -400 0 0 {name=l190 lab=act5}
C {lab_pin.sym} 1540 -400 0 1 {name=l191 lab=act6}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1500 -600 0 0 {name=xd1g VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 -600 0 0 {name=l199 lab=act6}
C {lab_pin.sym} 1540 -600 0 1 {name=l200 lab=release}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2000 400 0 0 {name=xd2a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 400 0 0 {name=l30 lab=release}
C {lab_pin.sym} 2040 400 0 1 {name=l31 lab=release1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2000 600 0 0 {name=xd2b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 600 0 0 {name=l32 lab=release1}
C {lab_pin.sym} 2040 600 0 1 {name=l33 lab=release2}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1500 600 0 0 {name=xd2c VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 600 0 0 {name=l146 lab=release2}
C {lab_pin.sym} 1540 600 0 1 {name=l147 lab=line_raw}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 800 0 0 {name=xfinb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 800 0 0 {name=l34 lab=finish}
C {lab_pin.sym} 2040 800 0 1 {name=l35 lab=finish_b}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2000 1000 0 0 {name=xline VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1940 980 0 0 {name=l36 lab=line_raw}
C {lab_pin.sym} 1940 1020 0 0 {name=l37 lab=finish_b}
C {lab_pin.sym} 2060 1000 0 1 {name=l38 lab=line}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2000 1200 0 0 {name=xlined1 VDD=VDD VSS=VSS prefix=sg13g2_ }

C {lab_pin.sym} 1960 1200 0 0 {name=l39 lab=line}
C {lab_pin.sym} 2040 1200 0 1 {name=l40 lab=line1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2000 1400 0 0 {name=xlined2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 1400 0 0 {name=l41 lab=line1}
C {lab_pin.sym} 2040 1400 0 1 {name=l42 lab=line2}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2500 1200 0 0 {name=xlined3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2460 1200 0 0 {name=l192 lab=line2}
C {lab_pin.sym} 2540 1200 0 1 {name=l193 lab=line3}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2500 1400 0 0 {name=xlined4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2460 1400 0 0 {name=l194 lab=line3}
C {lab_pin.sym} 2540 1400 0 1 {name=l195 lab=line_late}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2500 1650 0 0 {name=xrgndwin VDD=VDD VSS=VSS prefix=sg13g2_ }
T {rgnd falls one buffer after rwl rises and rises four buffers after rwl falls} 2600 1700 0 0 0.2 0.2 {}
C {lab_pin.sym} 2440 1630 0 0 {name=l196 lab=line1}
C {lab_pin.sym} 2440 1670 0 0 {name=l197 lab=line_late}
C {lab_pin.sym} 2560 1650 0 1 {name=l198 lab=rgnd_window}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 3000 0 0 0 {name=xwwlen VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2940 -20 0 0 {name=l43 lab=wwl}
C {lab_pin.sym} 2940 20 0 0 {name=l44 lab=act}
C {lab_pin.sym} 3060 0 0 1 {name=l45 lab=wwlen_gate}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3000 200 0 0 {name=xpreb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2960 200 0 0 {name=l46 lab=pre}
C {lab_pin.sym} 3040 200 0 1 {name=l47 lab=pre_b}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 3000 400 0 0 {name=xrel VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2940 380 0 0 {name=l48 lab=pre_b}
C {lab_pin.sym} 2940 420 0 0 {name=l49 lab=release}
C {lab_pin.sym} 3060 400 0 1 {name=l50 lab=rel_gate}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 3000 600 0 0 {name=xrelw VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2940 580 0 0 {name=l51 lab=wl}
C {lab_pin.sym} 2940 620 0 0 {name=l52 lab=release}
C {lab_pin.sym} 3060 600 0 1 {name=l53 lab=relw_gate}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 3000 800 0 0 {name=xwlen VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2940 780 0 0 {name=l54 lab=wl}
C {lab_pin.sym} 2940 820 0 0 {name=l55 lab=line}
C {lab_pin.sym} 3060 800 0 1 {name=l56 lab=wlen_gate}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 3000 1000 0 0 {name=xrwlen VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2940 980 0 0 {name=l57 lab=rwl}
C {lab_pin.sym} 2940 1020 0 0 {name=l58 lab=line}
C {lab_pin.sym} 3060 1000 0 1 {name=l59 lab=rwlen_gate}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3000 1200 0 0 {name=xrgndb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2960 1200 0 0 {name=l60 lab=rgnd}
C {lab_pin.sym} 3040 1200 0 1 {name=l61 lab=rgnd_b}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 3000 1400 0 0 {name=xrgnden VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2940 1380 0 0 {name=l62 lab=rgnd_b}
C {lab_pin.sym} 2940 1420 0 0 {name=l63 lab=rgnd_window}
C {lab_pin.sym} 3060 1400 0 1 {name=l64 lab=rgnden_gate}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 3000 1600 0 0 {name=xsaen VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2940 1580 0 0 {name=l65 lab=sae}
C {lab_pin.sym} 2940 1620 0 0 {name=l66 lab=sense}
C {lab_pin.sym} 3060 1600 0 1 {name=l67 lab=saen_gate}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 4000 0 0 0 {name=xrrep VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3940 -20 0 0 {name=l68 lab=rwl}
C {lab_pin.sym} 3940 20 0 0 {name=l69 lab=line_raw}
C {lab_pin.sym} 4060 0 0 1 {name=l70 lab=read_go}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 300 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restores the replica well inside the precharge time} 4100 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 270 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 3980 300 0 0 {name=l72 lab=read_go}
C {lab_pin.sym} 4020 330 0 1 {name=l73 lab=read_replica}
C {lab_pin.sym} 4020 300 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 500 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of M11} 4100 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 470 0 1 {name=l75 lab=read_replica}
C {lab_pin.sym} 3980 500 0 0 {name=l76 lab=read_go}
C {lab_pin.sym} 4020 530 0 1 {name=l77 lab=read_stack1}
C {lab_pin.sym} 4020 500 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 700 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of M12 with QB high} 4100 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 670 0 1 {name=l79 lab=read_stack1}
C {lab_pin.sym} 3980 700 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 4020 730 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 4020 700 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 500 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second stack} 4500 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 4420 470 0 1 {name=l83 lab=read_replica}
C {lab_pin.sym} 4380 500 0 0 {name=l84 lab=read_go}
C {lab_pin.sym} 4420 530 0 1 {name=l85 lab=read_stack2}
C {lab_pin.sym} 4420 500 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 700 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 670 0 1 {name=l87 lab=read_stack2}
C {lab_pin.sym} 4380 700 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 4420 730 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 4420 700 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4000 1000 0 0 {name=C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {two stacks on 38 fF: the trip takes as long as one cell takes to pull a 35 fF bitline down by about 0.3 V} 4100 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 4000 970 0 0 {name=l91 lab=read_replica}
C {lab_pin.sym} 4000 1030 0 0 {name=l92 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4000 1200 0 0 {name=xsense1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3960 1200 0 0 {name=l93 lab=read_replica}
C {lab_pin.sym} 4040 1200 0 1 {name=l94 lab=sense_early}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 4000 1400 0 0 {name=xsense2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3960 1400 0 0 {name=l95 lab=sense_early}
C {lab_pin.sym} 4040 1400 0 1 {name=l96 lab=sense}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 5000 0 0 0 {name=xwrep VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4940 -20 0 0 {name=l97 lab=wl}
C {lab_pin.sym} 4940 20 0 0 {name=l98 lab=line_raw}
C {lab_pin.sym} 5060 0 0 1 {name=l99 lab=write_go}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 300 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 270 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 4980 300 0 0 {name=l101 lab=write_go}
C {lab_pin.sym} 5020 330 0 1 {name=l102 lab=write_replica}
C {lab_pin.sym} 5020 300 0 1 {name=l103 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 500 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of M10} 5100 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 5020 470 0 1 {name=l104 lab=write_replica}
C {lab_pin.sym} 4980 500 0 0 {name=l105 lab=write_go}
C {lab_pin.sym} 5020 530 0 1 {name=l106 lab=write_stack}
C {lab_pin.sym} 5020 500 0 1 {name=l107 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 700 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of M8} 5100 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 5020 670 0 1 {name=l108 lab=write_stack}
C {lab_pin.sym} 4980 700 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 5020 730 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 5020 700 0 1 {name=l111 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5000 1000 0 0 {name=C2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
T {write pulse: sized from the write trip point at ss_cold} 5100 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 5000 970 0 0 {name=l112 lab=write_replica}
C {lab_pin.sym} 5000 1030 0 0 {name=l113 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 5000 1200 0 0 {name=xwdone1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4960 1200 0 0 {name=l114 lab=write_replica}
C {lab_pin.sym} 5040 1200 0 1 {name=l115 lab=write_done_early}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 5000 1400 0 0 {name=xwdone2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4960 1400 0 0 {name=l116 lab=write_done_early}
C {lab_pin.sym} 5040 1400 0 1 {name=l117 lab=write_done}
C {sg13g2_stdcells/sg13g2_and4_1.sym} 6000 0 0 0 {name=xdone VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5940 -60 0 0 {name=l118 lab=done0}
C {lab_pin.sym} 5940 -20 0 0 {name=l119 lab=done1}
C {lab_pin.sym} 5940 20 0 0 {name=l120 lab=done2}
C {lab_pin.sym} 5940 60 0 0 {name=l121 lab=done3}
C {lab_pin.sym} 6060 0 0 1 {name=l122 lab=read_done}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 6000 200 0 0 {name=xtimeout1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5960 200 0 0 {name=l123 lab=sense}
C {lab_pin.sym} 6040 200 0 1 {name=l124 lab=timeout1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 6000 400 0 0 {name=xtimeout2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5960 400 0 0 {name=l125 lab=timeout1}
C {lab_pin.sym} 6040 400 0 1 {name=l126 lab=timeout2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 6500 200 0 0 {name=xtimeout3 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {four sd3 gates: longer than the sense amplifiers take at ss_cold} 6600 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 6460 200 0 0 {name=l180 lab=timeout2}
C {lab_pin.sym} 6540 200 0 1 {name=l181 lab=timeout3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 6500 400 0 0 {name=xtimeout4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 6460 400 0 0 {name=l182 lab=timeout3}
C {lab_pin.sym} 6540 400 0 1 {name=l183 lab=timeout}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 6000 600 0 0 {name=xfinish VDD=VDD VSS=VSS prefix=sg13g2_ }
T {every input holds until line_raw falls, so no latch is needed} 6100 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 5940 560 0 0 {name=l127 lab=write_done}
C {lab_pin.sym} 5940 600 0 0 {name=l128 lab=read_done}
C {lab_pin.sym} 5940 640 0 0 {name=l129 lab=timeout}
C {lab_pin.sym} 6060 600 0 1 {name=l130 lab=finish}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 6000 800 0 0 {name=xstop1 VDD=VDD VSS=VSS prefix=sg13g2_ }

C {lab_pin.sym} 5960 800 0 0 {name=l131 lab=finish}
C {lab_pin.sym} 6040 800 0 1 {name=l132 lab=stop1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 6000 1000 0 0 {name=xstop2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5960 1000 0 0 {name=l133 lab=stop1}
C {lab_pin.sym} 6040 1000 0 1 {name=l134 lab=stop2}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 6000 1200 0 0 {name=xstop3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5960 1200 0 0 {name=l135 lab=stop2}
C {lab_pin.sym} 6040 1200 0 1 {name=l136 lab=stop2b}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 6500 800 0 0 {name=xstop5 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {five buffers: WWL falls 150 ps after WL at the lines} 6600 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 6460 800 0 0 {name=l164 lab=stop2b}
C {lab_pin.sym} 6540 800 0 1 {name=l165 lab=stop2c}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 6500 1000 0 0 {name=xstop6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 6460 1000 0 0 {name=l166 lab=stop2c}
C {lab_pin.sym} 6540 1000 0 1 {name=l167 lab=stop3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 6000 1400 0 0 {name=xstop4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5960 1400 0 0 {name=l137 lab=stop3}
C {lab_pin.sym} 6040 1400 0 1 {name=l138 lab=stop_n}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 3500 400 0 0 {name=xrelbuf VDD=VDD VSS=VSS prefix=sg13g2_ }
T {48 um of precharge gates} 3600 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 400 0 0 {name=l150 lab=rel_gate}
C {lab_pin.sym} 3540 400 0 1 {name=l151 lab=rel}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 3500 600 0 0 {name=xrelwbuf VDD=VDD VSS=VSS prefix=sg13g2_ }
T {48 um of precharge gates} 3600 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 600 0 0 {name=l152 lab=relw_gate}
C {lab_pin.sym} 3540 600 0 1 {name=l153 lab=relw}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 3500 800 0 0 {name=xwlenbuf VDD=VDD VSS=VSS prefix=sg13g2_ }
T {write-driver strobes and 16 row gates} 3600 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 800 0 0 {name=l154 lab=wlen_gate}
C {lab_pin.sym} 3540 800 0 1 {name=l155 lab=wlen}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 3500 1400 0 0 {name=xrgndenbuf VDD=VDD VSS=VSS prefix=sg13g2_ }
T {112 um of RGND sink gates} 3600 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 1400 0 0 {name=l156 lab=rgnden_gate}
C {lab_pin.sym} 3540 1400 0 1 {name=l157 lab=rgnden}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 3500 0 0 0 {name=xwwlenbuf VDD=VDD VSS=VSS prefix=sg13g2_ }
T {16 column-driver gates} 3600 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 0 0 0 {name=l170 lab=wwlen_gate}
C {lab_pin.sym} 3540 0 0 1 {name=l171 lab=wwlen}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 3500 1000 0 0 {name=xrwlenbuf VDD=VDD VSS=VSS prefix=sg13g2_ }
T {16 row-driver gates} 3600 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 1000 0 0 {name=l172 lab=rwlen_gate}
C {lab_pin.sym} 3540 1000 0 1 {name=l173 lab=rwlen}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 3500 1600 0 0 {name=xsaenbuf VDD=VDD VSS=VSS prefix=sg13g2_ }
T {four sense amplifiers: tails, resets and kickback dummies} 3600 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 1600 0 0 {name=l174 lab=saen_gate}
C {lab_pin.sym} 3540 1600 0 1 {name=l175 lab=saen}
