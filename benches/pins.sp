* honbit pin timing: setup and hold of en, we, addr0 and din0 to clk, sequencer as transistors

* the test edge is the fourth: reset is released before the first, and the two
* synchroniser edges pass with no request
.param tper={vdd > 1.0 ? 4n : 10n}
.param tedge=100p
.param ttest={4*tper}
.param tlook={ttest+tper/2}
.csparam tstop_value={tlook+0.1n}
.csparam tper_value={tper}
.csparam supply_value={vdd}

* each input pin rises at rise_X and falls at fall_X, in periods from the test edge;
* one period after it is later than the look, so 1 and 2 mean never
.param rise_en=1 fall_en=2 rise_we=1 fall_we=2
.param rise_addr0=1 fall_addr0=2 rise_din0=1 fall_din0=2

vvdd vddd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {tper} {tedge} {tedge} {tper/2-tedge} {tper})
rclk clk_src clk 200
vreset reset_src 0 pwl(0 0 {tper/2} 0 {tper/2+tedge} {vdd})
rreset reset_src rst_n 500
ven en_src 0 pwl(0 0 {ttest+rise_en*tper} 0 {ttest+rise_en*tper+tedge} {vdd} {ttest+fall_en*tper} {vdd} {ttest+fall_en*tper+tedge} 0)
vwe we_src 0 pwl(0 0 {ttest+rise_we*tper} 0 {ttest+rise_we*tper+tedge} {vdd} {ttest+fall_we*tper} {vdd} {ttest+fall_we*tper+tedge} 0)
vaddr0 addr0_src 0 pwl(0 0 {ttest+rise_addr0*tper} 0 {ttest+rise_addr0*tper+tedge} {vdd} {ttest+fall_addr0*tper} {vdd} {ttest+fall_addr0*tper+tedge} 0)
vdin0 din0_src 0 pwl(0 0 {ttest+rise_din0*tper} 0 {ttest+rise_din0*tper+tedge} {vdd} {ttest+fall_din0*tper} {vdd} {ttest+fall_din0*tper+tedge} 0)
ren en_src en 500
rwe we_src we 500
raddr0 addr0_src addr0 500
rdin0 din0_src din0 500
rlow 0 low 500

xseq clk rst_n en we addr0 low low low low low din0 low low low low
+ row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7
+ row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15
+ word_sel0 word_sel1 word_sel2 word_sel3 wdata0 wdata1 wdata2 wdata3
+ start wl wwl rwl rgnd pre sae vddd 0 honbit_seq

* the pins of the core that the outputs drive, as in the macro
cload_start start 0 20f
cload_wl wl 0 10f
cload_word word_sel1 0 20f
cload_wdata wdata0 0 20f

.include build/seq/honbit_seq_routed.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* each search moves one pin's edge in eight halvings of a half period around the
* test edge; en is held high across the edge for the other pins, and we for din0;
* even searches move a rising edge (setup), odd ones a falling edge (hold)
.control
set num_threads=1
save v(start) v(wl) v(word_sel1) v(wdata0)
let half = supply_value / 2
let pin = 0
while pin < 8
  let low = -0.25
  let high = 0.25
  let step = 0
  while step < 8
    let middle = (low + high) / 2
    let edge = middle
    alterparam rise_en = 1
    alterparam fall_en = 2
    alterparam rise_we = 1
    alterparam fall_we = 2
    alterparam rise_addr0 = 1
    alterparam fall_addr0 = 2
    alterparam rise_din0 = 1
    alterparam fall_din0 = 2
    if pin > 1
      alterparam rise_en = -0.5
      alterparam fall_en = 0.4
    end
    if pin > 5
      alterparam rise_we = -0.5
      alterparam fall_we = 0.4
    end
    if pin = 0
      alterparam rise_en = $&edge
    end
    if pin = 1
      alterparam rise_en = -0.5
      alterparam fall_en = $&edge
    end
    if pin = 2
      alterparam rise_we = $&edge
    end
    if pin = 3
      alterparam rise_we = -0.5
      alterparam fall_we = $&edge
    end
    if pin = 4
      alterparam rise_addr0 = $&edge
    end
    if pin = 5
      alterparam rise_addr0 = -0.5
      alterparam fall_addr0 = $&edge
    end
    if pin = 6
      alterparam rise_din0 = $&edge
    end
    if pin = 7
      alterparam rise_din0 = -0.5
      alterparam fall_din0 = $&edge
    end
    reset
    tran 0.5n $&tstop_value
    let last = length(time) - 1
    let seen = v(start)[last]
    if (pin = 2) | (pin = 3)
      let seen = v(wl)[last]
    end
    if (pin = 4) | (pin = 5)
      let seen = v(word_sel1)[last]
    end
    if pin > 5
      let seen = v(wdata0)[last]
    end

    let taken_now = 0
    if seen > half
      let taken_now = 1
    end

    * back to the constants, where the search's vectors live, and free the run
    set taken_flag = $&taken_now
    set run_plot = $curplot
    setplot const
    let taken = $taken_flag
    destroy $run_plot
    echo "pins pin $&pin step $&step edge $&middle taken $&taken"
    let parity = pin - 2 * floor(pin / 2)
    if parity = 0
      if taken = 1
        let low = middle
      else
        let high = middle
      end
    else
      if taken = 1
        let high = middle
      else
        let low = middle
      end
    end
    let step = step + 1
  end
  let pin = pin + 1
end
echo "pins period $&tper_value"
.endc
.end
