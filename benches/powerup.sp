* honbit power-up: vdd and vddd ramp from 0 in 1 us with rst_n low and the clock running, then a first write and read

* gear integration stopped on node vref once the supply passed about 0.53 V
* (time step too small), at reltol 1e-3 and 1e-4 alike, so this ramp takes
* trapezoidal steps; at the first write and read the timer's latches move only a few fC,
* so chgtol is lowered and the step bounded to 2 ns as in access
.option reltol=1e-3 chgtol=1e-15 klu method=trap

.param tper={vdd > 1.0 ? 8n : 40n}
.param tedge=100p
.param vref_fraction=0.8
.param tramp=1u

* reset is released at a falling edge five periods after the ramp, so the
* requests go to the third and fourth rising edges after it
.param trelease={tramp+5*tper}
.param twrite={trelease+2.5*tper}
.param tread={twrite+tper}
.param tstop={tread+tper}
.csparam tramp_value={tramp}
.csparam tstop_value={tstop}
.csparam tmax_value={min(tper/4, 2n)}

* supplies and the reference follow one ramp
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvddd vddd 0 pwl(0 0 {tramp} {vdd})
vvref vref_src 0 pwl(0 0 {tramp} {vref_fraction*vdd})
rvref vref_src vref 1k

* the clock comes from a supply that is already up, so the sequencer's clock
* input switches through the whole ramp
vclk clk_src 0 pulse(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
rclk clk_src clk 200
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+tedge} {vdd})
rrst rst_src rst_n 500

* a write of 0101 to row 9, word 2, then its read, each request set at the falling edge before its edge
ven en_src 0 pwl(0 0 {twrite-tper/2} 0 {twrite-tper/2+tedge} {vdd} {tread+tper/2} {vdd} {tread+tper/2+tedge} 0)
vwe we_src 0 pwl(0 0 {twrite-tper/2} 0 {twrite-tper/2+tedge} {vdd} {tread-tper/2} {vdd} {tread-tper/2+tedge} 0)
vaddr1 addr1_src 0 pwl(0 0 {twrite-tper/2} 0 {twrite-tper/2+tedge} {vdd})
vaddr2 addr2_src 0 pwl(0 0 {twrite-tper/2} 0 {twrite-tper/2+tedge} {vdd})
vaddr5 addr5_src 0 pwl(0 0 {twrite-tper/2} 0 {twrite-tper/2+tedge} {vdd})
vdin0 din0_src 0 pwl(0 0 {twrite-tper/2} 0 {twrite-tper/2+tedge} {vdd})
vdin2 din2_src 0 pwl(0 0 {twrite-tper/2} 0 {twrite-tper/2+tedge} {vdd})
ren en_src en 500
rwe we_src we 500
raddr0 0 addr0 500
raddr1 addr1_src addr1 500
raddr2 addr2_src addr2 500
raddr3 0 addr3 500
raddr4 0 addr4 500
raddr5 addr5_src addr5 500
rdin0 din0_src din0 500
rdin1 0 din1 500
rdin2 din2_src din2 500
rdin3 0 din3 500

xdut clk rst_n en we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ dout0 dout1 dout2 dout3 vref vdd vddd 0 honbit_macro
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f

.include spice/honbit_tile4x4.sp
.include spice/honbit_array.sp
.include spice/honbit_columns.sp
.include spice/honbit_core.sp
.include spice/honbit_macro.sp
.include build/seq/honbit_seq_routed.spice

* read data just before the edge after the read, and the written cells (xt2c.q12
* holds bit c of word 2 in row 9) at the end
.meas tran rd00_b0_e1 find v(dout0) at={tread+tper-tedge}
.meas tran rd00_b1_e0 find v(dout1) at={tread+tper-tedge}
.meas tran rd00_b2_e1 find v(dout2) at={tread+tper-tedge}
.meas tran rd00_b3_e0 find v(dout3) at={tread+tper-tedge}
.meas tran q09_02_e1 find v(xdut.xcore.xarray.xt20.q12) at={tstop-tedge}
.meas tran q09_06_e0 find v(xdut.xcore.xarray.xt21.q12) at={tstop-tedge}
.meas tran q09_10_e1 find v(xdut.xcore.xarray.xt22.q12) at={tstop-tedge}
.meas tran q09_14_e0 find v(xdut.xcore.xarray.xt23.q12) at={tstop-tedge}
.meas tran supply find v(vdd) at={tstop-tedge}

.save v(vdd) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(xdut.xcore.xarray.xt20.q12) v(xdut.xcore.xarray.xt21.q12) v(xdut.xcore.xarray.xt22.q12) v(xdut.xcore.xarray.xt23.q12)
+ v(xdut.xcore.wlr0) v(xdut.xcore.wlr1) v(xdut.xcore.wlr2) v(xdut.xcore.wlr3) v(xdut.xcore.wlr4) v(xdut.xcore.wlr5) v(xdut.xcore.wlr6) v(xdut.xcore.wlr7)
+ v(xdut.xcore.wlr8) v(xdut.xcore.wlr9) v(xdut.xcore.wlr10) v(xdut.xcore.wlr11) v(xdut.xcore.wlr12) v(xdut.xcore.wlr13) v(xdut.xcore.wlr14) v(xdut.xcore.wlr15)
+ v(xdut.xcore.rwlr0) v(xdut.xcore.rwlr1) v(xdut.xcore.rwlr2) v(xdut.xcore.rwlr3) v(xdut.xcore.rwlr4) v(xdut.xcore.rwlr5) v(xdut.xcore.rwlr6) v(xdut.xcore.rwlr7)
+ v(xdut.xcore.rwlr8) v(xdut.xcore.rwlr9) v(xdut.xcore.rwlr10) v(xdut.xcore.rwlr11) v(xdut.xcore.rwlr12) v(xdut.xcore.rwlr13) v(xdut.xcore.rwlr14) v(xdut.xcore.rwlr15)
+ v(xdut.xcore.wwlc0) v(xdut.xcore.wwlc1) v(xdut.xcore.wwlc2) v(xdut.xcore.wwlc3) v(xdut.xcore.wwlc4) v(xdut.xcore.wwlc5) v(xdut.xcore.wwlc6) v(xdut.xcore.wwlc7)
+ v(xdut.xcore.wwlc8) v(xdut.xcore.wwlc9) v(xdut.xcore.wwlc10) v(xdut.xcore.wwlc11) v(xdut.xcore.wwlc12) v(xdut.xcore.wwlc13) v(xdut.xcore.wwlc14) v(xdut.xcore.wwlc15)
+ v(xdut.xcore.bl0) v(xdut.xcore.bl1) v(xdut.xcore.bl2) v(xdut.xcore.bl3) v(xdut.xcore.bl4) v(xdut.xcore.bl5) v(xdut.xcore.bl6) v(xdut.xcore.bl7)
+ v(xdut.xcore.bl8) v(xdut.xcore.bl9) v(xdut.xcore.bl10) v(xdut.xcore.bl11) v(xdut.xcore.bl12) v(xdut.xcore.bl13) v(xdut.xcore.bl14) v(xdut.xcore.bl15)

.control
tran 1n $&tstop_value 0 $&tmax_value uic

* word lines over the ramp, against ground; a run that stopped early or a
* measure that fails leaves complete at 0, and then no figure is printed
let last = length(time) - 1
let complete = time[last] > $&tstop_value - 1e-12
let glitch = 0
foreach line wlr0 wlr1 wlr2 wlr3 wlr4 wlr5 wlr6 wlr7 wlr8 wlr9 wlr10 wlr11 wlr12 wlr13 wlr14 wlr15 rwlr0 rwlr1 rwlr2 rwlr3 rwlr4 rwlr5 rwlr6 rwlr7 rwlr8 rwlr9 rwlr10 rwlr11 rwlr12 rwlr13 rwlr14 rwlr15 wwlc0 wwlc1 wwlc2 wwlc3 wwlc4 wwlc5 wwlc6 wwlc7 wwlc8 wwlc9 wwlc10 wwlc11 wwlc12 wwlc13 wwlc14 wwlc15
  let peak = -1
  meas tran peak max v(xdut.xcore.$line) from=0 to=$&tramp_value
  if peak < 0
    let complete = 0
  end
  if peak > glitch
    let glitch = peak
  end
end

* bitlines below the supply from where it passes 0.5 V, as the precharge PMOS
* begin to conduct, to the end of the ramp
let tprecharge = -1
meas tran tprecharge when v(vdd)=0.5 rise=1
if tprecharge < 0
  let complete = 0
  let tprecharge = 0
end
let droop = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let fall = v(vdd) - v(xdut.xcore.bl$column)
  let worst = -1
  meas tran worst max fall from=$&tprecharge to=$&tramp_value
  if worst < -0.5
    let complete = 0
  end
  if worst > droop
    let droop = worst
  end
end

if complete > 0
  let wordline_glitch_mv = glitch * 1000
  let bitline_droop_mv = droop * 1000
  print wordline_glitch_mv bitline_droop_mv
else
  echo "powerup: a measure of the ramp failed, so neither ramp figure is printed"
end
.endc
.end
