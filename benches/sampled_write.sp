* honbit sampled write: the critical column 15 with its drivers, timer and write driver under mismatch

* a write of 0 into a 1 and of 1 into a 0 at the two edges after reset, through the timer's own
* pulse; the idle drivers load every strobe

* chgtol is lowered because at 0.75 V the timer's latches move only a few fC, below the
* default 10 fC, and a step across their regeneration can diverge to NaN
.option reltol=1e-3 chgtol=1e-15 klu
.option method=trap

.param tper={vdd > 1.0 ? 8n : 40n}
.param tedge=100p
.param vref_fraction=0.8
.param tq={vdd > 1.0 ? 150p : 1.2n}
.param tstop={3*tper}
.csparam tstop_value={tstop}

* supplies
vvdd vdd 0 {vdd}
vvref vref_src 0 {vref_fraction*vdd}
rvref vref_src vref 1k
vvss vss_src 0 0

* writes of rows 14 and 15 of word 3 at the edges at tper and 2*tper; the selects change tq
* after each edge, as the sequencer's registers do
vclk clk_src 0 pulse(0 {vdd} {tper} {tedge} {tedge} {tper/2-tedge} {tper})
rclk clk_src clk 200
vrequest request_src 0 pwl(0 0 {0.5*tper} 0 {0.5*tper+tedge} {vdd} {2.5*tper} {vdd} {2.5*tper+tedge} 0)
rrequest request_src request 500
vreset reset_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rreset reset_src reset 500
vfirst first_src 0 pwl(0 0 {tper+tq} 0 {tper+tq+tedge} {vdd} {2*tper+tq} {vdd} {2*tper+tq+tedge} 0)
vsecond second_src 0 pwl(0 0 {2*tper+tq} 0 {2*tper+tq+tedge} {vdd} {3*tper+tq} {vdd} {3*tper+tq+tedge} 0)
vword word_src 0 pwl(0 0 {tper+tq} 0 {tper+tq+tedge} {vdd} {3*tper+tq} {vdd} {3*tper+tq+tedge} 0)
rrow14 first_src row_sel14 500
rrow15 second_src row_sel15 500
rrowidle vss_src row_sel_idle 500
rword3 word_src word_sel3 500
rwordidle vss_src word_sel_idle 500

* wdata is 0 for the write of row 14 and 1 for the write of row 15
rdata second_src wdata 500

* the sequencer's access register and its write levels, through the kit cells that the
* synthesised sequencer uses for them; its write register holds 1 throughout
xstart start clk request clear_n vdd 0 sg13g2_dfrbpq_1
xclear clear_n done reset vdd 0 sg13g2_nor2_1
xwl wl_level start vdd vdd 0 sg13g2_and2_1
xwwl wwl_level start vdd 0 sg13g2_buf_1
xrgnd rgnd_level vdd start vdd 0 sg13g2_nand2b_1
xrwl rwl_level rgnd_level vdd 0 sg13g2_inv_1
xsae sae_level rwl_level vdd 0 sg13g2_buf_1
xpre pre_level start vdd 0 sg13g2_inv_1

xtimer start wl_level wwl_level rwl_level rgnd_level pre_level sae_level vss_src vss_src vss_src done3
+ wlen rwlen rgnden wwlen rel relw saen done vdd 0 honbit_timer

.include benches/column15.sp

* the sense amplifier of bit 3 loads the bitline. Those of bits 0 to 2 see idle bitlines and
* load only saen, which a write never raises, so they are left out to save time, and their
* done is held low, as their latches hold it while saen is low
xsa3 vdd vdd vdd bl vref vss_src vss_src vss_src word_sel3 saen dout done3 vdd 0 honbit_sa
xcref vref 0 cap_cmim w=11.5u l=11.5u
cdout dout 0 10f

* row 14 holds 1 and row 15 holds 0, the rest of the column a checkerboard
.ic v(q0)={1*vdd} v(qb0)={0*vdd} v(q1)={0*vdd} v(qb1)={1*vdd}
.ic v(q2)={1*vdd} v(qb2)={0*vdd} v(q3)={0*vdd} v(qb3)={1*vdd}
.ic v(q4)={1*vdd} v(qb4)={0*vdd} v(q5)={0*vdd} v(qb5)={1*vdd}
.ic v(q6)={1*vdd} v(qb6)={0*vdd} v(q7)={0*vdd} v(qb7)={1*vdd}
.ic v(q8)={1*vdd} v(qb8)={0*vdd} v(q9)={0*vdd} v(qb9)={1*vdd}
.ic v(q10)={1*vdd} v(qb10)={0*vdd} v(q11)={0*vdd} v(qb11)={1*vdd}
.ic v(q12)={1*vdd} v(qb12)={0*vdd} v(q13)={0*vdd} v(qb13)={1*vdd}
.ic v(q14)={1*vdd} v(qb14)={0*vdd} v(q15)={0*vdd} v(qb15)={1*vdd}

* every cell of the column just before the next edge, after each write (a1, a2)
.save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(bl) v(blb) v(wl14) v(wl15) v(wwl) v(done)
.meas tran q0_15_e1_a1 find v(q0) at={2*tper-tedge}
.meas tran q1_15_e0_a1 find v(q1) at={2*tper-tedge}
.meas tran q2_15_e1_a1 find v(q2) at={2*tper-tedge}
.meas tran q3_15_e0_a1 find v(q3) at={2*tper-tedge}
.meas tran q4_15_e1_a1 find v(q4) at={2*tper-tedge}
.meas tran q5_15_e0_a1 find v(q5) at={2*tper-tedge}
.meas tran q6_15_e1_a1 find v(q6) at={2*tper-tedge}
.meas tran q7_15_e0_a1 find v(q7) at={2*tper-tedge}
.meas tran q8_15_e1_a1 find v(q8) at={2*tper-tedge}
.meas tran q9_15_e0_a1 find v(q9) at={2*tper-tedge}
.meas tran q10_15_e1_a1 find v(q10) at={2*tper-tedge}
.meas tran q11_15_e0_a1 find v(q11) at={2*tper-tedge}
.meas tran q12_15_e1_a1 find v(q12) at={2*tper-tedge}
.meas tran q13_15_e0_a1 find v(q13) at={2*tper-tedge}
.meas tran q14_15_e0_a1 find v(q14) at={2*tper-tedge}
.meas tran q15_15_e0_a1 find v(q15) at={2*tper-tedge}
.meas tran q0_15_e1_a2 find v(q0) at={3*tper-tedge}
.meas tran q1_15_e0_a2 find v(q1) at={3*tper-tedge}
.meas tran q2_15_e1_a2 find v(q2) at={3*tper-tedge}
.meas tran q3_15_e0_a2 find v(q3) at={3*tper-tedge}
.meas tran q4_15_e1_a2 find v(q4) at={3*tper-tedge}
.meas tran q5_15_e0_a2 find v(q5) at={3*tper-tedge}
.meas tran q6_15_e1_a2 find v(q6) at={3*tper-tedge}
.meas tran q7_15_e0_a2 find v(q7) at={3*tper-tedge}
.meas tran q8_15_e1_a2 find v(q8) at={3*tper-tedge}
.meas tran q9_15_e0_a2 find v(q9) at={3*tper-tedge}
.meas tran q10_15_e1_a2 find v(q10) at={3*tper-tedge}
.meas tran q11_15_e0_a2 find v(q11) at={3*tper-tedge}
.meas tran q12_15_e1_a2 find v(q12) at={3*tper-tedge}
.meas tran q13_15_e0_a2 find v(q13) at={3*tper-tedge}
.meas tran q14_15_e0_a2 find v(q14) at={3*tper-tedge}
.meas tran q15_15_e1_a2 find v(q15) at={3*tper-tedge}
.meas tran supply find v(vdd) at={3*tper-tedge}

* steps of at most 0.5 ns, because a step of about 0.5 ns across the flip of the written cell
* and the regeneration of the timer's latches diverged in 3 of 60 samples with the read's 2 ns
* bound, and in 1 of 30 with 1 ns
.control
tran 1n $&tstop_value 0 0.5n uic
.endc
.end
