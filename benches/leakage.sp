* honbit block leakage: the core idle, each block on its own supply

.option reltol=1e-3 klu

.param vref_fraction=0.8
.param tper=40n
.param tstart=100n
.param thold=0

* one source a block; row and column drivers, write drivers and precharge share one
varray vdd_array 0 {vdd}
vdrivers vdd_drivers 0 {vdd}
vsa vdd_sa 0 {vdd}
vtimer vdd_timer 0 {vdd}
vvdd vdd 0 {vdd}
vvref vref_src 0 {vref_fraction*vdd}
rvref vref_src vref 1k

* the sequencer's idle levels: no access, precharge on, rgnd high
vlow low 0 0
vhigh high 0 {vdd}

xcore low done
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low
+ low low low high high low vref dout0 dout1 dout2 dout3
+ vdd_array vdd_drivers vdd_drivers vdd_sa vdd_timer 0 honbit_core
xcref vref 0 cap_cmim w=11.5u l=11.5u

.include spice/honbit_tile4x4.sp
.include spice/honbit_array.sp
.include spice/honbit_columns.sp
.include spice/honbit_core.sp
.include build/benches/leakage_checks.sp

* each block's supply current once the core has settled
.param tsettle={tstart+5*tper+2u}
.csparam tsettle_value={tsettle}
.save i(varray) i(vdrivers) i(vsa) i(vtimer)
.meas tran leak_array avg i(varray) from={tsettle-500n} to={tsettle}
.meas tran leak_drivers avg i(vdrivers) from={tsettle-500n} to={tsettle}
.meas tran leak_sa avg i(vsa) from={tsettle-500n} to={tsettle}
.meas tran leak_timer avg i(vtimer) from={tsettle-500n} to={tsettle}

.control
tran 1n $&tsettle_value 0 10n uic
.endc
.end
