`timescale 1ns/1ps

module honbit_seq_reset_case #(
  parameter logic LEVEL    = 1'b0,
  parameter logic EN_LEVEL = 1'b0,
  parameter bit   CLOCKED  = 1'b0
) (
  output logic [30:0] unknown,
  output logic [30:0] wrong,
  output logic        finished
);

  localparam real PERIOD = 10.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        en = EN_LEVEL;
  logic        we = LEVEL;
  logic [5:0]  addr = {6{LEVEL}};
  logic [3:0]  din = {4{LEVEL}};
  logic        done = LEVEL;
  wire  [15:0] row_sel;
  wire  [3:0]  word_sel;
  wire  [3:0]  wdata;
  wire         start, wl, wwl, rwl, rgnd, pre, sae;

  honbit_seq dut (
    .clk, .rst_n, .en, .we, .addr, .din, .done,
    .row_sel, .word_sel, .wdata, .start, .wl, .wwl, .rwl, .rgnd, .pre, .sae
  );

  // outputs and their hold values, wdata in bits 30 to 27
  wire [30:0] outputs = {wdata, row_sel, word_sel, start, wl, wwl, rwl, rgnd, pre, sae};
  localparam logic [30:0] HOLD = {4'b0, 16'b0, 4'b0, 7'b0000110};
  localparam logic [30:0] DATA = {4'hf, 27'b0};

  // after release wdata follows din whenever the latches are open, so it is
  // judged there only while din and en are driven
  task automatic sample(input bit released);
    logic [30:0] judged;
    judged = released && ($isunknown(LEVEL) || $isunknown(EN_LEVEL)) ? ~DATA : '1;
    for (int bit_index = 0; bit_index < 31; bit_index++)
      if (judged[bit_index]) begin
        if ($isunknown(outputs[bit_index]))
          unknown[bit_index] = 1'b1;
        else if (outputs[bit_index] !== HOLD[bit_index] && !(DATA[bit_index] && released))
          wrong[bit_index] = 1'b1;
      end
  endtask

  initial begin
    unknown = '0;
    wrong = '0;
    finished = 1'b0;

    // reset
    #1 rst_n = 1'b0;
    if (CLOCKED)
      repeat (3) begin
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
        sample(1'b0);
      end
    else begin
      #(PERIOD / 2);
      sample(1'b0);
    end

    // release at a low clock; done comes from the idle timer from here on
    #(PERIOD / 4) rst_n = 1'b1;
    done = 1'b0;
    #(PERIOD / 4);
    sample(1'b1);

    // the two edges that take no request
    repeat (2) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 4) sample(1'b1);
      #(PERIOD / 4) clk = 1'b0;
      #(PERIOD / 4) sample(1'b1);
      #(PERIOD / 4);
    end
    finished = 1'b1;
  end

endmodule

module honbit_seq_reset;

  localparam int CASES = 10;
  logic [30:0] unknown  [CASES];
  logic [30:0] wrong    [CASES];
  logic        finished [CASES];

  // request pins at 0, 1 or x, en with them or high, clock stopped or running through reset
  honbit_seq_reset_case #(1'b0, 1'b0, 0) case0 (unknown[0], wrong[0], finished[0]);
  honbit_seq_reset_case #(1'b0, 1'b1, 0) case1 (unknown[1], wrong[1], finished[1]);
  honbit_seq_reset_case #(1'b1, 1'b1, 0) case2 (unknown[2], wrong[2], finished[2]);
  honbit_seq_reset_case #(1'bx, 1'bx, 0) case3 (unknown[3], wrong[3], finished[3]);
  honbit_seq_reset_case #(1'bx, 1'b1, 0) case4 (unknown[4], wrong[4], finished[4]);
  honbit_seq_reset_case #(1'b0, 1'b0, 1) case5 (unknown[5], wrong[5], finished[5]);
  honbit_seq_reset_case #(1'b0, 1'b1, 1) case6 (unknown[6], wrong[6], finished[6]);
  honbit_seq_reset_case #(1'b1, 1'b1, 1) case7 (unknown[7], wrong[7], finished[7]);
  honbit_seq_reset_case #(1'bx, 1'bx, 1) case8 (unknown[8], wrong[8], finished[8]);
  honbit_seq_reset_case #(1'bx, 1'b1, 1) case9 (unknown[9], wrong[9], finished[9]);

  initial begin
    logic [30:0] any_unknown, any_wrong;

    #200;
    any_unknown = '0;
    any_wrong = '0;
    for (int index = 0; index < CASES; index++) begin
      if (finished[index] !== 1'b1)
        $fatal(1, "case %0d did not finish", index);
      if (unknown[index] || wrong[index])
        $display("case%0d: unknown outputs %b, off their hold value %b",
                 index, unknown[index], wrong[index]);
      any_unknown |= unknown[index];
      any_wrong |= wrong[index];
    end
    $display("unknown_outputs = %0d", $countones(any_unknown));
    $display("wrong_outputs = %0d", $countones(any_wrong));
    $finish;
  end

endmodule
