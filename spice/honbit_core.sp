* honbit core: array, row and column periphery, sense amplifiers and access timer
* column c holds bit c/4 of word c%4
* each block has its own supply pin so that its leakage can be measured alone; the
* macro ties them to vdd
.subckt honbit_core start done
+ row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7
+ row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15
+ word_sel0 word_sel1 word_sel2 word_sel3 wdata0 wdata1 wdata2 wdata3
+ wl wwl rwl rgnd pre sae vref dout0 dout1 dout2 dout3
+ vdd_array vdd_rows vdd_columns vdd_sa vdd_timer vss

xarray
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wwlc0 wwlc1 wwlc2 wwlc3 wwlc4 wwlc5 wwlc6 wwlc7 wwlc8 wwlc9 wwlc10 wwlc11 wwlc12 wwlc13 wwlc14 wwlc15
+ rgndc0 rgndc1 rgndc2 rgndc3 rgndc4 rgndc5 rgndc6 rgndc7 rgndc8 rgndc9 rgndc10 rgndc11 rgndc12 rgndc13 rgndc14 rgndc15
+ wlr0 wlr1 wlr2 wlr3 wlr4 wlr5 wlr6 wlr7 wlr8 wlr9 wlr10 wlr11 wlr12 wlr13 wlr14 wlr15
+ rwlr0 rwlr1 rwlr2 rwlr3 rwlr4 rwlr5 rwlr6 rwlr7 rwlr8 rwlr9 rwlr10 rwlr11 rwlr12 rwlr13 rwlr14 rwlr15
+ vdd_array vss honbit_array

* access timer
xtimer start wl wwl rwl rgnd pre sae done0 done1 done2 done3
+ wlen rwlen rgnden wwlen rel relw saen done vdd_timer vss honbit_timer

* row drivers
xrow0 row_sel0 wlen rwlen wlr0 rwlr0 vdd_rows vdd_rows vss honbit_rowdrv
xrow1 row_sel1 wlen rwlen wlr1 rwlr1 vdd_rows vdd_rows vss honbit_rowdrv
xrow2 row_sel2 wlen rwlen wlr2 rwlr2 vdd_rows vdd_rows vss honbit_rowdrv
xrow3 row_sel3 wlen rwlen wlr3 rwlr3 vdd_rows vdd_rows vss honbit_rowdrv
xrow4 row_sel4 wlen rwlen wlr4 rwlr4 vdd_rows vdd_rows vss honbit_rowdrv
xrow5 row_sel5 wlen rwlen wlr5 rwlr5 vdd_rows vdd_rows vss honbit_rowdrv
xrow6 row_sel6 wlen rwlen wlr6 rwlr6 vdd_rows vdd_rows vss honbit_rowdrv
xrow7 row_sel7 wlen rwlen wlr7 rwlr7 vdd_rows vdd_rows vss honbit_rowdrv
xrow8 row_sel8 wlen rwlen wlr8 rwlr8 vdd_rows vdd_rows vss honbit_rowdrv
xrow9 row_sel9 wlen rwlen wlr9 rwlr9 vdd_rows vdd_rows vss honbit_rowdrv
xrow10 row_sel10 wlen rwlen wlr10 rwlr10 vdd_rows vdd_rows vss honbit_rowdrv
xrow11 row_sel11 wlen rwlen wlr11 rwlr11 vdd_rows vdd_rows vss honbit_rowdrv
xrow12 row_sel12 wlen rwlen wlr12 rwlr12 vdd_rows vdd_rows vss honbit_rowdrv
xrow13 row_sel13 wlen rwlen wlr13 rwlr13 vdd_rows vdd_rows vss honbit_rowdrv
xrow14 row_sel14 wlen rwlen wlr14 rwlr14 vdd_rows vdd_rows vss honbit_rowdrv
xrow15 row_sel15 wlen rwlen wlr15 rwlr15 vdd_rows vdd_rows vss honbit_rowdrv

* column periphery
xcolumns
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wwlc0 wwlc1 wwlc2 wwlc3 wwlc4 wwlc5 wwlc6 wwlc7 wwlc8 wwlc9 wwlc10 wwlc11 wwlc12 wwlc13 wwlc14 wwlc15
+ rgndc0 rgndc1 rgndc2 rgndc3 rgndc4 rgndc5 rgndc6 rgndc7 rgndc8 rgndc9 rgndc10 rgndc11 rgndc12 rgndc13 rgndc14 rgndc15
+ word_sel0 word_sel1 word_sel2 word_sel3 wdata0 wdata1 wdata2 wdata3
+ wwlen rgnden wlen rel relw vdd_columns vss honbit_columns

* sense amplifiers, one per bit, the word selected in the tail
xsa0 bl0 bl1 bl2 bl3 vref word_sel0 word_sel1 word_sel2 word_sel3 saen dout0 done0 vdd_sa vss honbit_sa
xsa1 bl4 bl5 bl6 bl7 vref word_sel0 word_sel1 word_sel2 word_sel3 saen dout1 done1 vdd_sa vss honbit_sa
xsa2 bl8 bl9 bl10 bl11 vref word_sel0 word_sel1 word_sel2 word_sel3 saen dout2 done2 vdd_sa vss honbit_sa
xsa3 bl12 bl13 bl14 bl15 vref word_sel0 word_sel1 word_sel2 word_sel3 saen dout3 done3 vdd_sa vss honbit_sa
.ends
