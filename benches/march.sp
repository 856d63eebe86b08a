* honbit march: the checkerboard of tests/cases/march.vec on the whole core, sequencer in Icarus

* the pattern benches judge logic levels and edges, so the default tolerance serves
.option reltol=1e-3 klu
.option method=trap

.param tper={vdd > 1.0 ? 8n : 40n}
.param tedge=100p
.param vref_fraction=0.8
.param thold=0

* after the uic start the replicas and tie cells charge slowly at the cold corners,
* so reset is held and the clock waits before its first edge
.param tstart={vdd > 1.0 ? 20n : 100n}

* 52 accesses from edge 3 and one idle edge after them
.param tstop={tstart+57.5*tper}
.csparam tstop_value={tstop}
* step limit of a quarter period rather than the 1 ns print step, which costs time points when idle
.csparam tmax_value={tper/4}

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

* tester and sequencer in one Icarus run; analog inputs cross at half the supply
ain [clk rst_n done] [d_clk d_rst_n d_done] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

alogic [d_clk d_rst_n d_done]
+ [d_row_sel15 d_row_sel14 d_row_sel13 d_row_sel12 d_row_sel11 d_row_sel10 d_row_sel9 d_row_sel8
+ d_row_sel7 d_row_sel6 d_row_sel5 d_row_sel4 d_row_sel3 d_row_sel2 d_row_sel1 d_row_sel0
+ d_word_sel3 d_word_sel2 d_word_sel1 d_word_sel0 d_wdata3 d_wdata2 d_wdata1 d_wdata0
+ d_start d_wl d_wwl d_rwl d_rgnd d_pre d_sae] logic
.model logic d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/benches/honbit_march_logic.vvp" "+vectors:$ROOT/tests/cases/march.vec"]

* the sequencer's outputs: bridges with 100 ps edges into kit buffers on vddd
aout [d_row_sel15 d_row_sel14 d_row_sel13 d_row_sel12 d_row_sel11 d_row_sel10 d_row_sel9 d_row_sel8
+ d_row_sel7 d_row_sel6 d_row_sel5 d_row_sel4 d_row_sel3 d_row_sel2 d_row_sel1 d_row_sel0
+ d_word_sel3 d_word_sel2 d_word_sel1 d_word_sel0 d_wdata3 d_wdata2 d_wdata1 d_wdata0
+ d_start d_wl d_wwl d_rwl d_rgnd d_pre d_sae]
+ [a_row_sel15 a_row_sel14 a_row_sel13 a_row_sel12 a_row_sel11 a_row_sel10 a_row_sel9 a_row_sel8
+ a_row_sel7 a_row_sel6 a_row_sel5 a_row_sel4 a_row_sel3 a_row_sel2 a_row_sel1 a_row_sel0
+ a_word_sel3 a_word_sel2 a_word_sel1 a_word_sel0 a_wdata3 a_wdata2 a_wdata1 a_wdata0
+ a_start a_wl a_wwl a_rwl a_rgnd a_pre a_sae] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

xbuf_row_sel0 row_sel0 a_row_sel0 vddd 0 sg13g2_buf_1
xbuf_row_sel1 row_sel1 a_row_sel1 vddd 0 sg13g2_buf_1
xbuf_row_sel2 row_sel2 a_row_sel2 vddd 0 sg13g2_buf_1
xbuf_row_sel3 row_sel3 a_row_sel3 vddd 0 sg13g2_buf_1
xbuf_row_sel4 row_sel4 a_row_sel4 vddd 0 sg13g2_buf_1
xbuf_row_sel5 row_sel5 a_row_sel5 vddd 0 sg13g2_buf_1
xbuf_row_sel6 row_sel6 a_row_sel6 vddd 0 sg13g2_buf_1
xbuf_row_sel7 row_sel7 a_row_sel7 vddd 0 sg13g2_buf_1
xbuf_row_sel8 row_sel8 a_row_sel8 vddd 0 sg13g2_buf_1
xbuf_row_sel9 row_sel9 a_row_sel9 vddd 0 sg13g2_buf_1
xbuf_row_sel10 row_sel10 a_row_sel10 vddd 0 sg13g2_buf_1
xbuf_row_sel11 row_sel11 a_row_sel11 vddd 0 sg13g2_buf_1
xbuf_row_sel12 row_sel12 a_row_sel12 vddd 0 sg13g2_buf_1
xbuf_row_sel13 row_sel13 a_row_sel13 vddd 0 sg13g2_buf_1
xbuf_row_sel14 row_sel14 a_row_sel14 vddd 0 sg13g2_buf_1
xbuf_row_sel15 row_sel15 a_row_sel15 vddd 0 sg13g2_buf_1
xbuf_word_sel0 word_sel0 a_word_sel0 vddd 0 sg13g2_buf_1
xbuf_word_sel1 word_sel1 a_word_sel1 vddd 0 sg13g2_buf_1
xbuf_word_sel2 word_sel2 a_word_sel2 vddd 0 sg13g2_buf_1
xbuf_word_sel3 word_sel3 a_word_sel3 vddd 0 sg13g2_buf_1
xbuf_wdata0 wdata0 a_wdata0 vddd 0 sg13g2_buf_1
xbuf_wdata1 wdata1 a_wdata1 vddd 0 sg13g2_buf_1
xbuf_wdata2 wdata2 a_wdata2 vddd 0 sg13g2_buf_1
xbuf_wdata3 wdata3 a_wdata3 vddd 0 sg13g2_buf_1
xbuf_start start a_start vddd 0 sg13g2_buf_1
xbuf_wl wl a_wl vddd 0 sg13g2_buf_1
xbuf_wwl wwl a_wwl vddd 0 sg13g2_buf_1
xbuf_rwl rwl a_rwl vddd 0 sg13g2_buf_1
xbuf_rgnd rgnd a_rgnd vddd 0 sg13g2_buf_1
xbuf_pre pre a_pre vddd 0 sg13g2_buf_1
xbuf_sae sae a_sae vddd 0 sg13g2_buf_1

* core, with the macro's vref decoupling and a load on every dout
xcore start done
+ row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7
+ row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15
+ word_sel0 word_sel1 word_sel2 word_sel3 wdata0 wdata1 wdata2 wdata3
+ wl wwl rwl rgnd pre sae vref dout0 dout1 dout2 dout3
+ vdd vdd vdd vdd vdd 0 honbit_core
xcref vref 0 cap_cmim w=11.5u l=11.5u
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f

.include spice/honbit_tile4x4.sp
.include spice/honbit_array.sp
.include spice/honbit_columns.sp
.include spice/honbit_core.sp

* starting contents, energy, read data and final contents of the access list
.include build/benches/march_checks.sp

* below 1 V the timer's latches move only a few fC, under the default chgtol of 10 fC,
* and a step across their regeneration diverged to NaN, from which ngspice does not
* recover; at 1.2 V the default runs through in 40% less time
.csparam low_supply={vdd < 1.0 ? 1 : 0}

.control
if $&low_supply
  option chgtol=1e-15
end
tran 1n $&tstop_value 0 $&tmax_value uic
.endc
.end
