* honbit model path: sequencer, timer, all row drivers and column peripheries and the sense amplifiers, a write and a read of row 15, word 3

* chgtol is lowered because at 0.75 V the timer's latches move only a few fC, below the
* default 10 fC; with the default the run at fs_hot stopped on vref
.option reltol=1e-3 chgtol=1e-15 klu
.option method=trap

.param tper={vdd > 1.0 ? 8n : 40n}
.param tedge=100p
.param vref_fraction=0.8
.param tstart={vdd > 1.0 ? 20n : 100n}
.param tstop={tstart+6*tper}
.csparam tstop_value={tstop}

* supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}
vvref vref_src 0 {vref_fraction*vdd}
rvref vref_src vref 1k

* clock and reset as in the read bench
vclk clk_src 0 pulse(0 {vdd} {tstart+tper} {tedge} {tedge} {tper/2-tedge} {tper})
rclk clk_src clk 200
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} {1n+tedge} 0 {tstart+0.5*tper} 0 {tstart+0.5*tper+tedge} {vdd})
rrst rst_src rst_n 500

* requests: a write of 0000 at edge 3 and a read at edge 4, both to address 63
ven en_src 0 pwl(0 0 {tstart+3.5*tper} 0 {tstart+3.5*tper+tedge} {vdd} {tstart+5.5*tper} {vdd} {tstart+5.5*tper+tedge} 0)
vwe we_src 0 pwl(0 0 {tstart+3.5*tper} 0 {tstart+3.5*tper+tedge} {vdd} {tstart+4.5*tper} {vdd} {tstart+4.5*tper+tedge} 0)
vaddr addr_src 0 {vdd}
ren en_src en 500
rwe we_src we 500
raddr0 addr_src addr0 500
raddr1 addr_src addr1 500
raddr2 addr_src addr2 500
raddr3 addr_src addr3 500
raddr4 addr_src addr4 500
raddr5 addr_src addr5 500
rdin0 0 din0 500
rdin1 0 din1 500
rdin2 0 din2 500
rdin3 0 din3 500

xseq clk rst_n en we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 done
+ row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7
+ row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15
+ word_sel0 word_sel1 word_sel2 word_sel3 wdata0 wdata1 wdata2 wdata3
+ start wl wwl rwl rgnd pre sae vddd 0 honbit_seq
xtimer start wl wwl rwl rgnd pre sae done0 done1 done2 done3
+ wlen rwlen rgnden wwlen rel relw saen done vdd 0 honbit_timer

* row drivers with the line loads of 16 cells (WL 2.6 fF, RWL 1.5 fF a cell)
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
xwlload0 wl0 0 cparasitic c=41.6f
xrwlload0 rwl0 0 cparasitic c=24f
xwlload1 wl1 0 cparasitic c=41.6f
xrwlload1 rwl1 0 cparasitic c=24f
xwlload2 wl2 0 cparasitic c=41.6f
xrwlload2 rwl2 0 cparasitic c=24f
xwlload3 wl3 0 cparasitic c=41.6f
xrwlload3 rwl3 0 cparasitic c=24f
xwlload4 wl4 0 cparasitic c=41.6f
xrwlload4 rwl4 0 cparasitic c=24f
xwlload5 wl5 0 cparasitic c=41.6f
xrwlload5 rwl5 0 cparasitic c=24f
xwlload6 wl6 0 cparasitic c=41.6f
xrwlload6 rwl6 0 cparasitic c=24f
xwlload7 wl7 0 cparasitic c=41.6f
xrwlload7 rwl7 0 cparasitic c=24f
xwlload8 wl8 0 cparasitic c=41.6f
xrwlload8 rwl8 0 cparasitic c=24f
xwlload9 wl9 0 cparasitic c=41.6f
xrwlload9 rwl9 0 cparasitic c=24f
xwlload10 wl10 0 cparasitic c=41.6f
xrwlload10 rwl10 0 cparasitic c=24f
xwlload11 wl11 0 cparasitic c=41.6f
xrwlload11 rwl11 0 cparasitic c=24f
xwlload12 wl12 0 cparasitic c=41.6f
xrwlload12 rwl12 0 cparasitic c=24f
xwlload13 wl13 0 cparasitic c=41.6f
xrwlload13 rwl13 0 cparasitic c=24f
xwlload14 wl14 0 cparasitic c=41.6f
xrwlload14 rwl14 0 cparasitic c=24f
xwlload15 wl15 0 cparasitic c=41.6f
xrwlload15 rwl15 0 cparasitic c=24f

xcolumns
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rgnd0 rgnd1 rgnd2 rgnd3 rgnd4 rgnd5 rgnd6 rgnd7 rgnd8 rgnd9 rgnd10 rgnd11 rgnd12 rgnd13 rgnd14 rgnd15
+ word_sel0 word_sel1 word_sel2 word_sel3 wdata0 wdata1 wdata2 wdata3
+ wwlen rgnden wlen rel relw vdd 0 honbit_columns

* column lines of 16 cells (BL 1.8 fF, BLB 1.3 fF, WWL 2.4 fF, RGND 0.75 fF a cell)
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
xblload12 bl12 0 cparasitic c=28.8f
xblbload12 blb12 0 cparasitic c=20.8f
xwwlload12 wwl12 0 cparasitic c=38.4f
xrgndload12 rgnd12 0 cparasitic c=12f
xblload13 bl13 0 cparasitic c=28.8f
xblbload13 blb13 0 cparasitic c=20.8f
xwwlload13 wwl13 0 cparasitic c=38.4f
xrgndload13 rgnd13 0 cparasitic c=12f
xblload14 bl14 0 cparasitic c=28.8f
xblbload14 blb14 0 cparasitic c=20.8f
xwwlload14 wwl14 0 cparasitic c=38.4f
xrgndload14 rgnd14 0 cparasitic c=12f
xblload15 bl15 0 cparasitic c=28.8f
xblbload15 blb15 0 cparasitic c=20.8f
xwwlload15 wwl15 0 cparasitic c=38.4f
xrgndload15 rgnd15 0 cparasitic c=12f

* no cell discharges a bitline here, so the amplifiers decide a 1 and end the access
xsa0 bl0 bl1 bl2 bl3 vref word_sel0 word_sel1 word_sel2 word_sel3 saen dout0 done0 vdd 0 honbit_sa
xsa1 bl4 bl5 bl6 bl7 vref word_sel0 word_sel1 word_sel2 word_sel3 saen dout1 done1 vdd 0 honbit_sa
xsa2 bl8 bl9 bl10 bl11 vref word_sel0 word_sel1 word_sel2 word_sel3 saen dout2 done2 vdd 0 honbit_sa
xsa3 bl12 bl13 bl14 bl15 vref word_sel0 word_sel1 word_sel2 word_sel3 saen dout3 done3 vdd 0 honbit_sa
xcref vref 0 cap_cmim w=11.5u l=11.5u
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f

* known charge out of the replica bitline while it floats in the write: a current that flows
* only in the write's period and only while the release is above 90% of the supply, so that
* all of it leaves between the two crossings at which the replica is measured
vwindow window 0 pwl(0 0 {tstart+4*tper} 0 {tstart+4*tper+tedge} 1 {tstart+4.9*tper} 1 {tstart+4.9*tper+tedge} 0)
btest xtimer.rbl replica_sink i={0.8u*vdd}*v(window)*max(0, min(1, (v(rel)-{0.9*vdd})/{0.1*vdd}))
vtest replica_sink 0 0

.include spice/honbit_columns.sp
.include build/seq/honbit_seq_routed.spice

* edges of the read at edge 4, the replica's trip, and the supply charge of each access
.save v(vdd) v(rel) v(window) v(xtimer.drwl) i(vtest) v(clk) v(start) v(rwl15) v(wwl15) v(rgnd15) v(saen) v(xtimer.rbl) v(xtimer.sensed) v(done) i(vvdd) i(vvddd)
.meas tran t_register trig v(clk) val={vdd/2} td={tstart+5*tper-tper/4} rise=1 targ v(start) val={vdd/2} td={tstart+5*tper-tper/4} rise=1
.meas tran t_driver trig v(start) val={vdd/2} td={tstart+5*tper-tper/4} rise=1 targ v(rwl15) val={vdd/2} td={tstart+5*tper-tper/4} rise=1
.meas tran t_line trig v(rwl15) val={vdd/2} td={tstart+5*tper-tper/4} rise=1 targ v(rgnd15) val={vdd/2} td={tstart+5*tper-tper/4} fall=1
.meas tran t_replica trig v(rgnd15) val={vdd/2} td={tstart+5*tper-tper/4} fall=1 targ v(xtimer.sensed) val={vdd/2} td={tstart+5*tper-tper/4} rise=1
.meas tran t_detector trig v(xtimer.sensed) val={vdd/2} td={tstart+5*tper-tper/4} rise=1 targ v(saen) val={vdd/2} td={tstart+5*tper-tper/4} rise=1
.meas tran v_trip find v(xtimer.rbl) when v(xtimer.sensed)={vdd/2} td={tstart+5*tper-tper/4} rise=1
.meas tran t_write_end trig v(clk) val={vdd/2} td={tstart+4*tper-tper/4} rise=1 targ v(done) val={vdd/2} td={tstart+4*tper-tper/4} rise=1
.meas tran t_read_end trig v(clk) val={vdd/2} td={tstart+5*tper-tper/4} rise=1 targ v(done) val={vdd/2} td={tstart+5*tper-tper/4} rise=1
.meas tran q_test integ i(vtest) from={tstart+4*tper} to={tstart+4.95*tper}
.meas tran vr_before find v(xtimer.rbl) when v(rel)={0.9*vdd} td={tstart+4*tper} rise=1
.meas tran vr_after find v(xtimer.rbl) when v(rel)={0.9*vdd} td={tstart+4*tper} fall=1
.meas tran drwl_peak max v(xtimer.drwl) from={tstart+4*tper} to={tstart+4.95*tper}
.meas tran q_write integ i(vvdd) from={tstart+4*tper} to={tstart+5*tper}
.meas tran q_read integ i(vvdd) from={tstart+5*tper} to={tstart+6*tper}
.meas tran i_idle avg i(vvdd) from={tstart+2.7*tper} to={tstart+2.95*tper}
.meas tran i_idle_logic avg i(vvddd) from={tstart+2.7*tper} to={tstart+2.95*tper}
.meas tran supply find v(vdd) at={tstart+5*tper}

.control
tran 1n $&tstop_value uic
.endc
.end
