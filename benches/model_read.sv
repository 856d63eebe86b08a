`timescale 1ns/1ps

// plays an access list on the model with the read bench's clock and prints clock edge to
// dout[3] of every read that changes it
module honbit_model_read;

  logic       clk, rst_n, en, we;
  logic [5:0] addr;
  logic [3:0] din, dout;
  real        vdd, vref, temp, fraction, tper, tstart, edge_time, slowest;
  int         edges, measured;
  string      pattern;
  logic       ready = 0;

  honbit_tester tester (.clk, .en, .we, .addr, .din);

  honbit_macro macro (.clk, .rst_n, .en, .we, .addr, .din, .dout, .vref, .vdd, .vddd(vdd), .temp);

  initial begin
    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("temp=%f", temp))
      $fatal(1, "give +vdd=VOLTS and +temp=CELSIUS");
    if (!$value$plusargs("vref_fraction=%f", fraction))
      fraction = 0.8;
    if (!$value$plusargs("start=%s", pattern))
      pattern = "checkerboard";
    vref = fraction * vdd;
    tper = vdd > 1.0 ? 8.0 : 40.0;
    tstart = vdd > 1.0 ? 20.0 : 100.0;

    for (int row = 0; row < 16; row++)
      for (int column = 0; column < 16; column++)
        macro.array[row][column] = ((row + column) % 2) ^ (pattern == "inverse");

    clk = 0;
    rst_n = 0;
    edges = 0;
    measured = 0;
    slowest = 0;
    ready = 1;
    #(tstart + 0.5 * tper) rst_n = 1;
  end

  initial begin
    wait (ready);
    #(tstart + tper);
    forever begin
      clk = 1;
      #(tper / 2) clk = 0;
      #(tper / 2);
    end
  end

  always @(posedge clk) begin
    edge_time = $realtime;
    edges++;
    if (edges == 10) begin
      if (measured == 0)
        $fatal(1, "no read changed dout[3]");
      $display("model_read_ns = %0.4f", slowest);
      $display("model_reads = %0d", macro.reads);
      $display("model_wrong_bits = %0d", macro.wrong_reads);
      $display("model_swing_mv = %0.2f", macro.last_swing_mv);
      $display("model_read_energy_pj = %0.4f", macro.read_energy_pj / macro.reads);
      $display("model_standby_na = %0.2f", macro.standby_na);
      $finish;
    end
  end

  // the first read only sets dout from unknown, as in the read bench
  logic previous = 1'bx;

  always @(dout[3]) begin
    if (edges > 0 && previous !== 1'bx && dout[3] !== 1'bx) begin
      measured++;
      $display("access at edge %0d: %0.4f ns", edges - 1, $realtime - edge_time);
      if ($realtime - edge_time > slowest)
        slowest = $realtime - edge_time;
    end
    previous = dout[3];
  end

endmodule
