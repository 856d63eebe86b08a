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
  // a request needs sync[1] high before the edge, so the first two edges
  // after rst_n rises take none (requests are accepted from the third)
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      sync <= 2'b00;
    else
      sync <= {sync[0], 1'b1};

  // access register
  // set by every taken request and cleared by the timer's end of access, so
  // back-to-back and repeated requests each give the timer a rising edge
  assign clear_n = rst_n & ~done;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n)
      start <= 1'b0;
    else
      start <= en & sync[1];

  // request registers
  // loaded at every edge; nothing downstream looks at them while start is low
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
  // WWL, which move no charge while RGND is high and WL low
  assign row_sel  = start ? 16'd1 << address[5:2] : '0;
  assign word_sel = start ? 4'd1 << address[1:0] : '0;
  assign wl       = start & write;
  assign wwl      = start;
  assign rwl      = start & ~write;
  assign rgnd     = ~(start & ~write);
  assign pre      = ~start;
  assign sae      = start & ~write;

endmodule
