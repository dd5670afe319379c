// Calibration and trip-point search helper for ngspice d_cosim through Verilator
//
// The d_cosim instance lists every bit from the most significant down:
//   [clk por_n rst_n pd start done d5 d4 d3 d2 d1 d0 last]
//   [cal busy fail done_q dq5 ... dq0 searching finished level15 ... level0
//    trim59 ... trim30] [trim29 ... trim0]
// last chooses the transition that comparator 6 decides. level is a two's complement count of
// 1.25 uV steps of the differential input. cal_ctrl
// sits in the same library, because two Verilator libraries in one ngspice run crash it.

`timescale 1ns / 1ps

module trip_cosim #(
    parameter logic [3:0] SETTLE_CYCLES = 4'd3,
    parameter logic [2:0] MAJORITY = 3'd1
) (
    input  wire [12:0] inputs,
    output wire [27:0] status,
    output wire [29:0] trim_high,
    output wire [29:0] trim_low
);

  wire               cal;
  wire               busy;
  wire               fail;
  wire [5:0]         d_q;
  wire               done_q;
  wire [59:0]        trim;
  wire signed [15:0] level;
  wire               searching;
  wire               finished;

  cal_ctrl calibration (
      .clk(inputs[12]),
      .por_n(inputs[11]),
      .rst_n(inputs[10]),
      .pd(inputs[9]),
      .start(inputs[8]),
      .done(inputs[7]),
      .d(inputs[6:1]),
      .settle_cycles(SETTLE_CYCLES),
      .majority(MAJORITY),
      .cal(cal),
      .trim(trim),
      .busy(busy),
      .fail(fail),
      .d_q(d_q),
      .done_q(done_q)
  );

  trip_seq sequencer (
      .clk(inputs[12]),
      .busy(busy),
      .last_comparator(inputs[0]),
      .d(inputs[6:1]),
      .level(level),
      .searching(searching),
      .finished(finished)
  );

  assign status = {cal, busy, fail, done_q, d_q, searching, finished, level};
  assign trim_high = trim[59:30];
  assign trim_low = trim[29:0];

endmodule
