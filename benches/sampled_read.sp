* honbit sampled read: the critical column 15 with its drivers, timer, replica and sense amplifier under mismatch

* a read of 1 and a read of 0 at the two edges after reset; the idle drivers load every strobe

* chgtol is lowered because at 0.75 V the timer's latches move only a few fC, below the
* default 10 fC, and a step across their regeneration diverged to NaN in one sample at sf_cold
.option reltol=1e-3 chgtol=1e-15 klu
.option method=trap

.param tper={vdd > 1.0 ? 8n : 40n}
.param tedge=100p
.param vref_fraction=0.8
.param tq={vdd > 1.0 ? 150p : 1.2n}
.param tstop={3.5*tper}
.csparam tstop_value={tstop}

* supplies
vvdd vdd 0 {vdd}
vvref vref_src 0 {vref_fraction*vdd}
rvref vref_src vref 1k
vvss vss_src 0 0

* reads of rows 14 and 15 of word 3 at the edges at tper and 2*tper; the selects change tq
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

* din held at 1 against the read of 0 and at 0 against the read of 1
rdata second_src wdata 500

* the sequencer's access register and its read levels, through the kit cells that the
* synthesised sequencer uses for them: start is set at the edge and cleared by reset or
* by the timer's done
xstart start clk request clear_n vdd 0 sg13g2_dfrbpq_1
xclear clear_n done reset vdd 0 sg13g2_nor2_1
xwwl wwl_level start vdd 0 sg13g2_buf_1
xrgnd rgnd_level vss_src start vdd 0 sg13g2_nand2b_1
xrwl rwl_level rgnd_level vdd 0 sg13g2_inv_1
xsae sae_level rwl_level vdd 0 sg13g2_buf_1
xpre pre_level start vdd 0 sg13g2_inv_1

xtimer start vss_src wwl_level rwl_level rgnd_level pre_level sae_level done0 done1 done2 done3
+ wlen rwlen rgnden wwlen rel relw saen done vdd 0 honbit_timer

.include benches/column15.sp

* sense amplifiers; bit 3 reads column 15, the others see idle bitlines
xsa3 vdd vdd vdd bl vref vss_src vss_src vss_src word_sel3 saen dout done3 vdd 0 honbit_sa
xsa0 vdd vdd vdd vdd vref vss_src vss_src vss_src word_sel3 saen dout0 done0 vdd 0 honbit_sa
xsa1 vdd vdd vdd vdd vref vss_src vss_src vss_src word_sel3 saen dout1 done1 vdd 0 honbit_sa
xsa2 vdd vdd vdd vdd vref vss_src vss_src vss_src word_sel3 saen dout2 done2 vdd 0 honbit_sa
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

* dout just before the next edge, and the bitline against vref when saen rises
.save v(dout) v(bl) v(vref) v(saen) v(vdd)
.meas tran rd01_b3_e1 find v(dout) at={2*tper-tedge}
.meas tran rd02_b3_e0 find v(dout) at={3*tper-tedge}
.meas tran bl_1_e1 find v(bl) when v(saen)={vdd/2} td={tper} rise=1
.meas tran vref_1 find v(vref) when v(saen)={vdd/2} td={tper} rise=1
.meas tran bl_2_e0 find v(bl) when v(saen)={vdd/2} td={2*tper} rise=1
.meas tran vref_2 find v(vref) when v(saen)={vdd/2} td={2*tper} rise=1
.meas tran supply find v(vdd) at={3*tper}

.control
tran 1n $&tstop_value 0 2n uic
.endc
.end
