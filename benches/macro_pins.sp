* the macro with its pins driven by the access-list tester (model tester, set by each bench)

* the clock crosses into the tester at half the supply; the requests come back
* with 100 ps edges through 500 Ohm
aclock [clk] [d_clk] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
atester [d_clk] [d_en d_we d_addr5 d_addr4 d_addr3 d_addr2 d_addr1 d_addr0 d_din3 d_din2 d_din1 d_din0] tester
apins [d_en d_we d_addr5 d_addr4 d_addr3 d_addr2 d_addr1 d_addr0 d_din3 d_din2 d_din1 d_din0]
+ [en_src we_src addr5_src addr4_src addr3_src addr2_src addr1_src addr0_src din3_src din2_src din1_src din0_src] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
ren en_src en 500
rwe we_src we 500
raddr0 addr0_src addr0 500
raddr1 addr1_src addr1 500
raddr2 addr2_src addr2 500
raddr3 addr3_src addr3 500
raddr4 addr4_src addr4 500
raddr5 addr5_src addr5 500
rdin0 din0_src din0 500
rdin1 din1_src din1 500
rdin2 din2_src din2 500
rdin3 din3_src din3 500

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
