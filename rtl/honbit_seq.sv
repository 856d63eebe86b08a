`timescale 1ns/1ps

module honbit_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        we,
  input  logic [5:0]  addr,
  input  logic [3:0]  din,
  output logic [15:0] row_sel,
  output logic [3:0]  word_sel,
  output logic [3:0]  wdata,
  output logic        wl,
  output logic        wwl,
  output logic        rwl,
  output logic        rgnd,
  output logic        pre,
  output logic        sae
);

  logic [1:0] sync;
  logic       ready;
  logic       take;

  // reset release
  // ready rises one edge after the synchroniser, so the first edge after
  // release takes no request (requests are accepted from the fourth edge)
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sync  <= 2'b00;
      ready <= 1'b0;
    end else begin
      sync  <= {sync[0], 1'b1};
      ready <= sync[1];
    end

  assign take = en & ready;

  // request registers
  // these reset straight from rst_n, and their D input is the idle value
  // while ready is low, so a release close to an edge cannot upset them
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      row_sel  <= '0;
      word_sel <= '0;
      wdata    <= '0;
      wl       <= 1'b0;
      wwl      <= 1'b0;
      rwl      <= 1'b0;
      rgnd     <= 1'b1;
      pre      <= 1'b1;
      sae      <= 1'b0;
    end else begin
      row_sel  <= take ? 16'd1 << addr[5:2] : '0;
      word_sel <= take ? 4'd1 << addr[1:0] : '0;
      if (take && we)
        wdata <= din;
      wl       <= take & we;
      wwl      <= take;
      rwl      <= take & ~we;
      rgnd     <= ~(take & ~we);
      pre      <= ~take;
      sae      <= take & ~we;
    end

endmodule
