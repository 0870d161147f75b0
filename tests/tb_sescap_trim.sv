// Self-checking testbench of the trim's decoder sescap_trim (rtl/sescap_trim.sv, or
// the flow's routed gate netlist 6_final.v with the kit's cell models).
//
// It expects the tap from the code's own value, $signed(trim) + 32, computed here
// apart from the design, and compares each of the 64 select lines at each code:
// the selected line must be 0 and every other line 1 (one-cold). An x or z counts as
// wrong. Two checks, each printed as "PREFIX_NAME = N" for signoff:
//   PREFIX_unknown   the reset test: from time 0 the inputs sit at the reset code
//                    (0); after SETTLE_NS, the number of select lines that are x or z
//   PREFIX_failures  every code from -32 up to +31, then from +31 down to -32 (128
//                    steps, each settled SETTLE_NS), and the reset code last: the
//                    number of wrong select lines, summed over the steps
// PREFIX is set at compile time: iverilog -DPREFIX=gl (default rtl).
// Tools/trim_tb.sh compiles and runs it on the RTL and on the gate netlist.
`timescale 1ns/1ps

`ifndef PREFIX
`define PREFIX rtl
`endif
`define STR(x) `"x`"

module tb_sescap_trim;
  localparam real SETTLE_NS = 20.0;

  logic [5:0]  trim = 6'b000000;   // the reset code from time 0
  wire  [63:0] sel_n;
  integer failures = 0;
  integer unknown = 0;
  integer steps = 0;

  sescap_trim dut (.trim(trim), .sel_n(sel_n));

  // Counts the wrong lines at the present code: the expected tap is the code's
  // value plus 32, from the code's bits read as a signed number.
  task automatic check_code(input string what);
    integer tap;
    integer wrong;
    logic expected;
    tap = $signed(trim) + 32;
    wrong = 0;
    for (int k = 0; k < 64; k++) begin
      expected = (k == tap) ? 1'b0 : 1'b1;
      if (sel_n[k] !== expected) wrong++;
    end
    if (wrong != 0)
      $display("# %s: code %0d (trim %b): %0d wrong select lines, sel_n = %b",
               what, $signed(trim), trim, wrong, sel_n);
    failures += wrong;
    steps++;
  endtask

  initial begin
    // Reset test: the inputs have been at the reset code since time 0.
    #(SETTLE_NS);
    for (int k = 0; k < 64; k++)
      if (sel_n[k] === 1'bx || sel_n[k] === 1'bz) unknown++;
    if (unknown != 0)
      $display("# reset: %0d select lines unknown, sel_n = %b", unknown, sel_n);
    check_code("reset");

    // Every code, up...
    for (int code = -32; code <= 31; code++) begin
      trim = 6'(code);
      #(SETTLE_NS);
      check_code("up");
    end
    // ... and down.
    for (int code = 31; code >= -32; code--) begin
      trim = 6'(code);
      #(SETTLE_NS);
      check_code("down");
    end
    // Back to the reset code.
    trim = 6'b000000;
    #(SETTLE_NS);
    check_code("back to reset");

    if (steps != 130) begin
      $display("# error: %0d steps checked, expected 130", steps);
      $fatal(1, "the testbench did not check every step");
    end
    $display("%s_failures = %0d", `STR(`PREFIX), failures);
    $display("%s_unknown = %0d", `STR(`PREFIX), unknown);
    $finish;
  end
endmodule
