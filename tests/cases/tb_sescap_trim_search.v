// Self-checking testbench of the trim search's register (sim/sescap_trim_search.v), with
// the decoder from rtl/sescap_trim.sv or the flow's gate netlist.
//
// A made-up regulator whose output is above 1.200 V at tap index j (code + 32) when
// j > T, for every T from -1 (every tap above) to 63 (every tap at or below). For each,
// the register is reset, clocked six times, and must then hold j = max(T, 0) with that
// tap's select line alone low; with nb high it must hold the neighbour j + 1 (j - 1 at
// j = 63), and further clock edges must change nothing. Prints "failures = N", the
// number of wrong results, for tests/test_trim_search.py.
`timescale 1ns / 1ps
module tb_sescap_trim_search;
  reg clk = 0, rst = 0, nb = 0;
  wire hi;
  wire c5, c4, c3, c2, c1, c0, done;
  wire [63:0] s;
  integer T, failures = 0, j, jn;
  wire [5:0] code = {c5, c4, c3, c2, c1, c0};
  wire [5:0] applied = {~code[5], code[4:0]};
  assign hi = ($signed({1'b0, applied}) > T);

  sescap_trim_search dut (
      clk, rst, hi, nb, c5, c4, c3, c2, c1, c0, done,
      s[63], s[62], s[61], s[60], s[59], s[58], s[57], s[56], s[55], s[54], s[53], s[52],
      s[51], s[50], s[49], s[48], s[47], s[46], s[45], s[44], s[43], s[42], s[41], s[40],
      s[39], s[38], s[37], s[36], s[35], s[34], s[33], s[32], s[31], s[30], s[29], s[28],
      s[27], s[26], s[25], s[24], s[23], s[22], s[21], s[20], s[19], s[18], s[17], s[16],
      s[15], s[14], s[13], s[12], s[11], s[10], s[9], s[8], s[7], s[6], s[5], s[4], s[3],
      s[2], s[1], s[0]);

  initial begin
    for (T = -1; T <= 63; T = T + 1) begin
      nb = 0;
      #10 rst = 1;
      #10 rst = 0;
      if (applied !== 6'd32 || done !== 1'b0) begin
        failures = failures + 1;
        $display("T=%0d: after reset tap %0d done %b, expected 32 and 0", T, applied, done);
      end
      repeat (6) begin
        #10 clk = 1;
        #10 clk = 0;
      end
      #10;
      j = applied;
      if (done !== 1'b1 || j != (T < 0 ? 0 : T) || s !== ~(64'd1 << j)) begin
        failures = failures + 1;
        $display("T=%0d: tap %0d done %b, expected %0d", T, j, done, T < 0 ? 0 : T);
      end
      nb = 1;
      #10 jn = applied;
      if (jn != (j == 63 ? 62 : j + 1) || s !== ~(64'd1 << jn)) begin
        failures = failures + 1;
        $display("T=%0d: neighbour tap %0d, expected %0d", T, jn, j == 63 ? 62 : j + 1);
      end
      repeat (3) begin
        #10 clk = 1;
        #10 clk = 0;
      end
      if (applied !== jn) begin
        failures = failures + 1;
        $display("T=%0d: the held tap moved to %0d after done", T, applied);
      end
    end
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
