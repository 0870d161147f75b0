// sescap_trim_search: the trim search bench's logic (sescap/trim_search.py), one
// successive-approximation register and the trim's decoder, for ngspice's d_cosim
// (Icarus, ivlng). Simulation only, not part of the product: on a chip the code is
// found by the tester and written into trim[5:0]. Compiled with the flow's 6_final.v
// and the kit's cell models into build/dsim/sescap_trim_search.vvp (mk/flow.mk).
//
// The SAR bisects the divider's tap index j = code + 32 (0 to 63; a higher index is a
// higher output) against a comparator `hi` (high while vout is above 1.200 V):
//   rst (rising)  j = 32 (code 0, the reset code), first trial bit j[5]. The bench raises
//                 rst after time 0: d_cosim hands a level present at time 0 to the
//                 Verilog before its processes wait on it, and that edge is lost.
//   each clk edge the trial bit is kept if vout is at or below 1.200 V (hi low), else
//                 cleared; the next lower bit becomes the trial. After six edges j is
//                 the highest index whose output was at or below 1.200 V (0 if none);
//                 `done` goes high and j holds.
//   nb high       once done: the neighbour on the other side of 1.200 V, j + 1 (j - 1
//                 at j = 63), is applied in place of j, so that the bench can read both
//                 and keep the one closer to 1.200 V.
// The applied index drives the decoder, the flow's routed gate netlist (module
// sescap_trim of 6_final.v), as the code trim = j - 32 (two's complement: the index
// with its top bit inverted). The applied code's bits are outputs too, so that the
// bench reads the code that really drove the decoder.
//
// d_cosim maps the XSPICE element's inputs and then its outputs onto the top module's
// ports in their order (scalar ports only, as in sim/sescap_trim_dsim.v): clk, rst, hi,
// nb, then code5..code0, done, then sel_n63..sel_n0.
`timescale 1ns / 1ps
module sescap_trim_search (
    clk, rst, hi, nb,
    code5, code4, code3, code2, code1, code0, done,
    sel_n63, sel_n62, sel_n61, sel_n60, sel_n59, sel_n58, sel_n57, sel_n56,
    sel_n55, sel_n54, sel_n53, sel_n52, sel_n51, sel_n50, sel_n49, sel_n48,
    sel_n47, sel_n46, sel_n45, sel_n44, sel_n43, sel_n42, sel_n41, sel_n40,
    sel_n39, sel_n38, sel_n37, sel_n36, sel_n35, sel_n34, sel_n33, sel_n32,
    sel_n31, sel_n30, sel_n29, sel_n28, sel_n27, sel_n26, sel_n25, sel_n24,
    sel_n23, sel_n22, sel_n21, sel_n20, sel_n19, sel_n18, sel_n17, sel_n16,
    sel_n15, sel_n14, sel_n13, sel_n12, sel_n11, sel_n10, sel_n9, sel_n8,
    sel_n7, sel_n6, sel_n5, sel_n4, sel_n3, sel_n2, sel_n1, sel_n0
);
  input clk, rst, hi, nb;
  output code5, code4, code3, code2, code1, code0, done;
  output
    sel_n63, sel_n62, sel_n61, sel_n60, sel_n59, sel_n58, sel_n57, sel_n56,
    sel_n55, sel_n54, sel_n53, sel_n52, sel_n51, sel_n50, sel_n49, sel_n48,
    sel_n47, sel_n46, sel_n45, sel_n44, sel_n43, sel_n42, sel_n41, sel_n40,
    sel_n39, sel_n38, sel_n37, sel_n36, sel_n35, sel_n34, sel_n33, sel_n32,
    sel_n31, sel_n30, sel_n29, sel_n28, sel_n27, sel_n26, sel_n25, sel_n24,
    sel_n23, sel_n22, sel_n21, sel_n20, sel_n19, sel_n18, sel_n17, sel_n16,
    sel_n15, sel_n14, sel_n13, sel_n12, sel_n11, sel_n10, sel_n9, sel_n8,
    sel_n7, sel_n6, sel_n5, sel_n4, sel_n3, sel_n2, sel_n1, sel_n0;

  reg  [5:0] tap;    // the register: decided bits, the trial bit, zeros below
  reg  [5:0] trial;  // one-hot: the bit under trial
  reg        done_q;
  wire [5:0] kept = hi ? (tap & ~trial) : tap;
  wire [5:0] other = (tap == 6'd63) ? 6'd62 : tap + 6'd1;
  wire [5:0] applied = (done_q && nb) ? other : tap;
  wire [5:0] code = {~applied[5], applied[4:0]};

  always @(posedge clk or posedge rst) begin
    if (rst) begin
      tap <= 6'b100000;
      trial <= 6'b100000;
      done_q <= 1'b0;
    end else if (!done_q) begin
      if (trial[0]) begin
        tap <= kept;
        done_q <= 1'b1;
      end else begin
        tap <= kept | (trial >> 1);
        trial <= trial >> 1;
      end
    end
  end

  assign {code5, code4, code3, code2, code1, code0} = code;
  assign done = done_q;

  sescap_trim dec (
      .trim(code),
      .sel_n({
        sel_n63, sel_n62, sel_n61, sel_n60, sel_n59, sel_n58, sel_n57, sel_n56,
        sel_n55, sel_n54, sel_n53, sel_n52, sel_n51, sel_n50, sel_n49, sel_n48,
        sel_n47, sel_n46, sel_n45, sel_n44, sel_n43, sel_n42, sel_n41, sel_n40,
        sel_n39, sel_n38, sel_n37, sel_n36, sel_n35, sel_n34, sel_n33, sel_n32,
        sel_n31, sel_n30, sel_n29, sel_n28, sel_n27, sel_n26, sel_n25, sel_n24,
        sel_n23, sel_n22, sel_n21, sel_n20, sel_n19, sel_n18, sel_n17, sel_n16,
        sel_n15, sel_n14, sel_n13, sel_n12, sel_n11, sel_n10, sel_n9, sel_n8,
        sel_n7, sel_n6, sel_n5, sel_n4, sel_n3, sel_n2, sel_n1, sel_n0
      })
  );
endmodule
