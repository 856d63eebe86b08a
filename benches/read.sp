* honbit read: tests/cases/read.vec on the critical column 15 with the core's full strobe loads

* the pattern benches judge logic levels and edges, so the default tolerance serves
* chgtol is lowered because at 0.75 V the timer's latches move only a few fC, below
* the default 10 fC; with a read port a third as wide the run at ss_cold stopped on vref
.option reltol=1e-3 chgtol=1e-15 klu

.param tper={vdd > 1.0 ? 8n : 40n}
.param tedge=100p
.param vref_fraction=0.8
.param thold=0

* after the uic start the replicas and tie cells charge slowly at the cold corners,
* so reset is held and the clock waits before its first edge
.param tstart={vdd > 1.0 ? 20n : 100n}
.param tstop={tstart+8.5*tper}
.csparam tstop_value={tstop}

* supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}
vvref vref_src 0 {vref_fraction*vdd}
rvref vref_src vref 1k

* clock and reset
vclk clk_src 0 pulse(0 {vdd} {tstart+tper} {tedge} {tedge} {tper/2-tedge} {tper})
rclk clk_src clk 200
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} {1n+tedge} 0 {tstart+0.5*tper} 0 {tstart+0.5*tper+tedge} {vdd})
rrst rst_src rst_n 500

* requests from the access-list tester: 100 ps edges through 500 Ohm
aclock [clk] [d_clk] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
atester [d_clk] [d_en d_we d_addr5 d_addr4 d_addr3 d_addr2 d_addr1 d_addr0 d_din3 d_din2 d_din1 d_din0] tester
.model tester d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/benches/honbit_tester.vvp" "+vectors:$ROOT/tests/cases/read.vec"]
apins [d_en d_we d_addr5 d_addr4 d_addr3 d_addr2 d_addr1 d_addr0 d_din3 d_din2 d_din1 d_din0]
+ [en_src we_src addr5_src addr4_src addr3_src addr2_src addr1_src addr0_src din3_src din2_src din1_src din0_src] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
ren en_src en 500
rwe we_src we 500
raddr0 addr0_src addr0 500
raddr1 addr1_src addr1 500
raddr2 addr2_src addr2 500
raddr3 addr3_src addr3 500
raddr4 addr4_src addr4 500
raddr5 addr5_src addr5 500
rdin0 din0_src din0 500
rdin1 din1_src din1 500
rdin2 din2_src din2 500
rdin3 din3_src din3 500

* sequencer and timer, as in the macro
xseq clk rst_n en we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 done
+ row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7
+ row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15
+ word_sel0 word_sel1 word_sel2 word_sel3 wdata0 wdata1 wdata2 wdata3
+ start wl wwl rwl rgnd pre sae vddd 0 honbit_seq
xtimer start wl wwl rwl rgnd pre sae done0 done1 done2 done3
+ wlen rwlen rgnden wwlen rel relw saen done vdd 0 honbit_timer

* all 16 row drivers; each line carries the cells that are not simulated as load
* (WL 2.6 fF and RWL 1.5 fF a cell: two or one access gates and the wire)
xrow0 row_sel0 wlen rwlen wl0 rwl0 vdd vdd 0 honbit_rowdrv
xrow1 row_sel1 wlen rwlen wl1 rwl1 vdd vdd 0 honbit_rowdrv
xrow2 row_sel2 wlen rwlen wl2 rwl2 vdd vdd 0 honbit_rowdrv
xrow3 row_sel3 wlen rwlen wl3 rwl3 vdd vdd 0 honbit_rowdrv
xrow4 row_sel4 wlen rwlen wl4 rwl4 vdd vdd 0 honbit_rowdrv
xrow5 row_sel5 wlen rwlen wl5 rwl5 vdd vdd 0 honbit_rowdrv
xrow6 row_sel6 wlen rwlen wl6 rwl6 vdd vdd 0 honbit_rowdrv
xrow7 row_sel7 wlen rwlen wl7 rwl7 vdd vdd 0 honbit_rowdrv
xrow8 row_sel8 wlen rwlen wl8 rwl8 vdd vdd 0 honbit_rowdrv
xrow9 row_sel9 wlen rwlen wl9 rwl9 vdd vdd 0 honbit_rowdrv
xrow10 row_sel10 wlen rwlen wl10 rwl10 vdd vdd 0 honbit_rowdrv
xrow11 row_sel11 wlen rwlen wl11 rwl11 vdd vdd 0 honbit_rowdrv
xrow12 row_sel12 wlen rwlen wl12 rwl12 vdd vdd 0 honbit_rowdrv
xrow13 row_sel13 wlen rwlen wl13 rwl13 vdd vdd 0 honbit_rowdrv
xrow14 row_sel14 wlen rwlen wl14 rwl14 vdd vdd 0 honbit_rowdrv
xrow15 row_sel15 wlen rwlen wl15 rwl15 vdd vdd 0 honbit_rowdrv
xwlload0 wl0 0 cparasitic c=39f
xrwlload0 rwl0 0 cparasitic c=22.5f
xwlload1 wl1 0 cparasitic c=39f
xrwlload1 rwl1 0 cparasitic c=22.5f
xwlload2 wl2 0 cparasitic c=39f
xrwlload2 rwl2 0 cparasitic c=22.5f
xwlload3 wl3 0 cparasitic c=39f
xrwlload3 rwl3 0 cparasitic c=22.5f
xwlload4 wl4 0 cparasitic c=39f
xrwlload4 rwl4 0 cparasitic c=22.5f
xwlload5 wl5 0 cparasitic c=39f
xrwlload5 rwl5 0 cparasitic c=22.5f
xwlload6 wl6 0 cparasitic c=39f
xrwlload6 rwl6 0 cparasitic c=22.5f
xwlload7 wl7 0 cparasitic c=39f
xrwlload7 rwl7 0 cparasitic c=22.5f
xwlload8 wl8 0 cparasitic c=39f
xrwlload8 rwl8 0 cparasitic c=22.5f
xwlload9 wl9 0 cparasitic c=39f
xrwlload9 rwl9 0 cparasitic c=22.5f
xwlload10 wl10 0 cparasitic c=39f
xrwlload10 rwl10 0 cparasitic c=22.5f
xwlload11 wl11 0 cparasitic c=39f
xrwlload11 rwl11 0 cparasitic c=22.5f
xwlload12 wl12 0 cparasitic c=31.2f
xrwlload12 rwl12 0 cparasitic c=18f
xwlload13 wl13 0 cparasitic c=31.2f
xrwlload13 rwl13 0 cparasitic c=18f
xwlload14 wl14 0 cparasitic c=31.2f
xrwlload14 rwl14 0 cparasitic c=18f
xwlload15 wl15 0 cparasitic c=31.2f
xrwlload15 rwl15 0 cparasitic c=18f

* all 16 column peripheries
xcolumns
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rgnd0 rgnd1 rgnd2 rgnd3 rgnd4 rgnd5 rgnd6 rgnd7 rgnd8 rgnd9 rgnd10 rgnd11 rgnd12 rgnd13 rgnd14 rgnd15
+ word_sel0 word_sel1 word_sel2 word_sel3 wdata0 wdata1 wdata2 wdata3
+ wwlen rgnden wlen rel relw vdd 0 honbit_columns

* top tile: rows 12 to 15 of columns 12 to 15
xtile bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 wwl12 wwl13 wwl14 wwl15
+ rgnd12 rgnd13 rgnd14 rgnd15 wl12 wl13 wl14 wl15 rwl12 rwl13 rwl14 rwl15 vdd 0 honbit_tile4x4

* rows 0 to 11 of column 15: column-half-selected cells of the read column
xc0 bl15 blb15 wl0 wwl15 rwl0 rgnd15 q0 qb0 vdd 0 honbit_cell12t
xc1 bl15 blb15 wl1 wwl15 rwl1 rgnd15 q1 qb1 vdd 0 honbit_cell12t
xc2 bl15 blb15 wl2 wwl15 rwl2 rgnd15 q2 qb2 vdd 0 honbit_cell12t
xc3 bl15 blb15 wl3 wwl15 rwl3 rgnd15 q3 qb3 vdd 0 honbit_cell12t
xc4 bl15 blb15 wl4 wwl15 rwl4 rgnd15 q4 qb4 vdd 0 honbit_cell12t
xc5 bl15 blb15 wl5 wwl15 rwl5 rgnd15 q5 qb5 vdd 0 honbit_cell12t
xc6 bl15 blb15 wl6 wwl15 rwl6 rgnd15 q6 qb6 vdd 0 honbit_cell12t
xc7 bl15 blb15 wl7 wwl15 rwl7 rgnd15 q7 qb7 vdd 0 honbit_cell12t
xc8 bl15 blb15 wl8 wwl15 rwl8 rgnd15 q8 qb8 vdd 0 honbit_cell12t
xc9 bl15 blb15 wl9 wwl15 rwl9 rgnd15 q9 qb9 vdd 0 honbit_cell12t
xc10 bl15 blb15 wl10 wwl15 rwl10 rgnd15 q10 qb10 vdd 0 honbit_cell12t
xc11 bl15 blb15 wl11 wwl15 rwl11 rgnd15 q11 qb11 vdd 0 honbit_cell12t

* column lines of the cells that are not simulated, a cell each: BL 1.8 fF, BLB 1.3 fF,
* WWL 2.4 fF, RGND 0.75 fF (drains and sources of the access and read devices, M1 or M2
* gate, wire)
xblload0 bl0 0 cparasitic c=28.8f
xblbload0 blb0 0 cparasitic c=20.8f
xwwlload0 wwl0 0 cparasitic c=38.4f
xrgndload0 rgnd0 0 cparasitic c=12f
xblload1 bl1 0 cparasitic c=28.8f
xblbload1 blb1 0 cparasitic c=20.8f
xwwlload1 wwl1 0 cparasitic c=38.4f
xrgndload1 rgnd1 0 cparasitic c=12f
xblload2 bl2 0 cparasitic c=28.8f
xblbload2 blb2 0 cparasitic c=20.8f
xwwlload2 wwl2 0 cparasitic c=38.4f
xrgndload2 rgnd2 0 cparasitic c=12f
xblload3 bl3 0 cparasitic c=28.8f
xblbload3 blb3 0 cparasitic c=20.8f
xwwlload3 wwl3 0 cparasitic c=38.4f
xrgndload3 rgnd3 0 cparasitic c=12f
xblload4 bl4 0 cparasitic c=28.8f
xblbload4 blb4 0 cparasitic c=20.8f
xwwlload4 wwl4 0 cparasitic c=38.4f
xrgndload4 rgnd4 0 cparasitic c=12f
xblload5 bl5 0 cparasitic c=28.8f
xblbload5 blb5 0 cparasitic c=20.8f
xwwlload5 wwl5 0 cparasitic c=38.4f
xrgndload5 rgnd5 0 cparasitic c=12f
xblload6 bl6 0 cparasitic c=28.8f
xblbload6 blb6 0 cparasitic c=20.8f
xwwlload6 wwl6 0 cparasitic c=38.4f
xrgndload6 rgnd6 0 cparasitic c=12f
xblload7 bl7 0 cparasitic c=28.8f
xblbload7 blb7 0 cparasitic c=20.8f
xwwlload7 wwl7 0 cparasitic c=38.4f
xrgndload7 rgnd7 0 cparasitic c=12f
xblload8 bl8 0 cparasitic c=28.8f
xblbload8 blb8 0 cparasitic c=20.8f
xwwlload8 wwl8 0 cparasitic c=38.4f
xrgndload8 rgnd8 0 cparasitic c=12f
xblload9 bl9 0 cparasitic c=28.8f
xblbload9 blb9 0 cparasitic c=20.8f
xwwlload9 wwl9 0 cparasitic c=38.4f
xrgndload9 rgnd9 0 cparasitic c=12f
xblload10 bl10 0 cparasitic c=28.8f
xblbload10 blb10 0 cparasitic c=20.8f
xwwlload10 wwl10 0 cparasitic c=38.4f
xrgndload10 rgnd10 0 cparasitic c=12f
xblload11 bl11 0 cparasitic c=28.8f
xblbload11 blb11 0 cparasitic c=20.8f
xwwlload11 wwl11 0 cparasitic c=38.4f
xrgndload11 rgnd11 0 cparasitic c=12f
xblload12 bl12 0 cparasitic c=21.6f
xblbload12 blb12 0 cparasitic c=15.6f
xwwlload12 wwl12 0 cparasitic c=28.8f
xrgndload12 rgnd12 0 cparasitic c=9f
xblload13 bl13 0 cparasitic c=21.6f
xblbload13 blb13 0 cparasitic c=15.6f
xwwlload13 wwl13 0 cparasitic c=28.8f
xrgndload13 rgnd13 0 cparasitic c=9f
xblload14 bl14 0 cparasitic c=21.6f
xblbload14 blb14 0 cparasitic c=15.6f
xwwlload14 wwl14 0 cparasitic c=28.8f
xrgndload14 rgnd14 0 cparasitic c=9f

* sense amplifiers; bit 3 reads column 15
xsa0 bl0 bl1 bl2 bl3 vref word_sel0 word_sel1 word_sel2 word_sel3 saen dout0 done0 vdd 0 honbit_sa
xsa1 bl4 bl5 bl6 bl7 vref word_sel0 word_sel1 word_sel2 word_sel3 saen dout1 done1 vdd 0 honbit_sa
xsa2 bl8 bl9 bl10 bl11 vref word_sel0 word_sel1 word_sel2 word_sel3 saen dout2 done2 vdd 0 honbit_sa
xsa3 bl12 bl13 bl14 bl15 vref word_sel0 word_sel1 word_sel2 word_sel3 saen dout3 done3 vdd 0 honbit_sa
xcref vref 0 cap_cmim w=11.5u l=11.5u
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f

.include spice/honbit_tile4x4.sp
.include spice/honbit_columns.sp
.include build/seq/honbit_seq_routed.spice

* checkerboard, but rows 14 and 15 of column 15 hold ones, so the write of 0 to row 15 flips it
.ic v(q0)={1*vdd} v(qb0)={0*vdd} v(q1)={0*vdd} v(qb1)={1*vdd}
.ic v(q2)={1*vdd} v(qb2)={0*vdd} v(q3)={0*vdd} v(qb3)={1*vdd}
.ic v(q4)={1*vdd} v(qb4)={0*vdd} v(q5)={0*vdd} v(qb5)={1*vdd}
.ic v(q6)={1*vdd} v(qb6)={0*vdd} v(q7)={0*vdd} v(qb7)={1*vdd}
.ic v(q8)={1*vdd} v(qb8)={0*vdd} v(q9)={0*vdd} v(qb9)={1*vdd}
.ic v(q10)={1*vdd} v(qb10)={0*vdd} v(q11)={0*vdd} v(qb11)={1*vdd}
.ic v(xtile.q00)={0*vdd} v(xtile.qb00)={1*vdd} v(xtile.q01)={1*vdd} v(xtile.qb01)={0*vdd}
.ic v(xtile.q02)={0*vdd} v(xtile.qb02)={1*vdd} v(xtile.q03)={1*vdd} v(xtile.qb03)={0*vdd}
.ic v(xtile.q10)={1*vdd} v(xtile.qb10)={0*vdd} v(xtile.q11)={0*vdd} v(xtile.qb11)={1*vdd}
.ic v(xtile.q12)={1*vdd} v(xtile.qb12)={0*vdd} v(xtile.q13)={0*vdd} v(xtile.qb13)={1*vdd}
.ic v(xtile.q20)={0*vdd} v(xtile.qb20)={1*vdd} v(xtile.q21)={1*vdd} v(xtile.qb21)={0*vdd}
.ic v(xtile.q22)={0*vdd} v(xtile.qb22)={1*vdd} v(xtile.q23)={1*vdd} v(xtile.qb23)={0*vdd}
.ic v(xtile.q30)={1*vdd} v(xtile.qb30)={0*vdd} v(xtile.q31)={0*vdd} v(xtile.qb31)={1*vdd}
.ic v(xtile.q32)={1*vdd} v(xtile.qb32)={0*vdd} v(xtile.q33)={1*vdd} v(xtile.qb33)={0*vdd}

* for each read: clock edge to dout3, the bitline and vref when saen rises, vref before
* the access, the highest bitline before saen, and done3 rising to saen falling
.save v(clk) v(dout3) v(bl15) v(vref) v(saen) v(done3) v(vdd) i(vvdd)
.meas tran bl_0_e1 find v(bl15) when v(saen)={vdd/2} td={tstart+4*tper} rise=1
.meas tran vref_0 find v(vref) when v(saen)={vdd/2} td={tstart+4*tper} rise=1
.meas tran vrefidle_0 find v(vref) at={tstart+4*tper}
.meas tran blpeak_0 max v(bl15) from={tstart+4*tper} to={tstart+4*tper+tper/2}
.meas tran margin_0 trig v(done3) val={vdd/2} td={tstart+4*tper} rise=1 targ v(saen) val={vdd/2} td={tstart+4*tper} fall=1
.meas tran rd00_b3_e1 find v(dout3) at={tstart+5*tper-tedge}
.meas tran access_2 trig v(clk) val={vdd/2} td={tstart+6*tper-tedge} rise=1 targ v(dout3) val={vdd/2} td={tstart+6*tper} fall=1
.meas tran bl_2_e0 find v(bl15) when v(saen)={vdd/2} td={tstart+6*tper} rise=1
.meas tran vref_2 find v(vref) when v(saen)={vdd/2} td={tstart+6*tper} rise=1
.meas tran vrefidle_2 find v(vref) at={tstart+6*tper}
.meas tran blpeak_2 max v(bl15) from={tstart+6*tper} to={tstart+6*tper+tper/2}
.meas tran margin_2 trig v(done3) val={vdd/2} td={tstart+6*tper} rise=1 targ v(saen) val={vdd/2} td={tstart+6*tper} fall=1
.meas tran rd02_b3_e0 find v(dout3) at={tstart+7*tper-tedge}
.meas tran access_3 trig v(clk) val={vdd/2} td={tstart+7*tper-tedge} rise=1 targ v(dout3) val={vdd/2} td={tstart+7*tper} rise=1
.meas tran bl_3_e1 find v(bl15) when v(saen)={vdd/2} td={tstart+7*tper} rise=1
.meas tran vref_3 find v(vref) when v(saen)={vdd/2} td={tstart+7*tper} rise=1
.meas tran vrefidle_3 find v(vref) at={tstart+7*tper}
.meas tran blpeak_3 max v(bl15) from={tstart+7*tper} to={tstart+7*tper+tper/2}
.meas tran margin_3 trig v(done3) val={vdd/2} td={tstart+7*tper} rise=1 targ v(saen) val={vdd/2} td={tstart+7*tper} fall=1
.meas tran rd03_b3_e1 find v(dout3) at={tstart+8*tper-tedge}
.meas tran supply find v(vdd) at={tstart+8*tper}

.control
tran 1n $&tstop_value uic
wrdata read_wave.txt v(clk) v(bl15) v(vref) v(saen) v(dout3)
.endc
.end
