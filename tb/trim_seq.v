// Trim bench helper for ngspice d_cosim through Verilator
//
// The d_cosim instance lists every bit from the most significant down:
//   [part clk rdy5 ... rdy0 dec5 ... dec0]
//   [phase5 ... phase0 pd cal fail miss clip extend
//    code1_11 ... code1_0 code2_11 ... code2_0 ... code6_11 ... code6_0
//    trim59 ... trim0]
// part low runs the fine codes of every slice, part high the code blocks and the pd release.
// rdy5, dec5 and code1 belong to comparator 1. Each code is a 12-bit two's complement
// count of 0.05 mV steps. Vectors stay within 32 bits because the shim reads wider ones
// wrongly, and the narrow status vector comes first because Verilator orders ports by
// width class and then as declared.

`timescale 1ns / 1ps

module trim_seq (
    input  wire [13:0] inputs,
    output wire [11:0] status,
    output wire [23:0] code_12,
    output wire [23:0] code_34,
    output wire [23:0] code_56,
    output wire [29:0] trim_high,
    output wire [29:0] trim_low
);

  wire [5:0][11:0] code;
  wire [59:0]      trim;
  wire [5:0]       phase;
  wire             pd;
  wire             cal;
  wire             fail;
  wire             miss;
  wire             clip;
  wire             extend;

  // The trim bench clocks at 100 MHz, so eight cycles give the wells 80 ns after a coarse change.
  search_seq #(
      .RESIDUAL(1'b0),
      .SETTLE_CYCLES(8)
  ) sequencer (
      .clk(inputs[12]),
      .part(inputs[13]),
      .rdy(inputs[11:6]),
      .dec(inputs[5:0]),
      .code(code),
      .trim(trim),
      .phase(phase),
      .pd(pd),
      .cal(cal),
      .fail(fail),
      .miss(miss),
      .clip(clip),
      .extend(extend)
  );

  assign status = {phase, pd, cal, fail, miss, clip, extend};
  assign code_12 = {code[0], code[1]};
  assign code_34 = {code[2], code[3]};
  assign code_56 = {code[4], code[5]};
  assign trim_high = trim[59:30];
  assign trim_low = trim[29:0];

endmodule
