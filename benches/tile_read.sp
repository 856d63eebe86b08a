* honbit tile read: write 0 and 1 into row 0 of the extracted tile, then read both
.param vsup={vdd}
.param tedge=100p

xtile bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wwl0 wwl1 wwl2 wwl3 rgnd0 rgnd1 rgnd2 rgnd3
+ wl0 wl1 wl2 wl3 rwl0 rwl1 rwl2 rwl3 vdd 0 honbit_tile4x4

vdd vdd 0 {vsup}

* the twelve rows of the column outside the tile, as wire load
xcbl0 bl0 0 cparasitic c=25f
xcbl1 bl1 0 cparasitic c=25f
xcblb0 blb0 0 cparasitic c=25f
xcblb1 blb1 0 cparasitic c=25f

* precharge and hold-high of columns 0 and 1; BLB stays held through the read
xpbl0 bl0 pre_bl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpbl1 bl1 pre_bl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpblb0 blb0 pre_blb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpblb1 blb1 pre_blb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* write drivers: BL0 and BLB1 pulled low, so (0,0) takes 0 and (0,1) takes 1
xnbl0 bl0 wr 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xnblb1 blb1 wr 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* columns 2 and 3 idle, held high
rbl2 bl2 vdd 1k
rbl3 bl3 vdd 1k
rblb2 blb2 vdd 1k
rblb3 blb3 vdd 1k

* line drivers, 500 ohm each: write 2-9 ns, read from 12 ns
vpre_bl spre_bl 0 pwl(0 0 2.5n 0 {2.5n+tedge} {vsup} 8.6n {vsup} {8.6n+tedge} 0 12.5n 0 {12.5n+tedge} {vsup})
vpre_blb spre_blb 0 pwl(0 0 2.5n 0 {2.5n+tedge} {vsup} 8.6n {vsup} {8.6n+tedge} 0)
vwr swr 0 pwl(0 0 2.6n 0 {2.6n+tedge} {vsup} 8.5n {vsup} {8.5n+tedge} 0)
vwl0 swl0 0 pwl(0 0 3n 0 {3n+tedge} {vsup} 8n {vsup} {8n+tedge} 0)
vwwl swwl 0 pwl(0 0 2n 0 {2n+tedge} {vsup} 9n {vsup} {9n+tedge} 0 12n 0 {12n+tedge} {vsup})
vrwl0 srwl0 0 pwl(0 0 12n 0 {12n+tedge} {vsup})
vrgnd srgnd 0 pwl(0 {vsup} 12.6n {vsup} {12.6n+tedge} 0)
rpre_bl spre_bl pre_bl 500
rpre_blb spre_blb pre_blb 500
rwr swr wr 500
rwl0 swl0 wl0 500
rwwl0 swwl wwl0 500
rwwl1 swwl wwl1 500
rrwl0 srwl0 rwl0 500
rrgnd0 srgnd rgnd0 500
rrgnd1 srgnd rgnd1 500

* rows 1 to 3 and columns 2 and 3 at hold
rwl1 wl1 0 500
rwl2 wl2 0 500
rwl3 wl3 0 500
rrwl1 rwl1 0 500
rrwl2 rwl2 0 500
rrwl3 rwl3 0 500
rwwl2 wwl2 0 500
rwwl3 wwl3 0 500
rrgnd2 rgnd2 vdd 500
rrgnd3 rgnd3 vdd 500

* start both cells opposite to what is written, so the write must flip them
.ic v(xtile.q00)={vsup} v(xtile.qb00)=0 v(xtile.q01)=0 v(xtile.qb01)={vsup}

.tran 10p 16.2n
.meas tran read_swing_mv find par('1000*(v(bl1)-v(bl0))') at=16.1n
.end
