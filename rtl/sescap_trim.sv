// sescap_trim: the trim's decoder, a static 6-to-64 one-cold decoder.
//
// Contract
//   trim[5:0]   the trim code, two's complement, -32 to +31. Code 0 is the reset
//               code: it selects the divider's tap of today's ratio, 5/6, so the
//               untrimmed output is the specification's (architecture, "Beyond the
//               specification"; design review M1).
//   sel_n[63:0] one select line a tap of the divider's fine string. Tap index
//               j = code + 32 (0 to 63), that is j = {~trim[5], trim[4:0]}: code
//               -32 selects tap 0, code 0 tap 32, code +31 tap 63. A higher index
//               is a higher output, so a higher code gives a higher output.
//               Exactly one line is low, sel_n[j]; every other line is high.
//
// Why active low: the lines drive the gates of PMOS tap switches in sescap_pass
// directly, and a PMOS conducts with its gate low. With one-cold lines no inverter
// sits between the decoder and the switches, and a line that the decoder holds
// high keeps its switch off.
//
// Static CMOS, no clock, no state: every line is a function of trim alone, and
// settles to it as soon as the decoder's supply and its inputs are valid. The flow
// (flow/constraint.sdc) bounds the delay from trim to sel_n with a max-delay.
module sescap_trim (
    input  logic [5:0]  trim,
    output logic [63:0] sel_n
);

  // Tap index: the code plus 32, which in two's complement is the sign bit inverted.
  logic [5:0] tap;
  assign tap = {~trim[5], trim[4:0]};

  always_comb begin
    for (int j = 0; j < 64; j++) begin
      sel_n[j] = (tap != 6'(j));
    end
  end

endmodule
