* honbit macro: sequencer on vddd, core on vdd
.subckt honbit_macro clk rst_n en we addr0 addr1 addr2 addr3 addr4 addr5
+ din0 din1 din2 din3 dout0 dout1 dout2 dout3 vref vdd vddd vss

xseq clk rst_n en we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 done
+ row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7
+ row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15
+ word_sel0 word_sel1 word_sel2 word_sel3 wdata0 wdata1 wdata2 wdata3
+ start wl wwl rwl rgnd pre sae vddd vss honbit_seq

xcore start done
+ row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7
+ row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15
+ word_sel0 word_sel1 word_sel2 word_sel3 wdata0 wdata1 wdata2 wdata3
+ wl wwl rwl rgnd pre sae vref dout0 dout1 dout2 dout3
+ vdd vdd vdd vdd vdd vss honbit_core

* vref decoupling against the kickback of four sense amplifiers firing together
xcref vref vss cap_cmim w=11.5u l=11.5u
.ends
