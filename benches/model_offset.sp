* honbit model offset: eight sense amplifiers with mismatch, one input ramped past vref

.param vref_fraction=0.8
.param tcycle={vdd > 1.0 ? 2n : 8n}
.param cycles=24
.param settle=4
.param ramp=120m
.param tedge=100p
.param tstop={(settle+cycles+1)*tcycle}
.csparam tstop_value={tstop}

vvdd vdd 0 {vdd}
vvref vref_src 0 {vref_fraction*vdd}

* the input crosses vref from -ramp to +ramp; the amplifiers decide at every rise of sae, and
* the first decisions, still at -ramp, set every dout to 0 after the start
vramp ramp 0 pwl(0 {-ramp} {settle*tcycle} {-ramp} {(settle+cycles+1)*tcycle} {ramp})
vinput input_src 0 pwl(0 {vref_fraction*vdd-ramp} {settle*tcycle} {vref_fraction*vdd-ramp} {(settle+cycles+1)*tcycle} {vref_fraction*vdd+ramp})
vsae sae_src 0 pulse(0 {vdd} {tcycle} {tedge} {tedge} {tcycle/2-tedge} {tcycle})
rsae sae_src sae 100

* each amplifier has its own input and reference, each a bitline's load behind 1 kOhm,
* so that no amplifier's kickback moves another's input
rinput0 input_src input0 1k
xbitline0 input0 0 cparasitic c=45f
rvref0 vref_src vref0 1k
xreference0 vref0 0 cparasitic c=45f
xsa0 vdd vdd vdd input0 vref0 0 0 0 vdd sae dout0 done0 vdd 0 honbit_sa
rinput1 input_src input1 1k
xbitline1 input1 0 cparasitic c=45f
rvref1 vref_src vref1 1k
xreference1 vref1 0 cparasitic c=45f
xsa1 vdd vdd vdd input1 vref1 0 0 0 vdd sae dout1 done1 vdd 0 honbit_sa
rinput2 input_src input2 1k
xbitline2 input2 0 cparasitic c=45f
rvref2 vref_src vref2 1k
xreference2 vref2 0 cparasitic c=45f
xsa2 vdd vdd vdd input2 vref2 0 0 0 vdd sae dout2 done2 vdd 0 honbit_sa
rinput3 input_src input3 1k
xbitline3 input3 0 cparasitic c=45f
rvref3 vref_src vref3 1k
xreference3 vref3 0 cparasitic c=45f
xsa3 vdd vdd vdd input3 vref3 0 0 0 vdd sae dout3 done3 vdd 0 honbit_sa
rinput4 input_src input4 1k
xbitline4 input4 0 cparasitic c=45f
rvref4 vref_src vref4 1k
xreference4 vref4 0 cparasitic c=45f
xsa4 vdd vdd vdd input4 vref4 0 0 0 vdd sae dout4 done4 vdd 0 honbit_sa
rinput5 input_src input5 1k
xbitline5 input5 0 cparasitic c=45f
rvref5 vref_src vref5 1k
xreference5 vref5 0 cparasitic c=45f
xsa5 vdd vdd vdd input5 vref5 0 0 0 vdd sae dout5 done5 vdd 0 honbit_sa
rinput6 input_src input6 1k
xbitline6 input6 0 cparasitic c=45f
rvref6 vref_src vref6 1k
xreference6 vref6 0 cparasitic c=45f
xsa6 vdd vdd vdd input6 vref6 0 0 0 vdd sae dout6 done6 vdd 0 honbit_sa
rinput7 input_src input7 1k
xbitline7 input7 0 cparasitic c=45f
rvref7 vref_src vref7 1k
xreference7 vref7 0 cparasitic c=45f
xsa7 vdd vdd vdd input7 vref7 0 0 0 vdd sae dout7 done7 vdd 0 honbit_sa
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f

* input minus vref when each amplifier first decides 1
.save v(ramp) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.meas tran flip0 find v(ramp) when v(dout0)={vdd/2} td={settle*tcycle} rise=1
.meas tran flip1 find v(ramp) when v(dout1)={vdd/2} td={settle*tcycle} rise=1
.meas tran flip2 find v(ramp) when v(dout2)={vdd/2} td={settle*tcycle} rise=1
.meas tran flip3 find v(ramp) when v(dout3)={vdd/2} td={settle*tcycle} rise=1
.meas tran flip4 find v(ramp) when v(dout4)={vdd/2} td={settle*tcycle} rise=1
.meas tran flip5 find v(ramp) when v(dout5)={vdd/2} td={settle*tcycle} rise=1
.meas tran flip6 find v(ramp) when v(dout6)={vdd/2} td={settle*tcycle} rise=1
.meas tran flip7 find v(ramp) when v(dout7)={vdd/2} td={settle*tcycle} rise=1

.control
tran 1n $&tstop_value uic
.endc
.end
