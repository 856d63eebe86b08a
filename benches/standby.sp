* honbit standby: the whole macro idle after reset and four idle edges, sequencer as transistors

.option reltol=1e-3 klu

.param tper={vdd > 1.0 ? 8n : 40n}
.param tedge=100p
.param vref_fraction=0.8
.param thold=0

* after the uic start the replicas and tie cells charge slowly at the cold corners,
* so reset is held and the clock waits before its first edge
.param tstart={vdd > 1.0 ? 20n : 100n}

* supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}
vvref vref_src 0 {vref_fraction*vdd}
rvref vref_src vref 1k

* four clock edges, then the clock stops low
vclk clk_src 0 pwl(0 0
+ {tstart+1*tper} 0 {tstart+1*tper+tedge} {vdd} {tstart+1.5*tper} {vdd} {tstart+1.5*tper+tedge} 0
+ {tstart+2*tper} 0 {tstart+2*tper+tedge} {vdd} {tstart+2.5*tper} {vdd} {tstart+2.5*tper+tedge} 0
+ {tstart+3*tper} 0 {tstart+3*tper+tedge} {vdd} {tstart+3.5*tper} {vdd} {tstart+3.5*tper+tedge} 0
+ {tstart+4*tper} 0 {tstart+4*tper+tedge} {vdd} {tstart+4.5*tper} {vdd} {tstart+4.5*tper+tedge} 0
+ )
rclk clk_src clk 200
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} {1n+tedge} 0 {tstart+0.5*tper} 0 {tstart+0.5*tper+tedge} {vdd})
rrst rst_src rst_n 500

.model tester d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/benches/honbit_tester.vvp" "+vectors:$ROOT/tests/cases/standby.vec"]
.include benches/macro_pins.sp
.include build/benches/standby_checks.sp

* supply currents of the settled macro, 2 us after the last edge
.param tsettle={tstart+5*tper+2u}
.csparam tsettle_value={tsettle}
.save i(vvddd)
.meas tran leak_vdd avg i(vvdd) from={tsettle-500n} to={tsettle}
.meas tran leak_vddd avg i(vvddd) from={tsettle-500n} to={tsettle}

.control
tran 1n $&tsettle_value 0 10n uic
.endc
.end
