`timescale 1ns/1ps

module honbit_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        we,
  input  logic [5:0]  addr,
  input  logic [3:0]  din,
  input  logic        done,
  output logic [15:0] row_sel,
  output logic [3:0]  word_sel,
  output logic [3:0]  wdata,
  output logic        start,
  output logic        wl,
  output logic        wwl,
  output logic        rwl,
  output logic        rgnd,
  output logic        pre,
  output logic        sae
);

  logic [1:0] sync;
  logic [5:0] address;
  logic       write;
  logic       clear_n;

  // reset release
  // sync[1] rises just after the second edge after rst_n rises and holds the
  // access register clear until then, so requests are accepted from the third
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      sync <= 2'b00;
    else
      sync <= {sync[0], 1'b1};

  // access register
  // set by every taken request and cleared by the timer's end of access, so
  // back-to-back and repeated requests each give the timer a rising edge.
  // rst_n clears sync[1] at once, and sync[1] clears this flop, so en needs no
  // gate in front of it.
  assign clear_n = sync[1] & ~done;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n)
      start <= 1'b0;
    else
      start <= en;

  // request latches
  // Open while clk is low and a request is asked with no access running, and
  // closed by the rising edge, so they hold the request that the edge takes.
  // They stay closed in standby, where a closed latch leaks less than a flop.
  always_latch
    if (!rst_n) begin
      address <= '0;
      write   <= 1'b0;
      wdata   <= '0;
    end else if (!clk && en && !start) begin
      address <= addr;
      write   <= we;
      wdata   <= din;
    end

  // selects and control-table levels
  // decoded after the registers; a select still settling can only lift RWL or
  // WWL, which move no charge while RGND is high and WL low
  assign row_sel = start ? 16'd1 << address[5:2] : '0;
  assign pre     = ~start;

  // standby gates
  // The levels that idle low come from NOR gates, which leak through PMOS in
  // series, rather than from AND gates or buffers, whose output inverter leaks
  // through a single one. For the same reason wwl and sae repeat start and rwl
  // through a NOR of the complement with itself.
  logic [1:0] word_n;
  logic       write_n;

  assign word_n  = ~address[1:0];
  assign write_n = ~write;

  honbit_seq_nor3 word0 (.a(pre), .b(address[1]), .c(address[0]), .y(word_sel[0]));
  honbit_seq_nor3 word1 (.a(pre), .b(address[1]), .c(word_n[0]), .y(word_sel[1]));
  honbit_seq_nor3 word2 (.a(pre), .b(word_n[1]), .c(address[0]), .y(word_sel[2]));
  honbit_seq_nor3 word3 (.a(pre), .b(word_n[1]), .c(word_n[0]), .y(word_sel[3]));
  honbit_seq_nor2 wl_gate (.a(pre), .b(write_n), .y(wl));
  honbit_seq_nor2 wwl_gate (.a(pre), .b(pre), .y(wwl));
  honbit_seq_nand2 rgnd_gate (.a(start), .b(write_n), .y(rgnd));
  honbit_seq_nor2 rwl_gate (.a(rgnd), .b(rgnd), .y(rwl));
  honbit_seq_nor2 sae_gate (.a(rgnd), .b(rgnd), .y(sae));

endmodule

// kept whole through synthesis, so each is exactly one kit gate
(* keep_hierarchy *)
module honbit_seq_nor2 (input logic a, b, output logic y);
  assign y = ~(a | b);
endmodule

(* keep_hierarchy *)
module honbit_seq_nor3 (input logic a, b, c, output logic y);
  assign y = ~(a | b | c);
endmodule

(* keep_hierarchy *)
module honbit_seq_nand2 (input logic a, b, output logic y);
  assign y = ~(a & b);
endmodule
