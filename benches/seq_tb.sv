`timescale 1ns/1ps

// self-checking testbench of the sequencer inside the macro's model; prints failures = N
module seq_tb;

  localparam real PERIOD = 8.0;
  localparam int RANDOM_REQUESTS = 2000;
  localparam int SEED = 20240611;

  logic       clk, rst_n, en, we;
  logic [5:0] addr;
  logic [3:0] din, dout;
  real        vdd, vref, temp;

  int failures, accesses, taken, edges_since_reset;
  int seed;

  // reference memory and what the random part reached
  logic [3:0] reference [64];
  int         written [64];
  int         read [64];
  int         read_values [2];

  // the request at the last edge, as the checks expect it
  logic       expect_access;
  logic       expect_write;
  logic [5:0] expect_addr;
  logic [3:0] expect_data;
  logic       pending_read;
  logic [5:0] pending_addr;

  honbit_macro macro (.clk, .rst_n, .en, .we, .addr, .din, .dout, .vref, .vdd, .vddd(vdd), .temp);

  function automatic void fail(string what);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, what);
  endfunction

  always #(PERIOD / 2) clk = ~clk;

  // requests change at the falling edge before the rising edge that takes them
  task automatic request(logic write, logic [5:0] address, logic [3:0] data);
    @(negedge clk);
    en = 1;
    we = write;
    addr = address;
    din = data;
  endtask

  task automatic idle(int edges);
    repeat (edges) begin
      @(negedge clk);
      en = 0;
      we = 0;
      addr = '0;
      din = '0;
    end
  endtask

  // sampling edge: read data of the last access, then the new request
  always @(posedge clk) begin
    if (pending_read) begin
      if (dout !== reference[pending_addr])
        fail($sformatf("read of %0d gave %b, expected %b", pending_addr, dout, reference[pending_addr]));
      read[pending_addr]++;
      for (int bit_index = 0; bit_index < 4; bit_index++)
        if (reference[pending_addr][bit_index] === 1'b0 || reference[pending_addr][bit_index] === 1'b1)
          read_values[reference[pending_addr][bit_index]]++;
    end
    if (macro.start !== 1'b0)
      fail("start still high at the next edge");

    edges_since_reset = rst_n ? edges_since_reset + 1 : 0;
    expect_access = rst_n && en && edges_since_reset > 2;
    expect_write = we;
    expect_addr = addr;
    expect_data = din;
    pending_read = expect_access && !we;
    pending_addr = addr;
    if (expect_access && we) begin
      reference[addr] = din;
      written[addr]++;
    end
    if (expect_access)
      taken++;
  end

  // the sequencer's levels just after the edge: the control table or hold
  always @(posedge clk) begin
    #(0.2);
    if (expect_access) begin
      if (macro.start !== 1'b1)
        fail("request not taken");
      if (macro.row_sel !== 16'd1 << expect_addr[5:2] || macro.word_sel !== 4'd1 << expect_addr[1:0])
        fail($sformatf("selects %h %h for address %0d", macro.row_sel, macro.word_sel, expect_addr));
      if (expect_write && {macro.wl, macro.wwl, macro.rwl, macro.rgnd, macro.pre, macro.sae} !== 6'b110100)
        fail("write levels");
      if (!expect_write && {macro.wl, macro.wwl, macro.rwl, macro.rgnd, macro.pre, macro.sae} !== 6'b011001)
        fail("read levels");
      if (expect_write && macro.wdata !== expect_data)
        fail($sformatf("wdata %b for %b", macro.wdata, expect_data));
    end else begin
      if (macro.start !== 1'b0)
        fail("access without a request");
      if (macro.row_sel !== '0 || macro.word_sel !== '0
          || {macro.wl, macro.wwl, macro.rwl, macro.rgnd, macro.pre, macro.sae} !== 6'b000110)
        fail("hold levels");
    end
  end

  always @(posedge macro.start)
    accesses++;

  initial begin
    if (!$value$plusargs("vdd=%f", vdd))
      vdd = 1.2;
    if (!$value$plusargs("temp=%f", temp))
      temp = 25;
    vref = 0.8 * vdd;
    seed = SEED;
    failures = 0;
    accesses = 0;
    taken = 0;
    edges_since_reset = 0;
    pending_read = 0;
    read_values[0] = 0;
    read_values[1] = 0;
    for (int word = 0; word < 64; word++) begin
      reference[word] = $random(seed);
      macro.array[word / 4][word % 4] = reference[word][0];
      macro.array[word / 4][4 + word % 4] = reference[word][1];
      macro.array[word / 4][8 + word % 4] = reference[word][2];
      macro.array[word / 4][12 + word % 4] = reference[word][3];
      written[word] = 0;
      read[word] = 0;
    end

    // en held high through reset and its release: the first two edges take nothing
    clk = 0;
    rst_n = 0;
    en = 1;
    we = 1;
    addr = 6'd9;
    din = 4'b0110;
    repeat (3) @(negedge clk);
    rst_n = 1;
    repeat (4) @(negedge clk);

    // back-to-back writes to rows 3 and 4, then both read
    request(1, {4'd3, 2'd1}, 4'b1010);
    request(1, {4'd4, 2'd1}, 4'b0101);
    request(0, {4'd3, 2'd1}, 4'b0000);
    request(0, {4'd4, 2'd1}, 4'b0000);

    // read after write and write after read at one address
    request(1, 6'd22, 4'b1100);
    request(0, 6'd22, 4'b0000);
    request(1, 6'd22, 4'b0011);
    request(0, 6'd22, 4'b1111);

    // an idle clock
    idle(5);

    // seeded random requests
    for (int count = 0; count < RANDOM_REQUESTS; count++) begin
      @(negedge clk);
      en = ($random(seed) % 8) != 0;
      we = $random(seed);
      addr = $random(seed);
      din = $random(seed);
    end
    idle(3);

    if (accesses != taken)
      fail($sformatf("%0d accesses for %0d requests taken", accesses, taken));
    for (int word = 0; word < 64; word++)
      if (written[word] == 0 || read[word] == 0)
        fail($sformatf("word %0d never written or never read", word));
    if (read_values[0] == 0 || read_values[1] == 0)
      fail("a value never read");
    $display("requests_taken = %0d", taken);
    $display("reads_of_0 = %0d", read_values[0]);
    $display("reads_of_1 = %0d", read_values[1]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
