* honbit clkhigh: tests/cases/clkhigh.vec on the whole macro, the clock held high for 100 us after each access

* the pattern benches judge logic levels and edges, so the default tolerance serves; the
* timer's stop latch moves a few fC at 0.75 V, below the default chgtol of 10 fC, so
* chgtol is lowered for the truncation error to shorten that step (design notes,
* cause of the stops)
.option reltol=1e-3 chgtol=1e-15 klu

.param tper={vdd > 1.0 ? 8n : 40n}
.param tedge=100p
.param vref_fraction=0.8
.param thold=100u

* after the uic start the replicas and tie cells charge slowly at the cold corners,
* so reset is held and the clock waits before its first edge
.param tstart={vdd > 1.0 ? 20n : 100n}
.param tstop={tstart+8.5*tper+3*thold}
.csparam tstop_value={tstop}

* supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}
vvref vref_src 0 {vref_fraction*vdd}
rvref vref_src vref 1k

* clock with edges 3, 4 and 5 held high, and reset
vclk clk_src 0 pwl(0 0
+ {tstart+1*tper} 0 {tstart+1*tper+tedge} {vdd} {tstart+1*tper+tper/2} {vdd} {tstart+1*tper+tper/2+tedge} 0
+ {tstart+2*tper} 0 {tstart+2*tper+tedge} {vdd} {tstart+2*tper+tper/2} {vdd} {tstart+2*tper+tper/2+tedge} 0
+ {tstart+3*tper} 0 {tstart+3*tper+tedge} {vdd} {tstart+3*tper+tper/2} {vdd} {tstart+3*tper+tper/2+tedge} 0
+ {tstart+4*tper} 0 {tstart+4*tper+tedge} {vdd} {tstart+4*tper+tper/2+thold} {vdd} {tstart+4*tper+tper/2+thold+tedge} 0
+ {tstart+5*tper+thold} 0 {tstart+5*tper+thold+tedge} {vdd} {tstart+5*tper+thold+tper/2+thold} {vdd} {tstart+5*tper+tper/2+2*thold+tedge} 0
+ {tstart+6*tper+2*thold} 0 {tstart+6*tper+2*thold+tedge} {vdd} {tstart+6*tper+2*thold+tper/2+thold} {vdd} {tstart+6*tper+tper/2+3*thold+tedge} 0
+ {tstart+7*tper+3*thold} 0 {tstart+7*tper+3*thold+tedge} {vdd} {tstart+7*tper+3*thold+tper/2} {vdd} {tstart+7*tper+3*thold+tper/2+tedge} 0
+ {tstart+8*tper+3*thold} 0 {tstart+8*tper+3*thold+tedge} {vdd} {tstart+8*tper+3*thold+tper/2} {vdd} {tstart+8*tper+3*thold+tper/2+tedge} 0
+ )
rclk clk_src clk 200
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} {1n+tedge} 0 {tstart+0.5*tper} 0 {tstart+0.5*tper+tedge} {vdd})
rrst rst_src rst_n 500

.model tester d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/benches/honbit_tester.vvp" "+vectors:$ROOT/tests/cases/clkhigh.vec"]
.include benches/macro_pins.sp
.include build/benches/clkhigh_checks.sp

* the held stretches need no fine steps; the accesses set their own
.control
tran 1n $&tstop_value 0 100n uic
.endc
.end
