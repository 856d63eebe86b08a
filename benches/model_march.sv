`timescale 1ns/1ps

// March C- over all 64 words on the model, one access a clock edge; prints errors, the
// slowest read and the energies
module honbit_model_march;

  logic       clk, rst_n, en, we;
  logic [5:0] addr;
  logic [3:0] din, dout;
  real        vdd, vref, temp, tper;
  int         errors, checked;
  real        slowest;

  honbit_macro macro (.clk, .rst_n, .en, .we, .addr, .din, .dout, .vref, .vdd, .vddd(vdd), .temp);

  logic       pending;
  logic [3:0] expected;

  // read data is judged at the edge after its own
  task automatic judge();
    if (pending) begin
      checked++;
      for (int bit_index = 0; bit_index < 4; bit_index++)
        if (dout[bit_index] !== expected[bit_index])
          errors++;
      if (macro.last_access_ns > slowest)
        slowest = macro.last_access_ns;
    end
    pending = 0;
  endtask

  task automatic access(logic write, logic [5:0] address, logic [3:0] data);
    @(negedge clk);
    en = 1;
    we = write;
    addr = address;
    din = data;
    @(posedge clk);
    judge();
    pending = !write;
    expected = data;
  endtask

  task automatic element(logic up, logic first_read, logic [3:0] read_value, logic do_write,
                         logic [3:0] write_value);
    for (int step = 0; step < 64; step++) begin
      int word;
      word = up ? step : 63 - step;
      if (first_read)
        access(0, 6'(word), read_value);
      if (do_write)
        access(1, 6'(word), write_value);
    end
  endtask

  initial begin
    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("temp=%f", temp))
      $fatal(1, "give +vdd=VOLTS and +temp=CELSIUS");
    vref = 0.8 * vdd;
    tper = vdd > 1.0 ? 8.0 : 40.0;
    errors = 0;
    checked = 0;
    slowest = 0;
    pending = 0;
    clk = 0;
    rst_n = 0;
    en = 0;
    we = 0;
    addr = '0;
    din = '0;
    fork
      forever #(tper / 2) clk = ~clk;
    join_none
    repeat (2) @(negedge clk);
    rst_n = 1;
    repeat (3) @(negedge clk);

    element(1, 0, 4'b0000, 1, 4'b0000);
    element(1, 1, 4'b0000, 1, 4'b1111);
    element(1, 1, 4'b1111, 1, 4'b0000);
    element(0, 1, 4'b0000, 1, 4'b1111);
    element(0, 1, 4'b1111, 1, 4'b0000);
    element(0, 1, 4'b0000, 0, 4'b0000);
    @(negedge clk);
    en = 0;
    @(posedge clk);
    judge();

    $display("march_reads = %0d", checked);
    $display("march_errors = %0d", errors);
    $display("model_read_ns = %0.4f", slowest);
    $display("model_read_energy_pj = %0.4f", macro.read_energy_pj / macro.reads);
    $display("model_write_energy_pj = %0.4f", macro.write_energy_pj / macro.writes);
    $display("model_standby_na = %0.2f", macro.standby_na);
    $finish;
  end

endmodule
