* honbit column periphery: column drivers, write drivers and precharge of all 16 columns
* column c holds bit c/4 of word c%4
.subckt honbit_columns
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wwlc0 wwlc1 wwlc2 wwlc3 wwlc4 wwlc5 wwlc6 wwlc7 wwlc8 wwlc9 wwlc10 wwlc11 wwlc12 wwlc13 wwlc14 wwlc15
+ rgndc0 rgndc1 rgndc2 rgndc3 rgndc4 rgndc5 rgndc6 rgndc7 rgndc8 rgndc9 rgndc10 rgndc11 rgndc12 rgndc13 rgndc14 rgndc15
+ word_sel0 word_sel1 word_sel2 word_sel3 wdata0 wdata1 wdata2 wdata3
+ wwlen rgnden wlen rel relw vdd vss

* column drivers
xcol0 word_sel0 wwlen rgnden wwlc0 rgndc0 vdd vss honbit_coldrv
xcol1 word_sel1 wwlen rgnden wwlc1 rgndc1 vdd vss honbit_coldrv
xcol2 word_sel2 wwlen rgnden wwlc2 rgndc2 vdd vss honbit_coldrv
xcol3 word_sel3 wwlen rgnden wwlc3 rgndc3 vdd vss honbit_coldrv
xcol4 word_sel0 wwlen rgnden wwlc4 rgndc4 vdd vss honbit_coldrv
xcol5 word_sel1 wwlen rgnden wwlc5 rgndc5 vdd vss honbit_coldrv
xcol6 word_sel2 wwlen rgnden wwlc6 rgndc6 vdd vss honbit_coldrv
xcol7 word_sel3 wwlen rgnden wwlc7 rgndc7 vdd vss honbit_coldrv
xcol8 word_sel0 wwlen rgnden wwlc8 rgndc8 vdd vss honbit_coldrv
xcol9 word_sel1 wwlen rgnden wwlc9 rgndc9 vdd vss honbit_coldrv
xcol10 word_sel2 wwlen rgnden wwlc10 rgndc10 vdd vss honbit_coldrv
xcol11 word_sel3 wwlen rgnden wwlc11 rgndc11 vdd vss honbit_coldrv
xcol12 word_sel0 wwlen rgnden wwlc12 rgndc12 vdd vss honbit_coldrv
xcol13 word_sel1 wwlen rgnden wwlc13 rgndc13 vdd vss honbit_coldrv
xcol14 word_sel2 wwlen rgnden wwlc14 rgndc14 vdd vss honbit_coldrv
xcol15 word_sel3 wwlen rgnden wwlc15 rgndc15 vdd vss honbit_coldrv

* write drivers
xwdrv0 wdata0 word_sel0 wlen bl0 blb0 vdd vss honbit_wdrv
xwdrv1 wdata0 word_sel1 wlen bl1 blb1 vdd vss honbit_wdrv
xwdrv2 wdata0 word_sel2 wlen bl2 blb2 vdd vss honbit_wdrv
xwdrv3 wdata0 word_sel3 wlen bl3 blb3 vdd vss honbit_wdrv
xwdrv4 wdata1 word_sel0 wlen bl4 blb4 vdd vss honbit_wdrv
xwdrv5 wdata1 word_sel1 wlen bl5 blb5 vdd vss honbit_wdrv
xwdrv6 wdata1 word_sel2 wlen bl6 blb6 vdd vss honbit_wdrv
xwdrv7 wdata1 word_sel3 wlen bl7 blb7 vdd vss honbit_wdrv
xwdrv8 wdata2 word_sel0 wlen bl8 blb8 vdd vss honbit_wdrv
xwdrv9 wdata2 word_sel1 wlen bl9 blb9 vdd vss honbit_wdrv
xwdrv10 wdata2 word_sel2 wlen bl10 blb10 vdd vss honbit_wdrv
xwdrv11 wdata2 word_sel3 wlen bl11 blb11 vdd vss honbit_wdrv
xwdrv12 wdata3 word_sel0 wlen bl12 blb12 vdd vss honbit_wdrv
xwdrv13 wdata3 word_sel1 wlen bl13 blb13 vdd vss honbit_wdrv
xwdrv14 wdata3 word_sel2 wlen bl14 blb14 vdd vss honbit_wdrv
xwdrv15 wdata3 word_sel3 wlen bl15 blb15 vdd vss honbit_wdrv

* precharge
xpchg0 word_sel0 rel relw bl0 blb0 vdd vss honbit_pchg
xpchg1 word_sel1 rel relw bl1 blb1 vdd vss honbit_pchg
xpchg2 word_sel2 rel relw bl2 blb2 vdd vss honbit_pchg
xpchg3 word_sel3 rel relw bl3 blb3 vdd vss honbit_pchg
xpchg4 word_sel0 rel relw bl4 blb4 vdd vss honbit_pchg
xpchg5 word_sel1 rel relw bl5 blb5 vdd vss honbit_pchg
xpchg6 word_sel2 rel relw bl6 blb6 vdd vss honbit_pchg
xpchg7 word_sel3 rel relw bl7 blb7 vdd vss honbit_pchg
xpchg8 word_sel0 rel relw bl8 blb8 vdd vss honbit_pchg
xpchg9 word_sel1 rel relw bl9 blb9 vdd vss honbit_pchg
xpchg10 word_sel2 rel relw bl10 blb10 vdd vss honbit_pchg
xpchg11 word_sel3 rel relw bl11 blb11 vdd vss honbit_pchg
xpchg12 word_sel0 rel relw bl12 blb12 vdd vss honbit_pchg
xpchg13 word_sel1 rel relw bl13 blb13 vdd vss honbit_pchg
xpchg14 word_sel2 rel relw bl14 blb14 vdd vss honbit_pchg
xpchg15 word_sel3 rel relw bl15 blb15 vdd vss honbit_pchg
.ends
