* honbit model column: the critical column 15 as in the read bench, its bitline load, read current and sense amplifier

.option reltol=1e-3 klu

.param tper={vdd > 1.0 ? 8n : 40n}
.param tedge=100p
.param vref_fraction=0.8
.param tstart={vdd > 1.0 ? 20n : 100n}
.param tstop={tstart+5*tper}
.csparam tstop_value={tstop}

* the sense amplifiers fire tfire after RGND falls, and vtrip is the replica's fall at its
* trip point; the read phases are long so that a weak read port still reaches it
.param tfire={0.3*tper}
.param vtrip=0.5

* strobes of one phase, from its start
.param trel={tper/16}
.param trgnd={tper/8}
.param tend={0.8*tper}
.param itest={4u*vdd}
.param ttest=1n

* supplies
vvdd vdd 0 {vdd}
vvref vref_src 0 {vref_fraction*vdd}
rvref vref_src vref 1k

* phase 1 bitline load, phase 2 read of row 14 (1), phase 3 read of row 15 (0), phase 4 row 14 again
.param t1={tstart+tper}
.param t2={tstart+2*tper}
.param t3={tstart+3*tper}
.param t4={tstart+4*tper}
vword word_src 0 pwl(0 0
+ {t1} 0 {t1+tedge} {vdd} {t1+tend+trgnd} {vdd} {t1+tend+trgnd+tedge} 0
+ {t2} 0 {t2+tedge} {vdd} {t2+tend+trgnd} {vdd} {t2+tend+trgnd+tedge} 0
+ {t3} 0 {t3+tedge} {vdd} {t3+tend+trgnd} {vdd} {t3+tend+trgnd+tedge} 0
+ {t4} 0 {t4+tedge} {vdd} {t4+tend+trgnd} {vdd} {t4+tend+trgnd+tedge} 0)
vwwlen wwlen_src 0 pwl(0 0
+ {t1} 0 {t1+tedge} {vdd} {t1+tend+trgnd} {vdd} {t1+tend+trgnd+tedge} 0
+ {t2} 0 {t2+tedge} {vdd} {t2+tend+trgnd} {vdd} {t2+tend+trgnd+tedge} 0
+ {t3} 0 {t3+tedge} {vdd} {t3+tend+trgnd} {vdd} {t3+tend+trgnd+tedge} 0
+ {t4} 0 {t4+tedge} {vdd} {t4+tend+trgnd} {vdd} {t4+tend+trgnd+tedge} 0)
vrel rel_src 0 pwl(0 0
+ {t1+trel} 0 {t1+trel+tedge} {vdd} {t1+tend+trel} {vdd} {t1+tend+trel+tedge} 0
+ {t2+trel} 0 {t2+trel+tedge} {vdd} {t2+tend+trel} {vdd} {t2+tend+trel+tedge} 0
+ {t3+trel} 0 {t3+trel+tedge} {vdd} {t3+tend+trel} {vdd} {t3+tend+trel+tedge} 0
+ {t4+trel} 0 {t4+trel+tedge} {vdd} {t4+tend+trel} {vdd} {t4+tend+trel+tedge} 0)
vrgnden rgnden_src 0 pwl(0 0
+ {t2+trgnd} 0 {t2+trgnd+tedge} {vdd} {t2+tend} {vdd} {t2+tend+tedge} 0
+ {t3+trgnd} 0 {t3+trgnd+tedge} {vdd} {t3+tend} {vdd} {t3+tend+tedge} 0
+ {t4+trgnd} 0 {t4+trgnd+tedge} {vdd} {t4+tend} {vdd} {t4+tend+tedge} 0)
vrwlen rwlen_src 0 pwl(0 0
+ {t2} 0 {t2+tedge} {vdd} {t2+tend} {vdd} {t2+tend+tedge} 0
+ {t3} 0 {t3+tedge} {vdd} {t3+tend} {vdd} {t3+tend+tedge} 0
+ {t4} 0 {t4+tedge} {vdd} {t4+tend} {vdd} {t4+tend+tedge} 0)
vrow14 row14_src 0 pwl(0 0
+ {t2-tedge} 0 {t2} {vdd} {t2+tend+trgnd} {vdd} {t2+tend+trgnd+tedge} 0
+ {t4-tedge} 0 {t4} {vdd} {t4+tend+trgnd} {vdd} {t4+tend+trgnd+tedge} 0)
vrow15 row15_src 0 pwl(0 0
+ {t3-tedge} 0 {t3} {vdd} {t3+tend+trgnd} {vdd} {t3+tend+trgnd+tedge} 0)
vsaen saen_src 0 pwl(0 0
+ {t2+trgnd+tfire} 0 {t2+trgnd+tfire+tedge} {vdd} {t2+tend+trel} {vdd} {t2+tend+trel+tedge} 0
+ {t3+trgnd+tfire} 0 {t3+trgnd+tfire+tedge} {vdd} {t3+tend+trel} {vdd} {t3+tend+trel+tedge} 0
+ {t4+trgnd+tfire} 0 {t4+trgnd+tfire+tedge} {vdd} {t4+tend+trel} {vdd} {t4+tend+trel+tedge} 0)
rword word_src word_sel3 500
rwwlen wwlen_src wwlen 200
rrel rel_src rel 200
rrgnden rgnden_src rgnden 200
rrwlen rwlen_src rwlen 200
rrow14 row14_src row_sel14 500
rrow15 row15_src row_sel15 500
rsaen saen_src saen 100

* known charge out of the released bitline in phase 1
itest bl15_test 0 pulse(0 {itest} {t1+trgnd} 50p 50p {ttest} {5*tper})
vtest bl15 bl15_test 0

* rows 14 and 15 on their drivers, the other rows idle
xrow14 row_sel14 0 rwlen wl14 rwl14 vdd vdd 0 honbit_rowdrv
xrow15 row_sel15 0 rwlen wl15 rwl15 vdd vdd 0 honbit_rowdrv
xwlload14 wl14 0 cparasitic c=31.2f
xrwlload14 rwl14 0 cparasitic c=18f
xwlload15 wl15 0 cparasitic c=31.2f
xrwlload15 rwl15 0 cparasitic c=18f

* periphery of columns 12 to 15, column 15 selected
xcol12 0 wwlen rgnden wwl12 rgnd12 vdd 0 honbit_coldrv
xcol13 0 wwlen rgnden wwl13 rgnd13 vdd 0 honbit_coldrv
xcol14 0 wwlen rgnden wwl14 rgnd14 vdd 0 honbit_coldrv
xcol15 word_sel3 wwlen rgnden wwl15 rgnd15 vdd 0 honbit_coldrv
xwdrv12 0 0 0 bl12 blb12 vdd 0 honbit_wdrv
xwdrv13 0 0 0 bl13 blb13 vdd 0 honbit_wdrv
xwdrv14 0 0 0 bl14 blb14 vdd 0 honbit_wdrv
xwdrv15 0 word_sel3 0 bl15 blb15 vdd 0 honbit_wdrv
xpchg12 0 rel 0 bl12 blb12 vdd 0 honbit_pchg
xpchg13 0 rel 0 bl13 blb13 vdd 0 honbit_pchg
xpchg14 0 rel 0 bl14 blb14 vdd 0 honbit_pchg
xpchg15 word_sel3 rel 0 bl15 blb15 vdd 0 honbit_pchg

* the read bench's column: the tile in rows 12 to 15 and 12 cells below it
xtile bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 wwl12 wwl13 wwl14 wwl15
+ rgnd12 rgnd13 rgnd14 rgnd15 0 0 wl14 wl15 0 0 rwl14 rwl15 vdd 0 honbit_tile4x4
xc0 bl15 blb15 0 wwl15 0 rgnd15 q0 qb0 vdd 0 honbit_cell12t
xc1 bl15 blb15 0 wwl15 0 rgnd15 q1 qb1 vdd 0 honbit_cell12t
xc2 bl15 blb15 0 wwl15 0 rgnd15 q2 qb2 vdd 0 honbit_cell12t
xc3 bl15 blb15 0 wwl15 0 rgnd15 q3 qb3 vdd 0 honbit_cell12t
xc4 bl15 blb15 0 wwl15 0 rgnd15 q4 qb4 vdd 0 honbit_cell12t
xc5 bl15 blb15 0 wwl15 0 rgnd15 q5 qb5 vdd 0 honbit_cell12t
xc6 bl15 blb15 0 wwl15 0 rgnd15 q6 qb6 vdd 0 honbit_cell12t
xc7 bl15 blb15 0 wwl15 0 rgnd15 q7 qb7 vdd 0 honbit_cell12t
xc8 bl15 blb15 0 wwl15 0 rgnd15 q8 qb8 vdd 0 honbit_cell12t
xc9 bl15 blb15 0 wwl15 0 rgnd15 q9 qb9 vdd 0 honbit_cell12t
xc10 bl15 blb15 0 wwl15 0 rgnd15 q10 qb10 vdd 0 honbit_cell12t
xc11 bl15 blb15 0 wwl15 0 rgnd15 q11 qb11 vdd 0 honbit_cell12t
xblbload12 blb12 0 cparasitic c=15.6f
xblbload13 blb13 0 cparasitic c=15.6f
xblbload14 blb14 0 cparasitic c=15.6f
xblload12 bl12 0 cparasitic c=21.6f
xblload13 bl13 0 cparasitic c=21.6f
xblload14 bl14 0 cparasitic c=21.6f
xwwlload12 wwl12 0 cparasitic c=28.8f
xwwlload13 wwl13 0 cparasitic c=28.8f
xwwlload14 wwl14 0 cparasitic c=28.8f
xrgndload12 rgnd12 0 cparasitic c=9f
xrgndload13 rgnd13 0 cparasitic c=9f
xrgndload14 rgnd14 0 cparasitic c=9f

* one cell held through its probe ports, for the leakage of a cell in hold; its current comes
* from the operating point, because the stacked nodes of a cell take microseconds to settle
* after a transient start
vleak leak 0 {vdd}
vleakq leakq 0 {vdd}
vleakqb leakqb 0 0
xleak leak leak 0 0 0 leak leakq leakqb leak 0 honbit_cell12t

xsa3 bl12 bl13 bl14 bl15 vref 0 0 0 word_sel3 saen dout3 done3 vdd 0 honbit_sa
xcref vref 0 cap_cmim w=11.5u l=11.5u
cdout3 dout3 0 10f

* checkerboard in column 15 below the tile; row 14 holds 1 and row 15 holds 0
.ic v(q0)={1*vdd} v(qb0)={0*vdd} v(q1)={0*vdd} v(qb1)={1*vdd}
.ic v(q2)={1*vdd} v(qb2)={0*vdd} v(q3)={0*vdd} v(qb3)={1*vdd}
.ic v(q4)={1*vdd} v(qb4)={0*vdd} v(q5)={0*vdd} v(qb5)={1*vdd}
.ic v(q6)={1*vdd} v(qb6)={0*vdd} v(q7)={0*vdd} v(qb7)={1*vdd}
.ic v(q8)={1*vdd} v(qb8)={0*vdd} v(q9)={0*vdd} v(qb9)={1*vdd}
.ic v(q10)={1*vdd} v(qb10)={0*vdd} v(q11)={0*vdd} v(qb11)={1*vdd}
.ic v(xtile.q03)={1*vdd} v(xtile.qb03)={0*vdd} v(xtile.q13)={0*vdd} v(xtile.qb13)={1*vdd}
.ic v(xtile.q23)={1*vdd} v(xtile.qb23)={0*vdd} v(xtile.q33)={0*vdd} v(xtile.qb33)={1*vdd}

.save v(bl15) v(rgnd15) v(saen) v(dout3) i(vtest) i(vleak) i(vleakq) v(vdd)
.meas tran q_test integ i(vtest) from={t1+trgnd-0.2n} to={t1+trgnd+ttest+0.5n}
.meas tran v_before find v(bl15) at={t1+trgnd-0.2n}
.meas tran v_after find v(bl15) at={t1+trgnd+ttest+0.5n}
.meas tran t_discharge trig v(rgnd15) val={vdd/2} td={t3} fall=1 targ v(saen) val={vdd/2} td={t3} rise=1
.meas tran t_trip trig v(rgnd15) val={vdd/2} td={t3} fall=1 targ v(bl15) val={vdd-vtrip} td={t3} fall=1
.meas tran v_start find v(bl15) when v(rgnd15)={vdd/2} td={t3} fall=1
.meas tran v_sense find v(bl15) when v(saen)={vdd/2} td={t3} rise=1
.meas tran t_sense0 trig v(saen) val={vdd/2} td={t3} rise=1 targ v(dout3) val={vdd/2} td={t3} fall=1
.meas tran t_sense1 trig v(saen) val={vdd/2} td={t4} rise=1 targ v(dout3) val={vdd/2} td={t4} rise=1
.meas tran supply find v(vdd) at={t1}

.control
op
let leak = -(i(vleak) + i(vleakq))
echo "i_cell = $&leak"
tran 1n $&tstop_value uic
.endc
.end
