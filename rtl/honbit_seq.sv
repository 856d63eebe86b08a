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
  logic       select_gate;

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

  (* keep *)
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n)
      start <= 1'b0;
    else
      start <= en;

  // select register
  // A copy of the access register gates the selects, so that start drives only
  // the timer's levels and stays within the kit's fanout limit of eight. With
  // nine loads the flow put a buffer on start, which cost the read at ss_cold
  // 1 ns. Both copies carry keep, because Yosys merges equal registers.
  (* keep *)
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n)
      select_gate <= 1'b0;
    else
      select_gate <= en;

  // request registers
  // Loaded at every edge, so the edge that takes a request holds its address and
  // data through the access. Latches open from the end of the previous access
  // leaked less, but at ss_cold that access ends 3.5 ns before the next edge and
  // the latches passed the new address only after it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      address <= '0;
      write   <= 1'b0;
      wdata   <= '0;
    end else begin
      address <= addr;
      write   <= we;
      wdata   <= din;
    end

  // selects and control-table levels
  // decoded after the registers; a select still settling can only lift RWL or
  // WWL, which move no charge while RGND is high and WL low. NOR gates with their
  // inputs idling high leaked less here, but their series PMOS made a read at
  // ss_cold 4 ns slower.
  assign row_sel  = select_gate ? 16'd1 << address[5:2] : '0;
  assign word_sel = select_gate ? 4'd1 << address[1:0] : '0;
  assign wl       = start & write;
  assign wwl      = start;
  assign rwl      = start & ~write;
  assign rgnd     = ~(start & ~write);
  assign pre      = ~start;
  assign sae      = start & ~write;

endmodule
