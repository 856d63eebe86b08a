`timescale 1ns/1ps

// ngspice runs one Icarus simulation a process, so the march holds the tester
// and the sequencer in one
module honbit_march_logic (
  input  logic        clk,
  input  logic        rst_n,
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

  logic       en;
  logic       we;
  logic [5:0] addr;
  logic [3:0] din;

  honbit_tester tester (.clk, .en, .we, .addr, .din);

  honbit_seq sequencer (.clk, .rst_n, .en, .we, .addr, .din, .done, .row_sel, .word_sel, .wdata,
                        .start, .wl, .wwl, .rwl, .rgnd, .pre, .sae);

endmodule
