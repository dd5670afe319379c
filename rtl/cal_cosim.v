// cal_ctrl for ngspice d_cosim through Verilator
//
// The d_cosim instance lists every bit from the most significant down:
//   [clk por_n rst_n pd start done d5 d4 d3 d2 d1 d0]
//   [cal busy fail done_q dq5 dq4 dq3 dq2 dq1 dq0 trim59 trim58 ... trim1 trim0]
// The shim reads a vector wider than 32 bits wrongly, so the trim bus leaves in two
// halves. Verilator orders ports by width class and then as declared, which is why
// the narrow status vector comes first.

`timescale 1ns / 1ps

module cal_cosim #(
    parameter logic [3:0] SETTLE_CYCLES = 4'd3,
    parameter logic [2:0] MAJORITY = 3'd1
) (
    input  wire [11:0] inputs,
    output wire [9:0]  status,
    output wire [29:0] trim_high,
    output wire [29:0] trim_low
);

  wire        cal;
  wire        busy;
  wire        fail;
  wire [5:0]  d_q;
  wire        done_q;
  wire [59:0] trim;

  cal_ctrl calibration (
      .clk(inputs[11]),
      .por_n(inputs[10]),
      .rst_n(inputs[9]),
      .pd(inputs[8]),
      .start(inputs[7]),
      .done(inputs[6]),
      .d(inputs[5:0]),
      .settle_cycles(SETTLE_CYCLES),
      .majority(MAJORITY),
      .cal(cal),
      .trim(trim),
      .busy(busy),
      .fail(fail),
      .d_q(d_q),
      .done_q(done_q)
  );

  assign status = {cal, busy, fail, done_q, d_q};
  assign trim_high = trim[59:30];
  assign trim_low = trim[29:0];

endmodule
