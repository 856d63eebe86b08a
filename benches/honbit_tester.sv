`timescale 1ns/1ps

// Drives the macro's request pins from an access list, one access a rising
// clock edge from edge `first` on (edges count from 0), idle before and after.
// The pins change at the falling edge before their rising edge. A list line
// is "w ROW WORD DATA" or "r ROW WORD DATA", DATA being din[3:0] written as
// four binary digits (a read holds it on din); "start ..." lines and lines
// that begin with # are not accesses.
module honbit_tester (
  input  logic       clk,
  output logic       en,
  output logic       we,
  output logic [5:0] addr,
  output logic [3:0] din
);

  localparam int LIMIT = 256;

  logic       list_we   [LIMIT];
  logic [5:0] list_addr [LIMIT];
  logic [3:0] list_din  [LIMIT];
  int         count;
  int         first;
  int         edges;

  initial begin
    string path, line, op;
    int file, row, word, fields;
    logic [3:0] data;

    en = 0;
    we = 0;
    addr = '0;
    din = '0;
    count = 0;
    edges = 0;
    if (!$value$plusargs("first:%d", first))
      first = 3;
    if (!$value$plusargs("vectors:%s", path))
      $fatal(1, "no access list: give +vectors:PATH");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open access list %s", path);

    while ($fgets(line, file)) begin
      fields = $sscanf(line, "%s %d %d %b", op, row, word, data);
      if (fields <= 0 || op[0] == "#" || op == "start")
        continue;
      if (fields != 4 || !(op == "w" || op == "r") || row < 0 || row > 15 || word < 0 || word > 3)
        $fatal(1, "bad access list line: %s", line);
      if (count == LIMIT)
        $fatal(1, "more than %0d accesses", LIMIT);
      list_we[count] = op == "w";
      list_addr[count] = 6'(row * 4 + word);
      list_din[count] = data;
      count++;
    end
    $fclose(file);
  end

  // the request for the next rising edge
  always @(negedge clk)
    if (edges >= first && edges - first < count) begin
      en <= 1;
      we <= list_we[edges - first];
      addr <= list_addr[edges - first];
      din <= list_din[edges - first];
    end else begin
      en <= 0;
      we <= 0;
      addr <= '0;
      din <= '0;
    end

  always @(posedge clk)
    edges <= edges + 1;

endmodule
