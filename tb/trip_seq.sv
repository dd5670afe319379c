// Trip-point search of the whole converter after calibration, one conversion a step.
// Once cal_ctrl has finished, we bisect the input over two LSB around one transition: code 31 to
// 32, which comparator 1 decides, or code 32 to 33, which comparator 6 decides. A level is set on
// a rising clock edge, sampled on the next falling edge, and its code is read on the rising edge
// after that, where the next level is set.

`timescale 1ns / 1ps

module trip_seq #(
    parameter int STEPS = 12,
    parameter logic signed [16:0] HALF_WINDOW = 17'sd12500
) (
    input  logic               clk,
    input  logic               busy,
    input  logic               last_comparator,
    input  logic [5:0]         d,
    output logic signed [15:0] level,
    output logic               searching,
    output logic               finished
);

  // level steps of 1.25 uV, so that one LSB (15.625 mV) is 12500 steps
  localparam logic signed [16:0] LSB_STEPS = 17'sd12500;

  logic               started;
  logic [4:0]         step;
  logic signed [16:0] low;
  logic signed [16:0] high;
  logic signed [16:0] centre;
  logic signed [16:0] here;
  logic [5:0]         upper_code;
  logic               above;

  assign centre = last_comparator ? LSB_STEPS : 17'sd0;
  assign upper_code = last_comparator ? 6'd33 : 6'd32;
  assign here = 17'(level);
  assign above = d >= upper_code;

  always_ff @(posedge clk) begin
    if (!started) begin
      if (busy) started <= 1'b1;
    end else if (!searching && !finished) begin
      if (!busy) begin
        searching <= 1'b1;
        low       <= centre - HALF_WINDOW;
        high      <= centre + HALF_WINDOW;
        level     <= 16'(centre);
        step      <= 5'd0;
      end
    end else if (searching) begin

      // bisection on the code just read
      if (above) high <= here;
      else low <= here;

      if (step == 5'(STEPS - 1)) begin
        searching <= 1'b0;
        finished  <= 1'b1;
      end else begin
        step  <= step + 5'd1;
        level <= 16'(above ? (low + here) >>> 1 : (here + high) >>> 1);
      end
    end
  end

  initial begin
    started   = 1'b0;
    searching = 1'b0;
    finished  = 1'b0;
    level     = 16'sd0;
  end

endmodule
