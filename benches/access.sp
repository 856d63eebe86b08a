* honbit access: tests/cases/access.vec on the whole macro, sequencer as transistors

* the pattern benches judge logic levels and edges, so the default tolerance serves
* chgtol is lowered because at 0.75 V the timer's latches move only a few fC, below
* the default 10 fC, and a step across their regeneration diverged to NaN, from which
* ngspice does not recover; with gear steps the run at ss_cold still stopped on vref
.option reltol=1e-3 chgtol=1e-15 klu
.option method=trap

.param tper={vdd > 1.0 ? 8n : 40n}
.param tedge=100p
.param vref_fraction=0.8
.param thold=0

* after the uic start the replicas and tie cells charge slowly at the cold corners,
* so reset is held and the clock waits before its first edge
.param tstart={vdd > 1.0 ? 20n : 100n}

* nine accesses from edge 3 and one idle edge after them
.param tstop={tstart+14.5*tper}
.csparam tstop_value={tstop}
* step limit of a quarter period rather than the 1 ns print step, which costs time points when idle,
* and at most 2 ns, because the first step after a clock edge is a tenth of the step before it
* and a 1 ns step across the edge diverged
.csparam tmax_value={min(tper/4, 2n)}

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

.model tester d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/benches/honbit_tester.vvp" "+vectors:$ROOT/tests/cases/access.vec"]
.include benches/macro_pins.sp
.include build/benches/access_checks.sp

* separations at the lines: select to release, release to line, line to select,
* row 3 to row 4 of back-to-back writes, RWL to RGND at the end of a read
.param twrite={tstart+4*tper}
.param tread={tstart+6*tper}
.save v(xdut.xcore.wwlc1) v(xdut.xcore.rel) v(xdut.xcore.wlr3) v(xdut.xcore.wlr4)
+ v(xdut.xcore.rwlr3) v(xdut.xcore.rgndc1)
.meas tran no_select_release trig v(xdut.xcore.wwlc1) val={vdd/2} td={twrite} rise=1
+ targ v(xdut.xcore.rel) val={vdd/2} td={twrite} rise=1
.meas tran no_release_line trig v(xdut.xcore.rel) val={vdd/2} td={twrite} rise=1
+ targ v(xdut.xcore.wlr3) val={vdd/2} td={twrite} rise=1
.meas tran no_line_select trig v(xdut.xcore.wlr3) val={vdd/2} td={twrite} fall=1
+ targ v(xdut.xcore.wwlc1) val={vdd/2} td={twrite} fall=1
.meas tran no_row_row trig v(xdut.xcore.wlr3) val={vdd/2} td={twrite} fall=1
+ targ v(xdut.xcore.wlr4) val={vdd/2} td={twrite} rise=1
.meas tran no_rwl_rgnd trig v(xdut.xcore.rwlr3) val={vdd/2} td={tread} fall=1
+ targ v(xdut.xcore.rgndc1) val={vdd/2} td={tread} rise=1

.control
tran 1n $&tstop_value 0 $&tmax_value uic
.endc
.end
