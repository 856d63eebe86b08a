* honbit write trip point: one row of 16 cells with its real drivers, word 0 written while WL is swept

* every node gets 1 Tohm to ground: the M8/M10 nodes of idle cells have no DC path, and
* without one the operating point of the kit's OSDI models can run into NaN
.option rshunt=1e12

* the write is opened step by step, then the WL level ramps from 0 to VDD with WWL and the
* write drivers on; a ramp of VDD in 160 ns moves WL by under 5 mV/ns, so a cell that
* takes 2 ns to flip is read at most 10 mV late, which understates the trip point
.param tedge=100p
.param tramp=160n
.param tstop={6n+tramp+10n}
.csparam tstop_value={tstop}

* supplies
vvdd vdd 0 {vdd}
vvss vss_src 0 0

* the last stage of the WL driver runs from vwl, so WL follows the ramp once wlen is high
vvwl vwl 0 pwl(0 0 5n 0 {5n+tramp} {vdd})

* strobes in the timer's order for a write: select, WWL, release, line
vselect select_src 0 pwl(0 0 1n 0 {1n+tedge} {vdd})
vwwlen wwlen_src 0 pwl(0 0 2n 0 {2n+tedge} {vdd})
vrelease release_src 0 pwl(0 0 3n 0 {3n+tedge} {vdd})
vline line_src 0 pwl(0 0 4n 0 {4n+tedge} {vdd})
rrowsel select_src row_sel 500
rwordsel select_src word_sel0 500
rwwlen wwlen_src wwlen 200
rrel release_src rel 200
rrelw release_src relw 200
rwlen line_src wlen 200

* idle selects and the read strobes of a write
rsel1 vss_src word_sel1 500
rsel2 vss_src word_sel2 500
rsel3 vss_src word_sel3 500
rrwlen vss_src rwlen 200
rrgnden vss_src rgnden 200

* write data 0101: bits 0 and 2 written to 1, bits 1 and 3 to 0
rdata0 select_src wdata0 500
rdata1 vss_src wdata1 500
rdata2 select_src wdata2 500
rdata3 vss_src wdata3 500

xrow row_sel wlen rwlen wl rwl vdd vwl 0 honbit_rowdrv

* input stages of the other 15 row drivers, idle, on wlen and rwlen: each strobe sees
* 15 PMOS of 1 um with source and drain at VDD and 15 NMOS of 1.2 um
xwlenp vdd wlen vdd vdd sg13_lv_pmos w=15u l=0.13u ng=15
xwlenn 0 wlen 0 0 sg13_lv_nmos w=18u l=0.13u ng=15
xrwlenp vdd rwlen vdd vdd sg13_lv_pmos w=15u l=0.13u ng=15
xrwlenn 0 rwlen 0 0 sg13_lv_nmos w=18u l=0.13u ng=15

* the row, word w in columns w, w+4, w+8, w+12
xc0 bl0 blb0 wl wwl0 rwl rgnd0 q0 qb0 vdd 0 honbit_cell12t
xc1 bl1 blb1 wl wwl1 rwl rgnd1 q1 qb1 vdd 0 honbit_cell12t
xc2 bl2 blb2 wl wwl2 rwl rgnd2 q2 qb2 vdd 0 honbit_cell12t
xc3 bl3 blb3 wl wwl3 rwl rgnd3 q3 qb3 vdd 0 honbit_cell12t
xc4 bl4 blb4 wl wwl4 rwl rgnd4 q4 qb4 vdd 0 honbit_cell12t
xc5 bl5 blb5 wl wwl5 rwl rgnd5 q5 qb5 vdd 0 honbit_cell12t
xc6 bl6 blb6 wl wwl6 rwl rgnd6 q6 qb6 vdd 0 honbit_cell12t
xc7 bl7 blb7 wl wwl7 rwl rgnd7 q7 qb7 vdd 0 honbit_cell12t
xc8 bl8 blb8 wl wwl8 rwl rgnd8 q8 qb8 vdd 0 honbit_cell12t
xc9 bl9 blb9 wl wwl9 rwl rgnd9 q9 qb9 vdd 0 honbit_cell12t
xc10 bl10 blb10 wl wwl10 rwl rgnd10 q10 qb10 vdd 0 honbit_cell12t
xc11 bl11 blb11 wl wwl11 rwl rgnd11 q11 qb11 vdd 0 honbit_cell12t
xc12 bl12 blb12 wl wwl12 rwl rgnd12 q12 qb12 vdd 0 honbit_cell12t
xc13 bl13 blb13 wl wwl13 rwl rgnd13 q13 qb13 vdd 0 honbit_cell12t
xc14 bl14 blb14 wl wwl14 rwl rgnd14 q14 qb14 vdd 0 honbit_cell12t
xc15 bl15 blb15 wl wwl15 rwl rgnd15 q15 qb15 vdd 0 honbit_cell12t

* column periphery
xcolumns
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rgnd0 rgnd1 rgnd2 rgnd3 rgnd4 rgnd5 rgnd6 rgnd7 rgnd8 rgnd9 rgnd10 rgnd11 rgnd12 rgnd13 rgnd14 rgnd15
+ word_sel0 word_sel1 word_sel2 word_sel3 wdata0 wdata1 wdata2 wdata3
+ wwlen rgnden wlen rel relw vdd 0 honbit_columns

* the other 15 rows of each column, as bitline load
xload0 bl0 0 cparasitic c=22f
xload1 bl1 0 cparasitic c=22f
xload2 bl2 0 cparasitic c=22f
xload3 bl3 0 cparasitic c=22f
xload4 bl4 0 cparasitic c=22f
xload5 bl5 0 cparasitic c=22f
xload6 bl6 0 cparasitic c=22f
xload7 bl7 0 cparasitic c=22f
xload8 bl8 0 cparasitic c=22f
xload9 bl9 0 cparasitic c=22f
xload10 bl10 0 cparasitic c=22f
xload11 bl11 0 cparasitic c=22f
xload12 bl12 0 cparasitic c=22f
xload13 bl13 0 cparasitic c=22f
xload14 bl14 0 cparasitic c=22f
xload15 bl15 0 cparasitic c=22f
xloadb0 blb0 0 cparasitic c=15f
xloadb1 blb1 0 cparasitic c=15f
xloadb2 blb2 0 cparasitic c=15f
xloadb3 blb3 0 cparasitic c=15f
xloadb4 blb4 0 cparasitic c=15f
xloadb5 blb5 0 cparasitic c=15f
xloadb6 blb6 0 cparasitic c=15f
xloadb7 blb7 0 cparasitic c=15f
xloadb8 blb8 0 cparasitic c=15f
xloadb9 blb9 0 cparasitic c=15f
xloadb10 blb10 0 cparasitic c=15f
xloadb11 blb11 0 cparasitic c=15f
xloadb12 blb12 0 cparasitic c=15f
xloadb13 blb13 0 cparasitic c=15f
xloadb14 blb14 0 cparasitic c=15f
xloadb15 blb15 0 cparasitic c=15f

* written cells start with the opposite data, their neighbours with a checkerboard
.ic v(q0)=0 v(qb0)={vdd} v(q4)={vdd} v(qb4)=0 v(q8)=0 v(qb8)={vdd} v(q12)={vdd} v(qb12)=0
.ic v(q1)={vdd} v(qb1)=0 v(q2)=0 v(qb2)={vdd} v(q3)={vdd} v(qb3)=0
.ic v(q5)=0 v(qb5)={vdd} v(q6)={vdd} v(qb6)=0 v(q7)=0 v(qb7)={vdd}
.ic v(q9)={vdd} v(qb9)=0 v(q10)=0 v(qb10)={vdd} v(q11)={vdd} v(qb11)=0
.ic v(q13)=0 v(qb13)={vdd} v(q14)={vdd} v(qb14)=0 v(q15)=0 v(qb15)={vdd}

.include spice/honbit_columns.sp

* the WL level at which each written cell flips is read from this waveform by honbit.wtp
.control
set num_threads=1
save v(wl) v(q0) v(q4) v(q8) v(q12)
tran 1n $&tstop_value
wrdata wtp.dat v(wl) v(q0) v(q4) v(q8) v(q12)
.endc
.end
