// Trip-point searches of the six bank slices inside one transient.
// The sequence is a table of segments, one per phase: holds, searches at fixed trim codes,
// and in the residual bench a calibration by cal_ctrl. A search is successive approximation
// on each slice's signed input code, where a slice that reads 1 at the rising edge has its
// input above the trip point and drops the trial bit. Every search ends with one cycle that
// holds the result, and the deck measures the input there.

`timescale 1ns / 1ps

module search_seq #(
    parameter bit RESIDUAL = 1'b1,
    parameter bit THROUGH_CHAIN = 1'b0,
    parameter int SETTLE_CYCLES = 3,
    parameter int WINDOW_BITS = 10,
    parameter int CHAIN_BITS = 8,
    parameter int STEP_BITS = 7,
    parameter int CHAIN_LEAD = 24,
    parameter int CHAIN_SETTLE_CYCLES = 2,
    parameter int LEAD_CYCLES = 2,
    parameter int PD_CYCLES = 12,
    parameter logic [3:0] CAL_SETTLE_CYCLES = 4'd3,
    parameter logic [2:0] CAL_MAJORITY = 3'd1
) (
    input  logic             clk,
    input  logic             part,
    input  logic [5:0]       rdy,
    input  logic [5:0]       dec,
    output logic [5:0][11:0] code,
    output logic [59:0]      trim,
    output logic [5:0]       phase,
    output logic             pd,
    output logic             cal,
    output logic             fail,
    output logic             miss,
    output logic             clip,
    output logic             extend
);

  localparam logic [1:0] HOLD = 2'd0;
  localparam logic [1:0] SEARCH = 2'd1;
  localparam logic [1:0] CALIBRATE = 2'd2;
  localparam logic [1:0] POWER_DOWN = 2'd3;

  localparam logic [1:0] SETTLING = 2'd0;
  localparam logic [1:0] DECIDING = 2'd1;
  localparam logic [1:0] RESULT = 2'd2;

  localparam int FULL_BITS = 11;
  localparam int RANGE_BITS = 12;
  localparam logic [7:0] SETTLE = 8'(SETTLE_CYCLES);
  localparam logic [7:0] CHAIN_SETTLE = 8'(CHAIN_SETTLE_CYCLES);

  typedef struct packed {
    logic [1:0]        kind;
    logic              endless;
    logic [7:0]        length;
    logic [7:0]        settle;
    logic signed [4:0] coarse;
    logic signed [4:0] fine;
    logic              wide;
    logic              windowed;
    logic              chained;
    logic              narrow;
    logic              keep_centre;
    logic [1:0]        spread;
    logic [2:0]        round;
  } segment_t;

  localparam logic [1:0] SAME = 2'd0;
  localparam logic [1:0] COARSE_BLOCKS = 2'd1;
  localparam logic [1:0] FINE_BLOCKS = 2'd2;

  // Fine code of a chained search: -15 to -1, then 1 to 15
  function automatic logic signed [4:0] fine_code(input logic [5:0] index);
    fine_code = (index < 6'd15) ? 5'(signed'({1'b0, index}) - 6'sd15) : 5'(signed'({1'b0, index}) - 6'sd14);
  endfunction

  // Block codes: slice k takes the codes 5k to 5k+4 of the list -15 .. -1, 1 .. 15, one a round
  function automatic logic signed [4:0] block_code(input int k, input logic [2:0] round);
    block_code = fine_code(6'(5 * k) + 6'(round));
  endfunction

  // Segment table
  function automatic segment_t segment(input logic [5:0] index);
    segment = '0;
    if (RESIDUAL && THROUGH_CHAIN) begin
      // Through the ready chain every decision is the latched bit, and one windowed search
      // follows the calibration.
      case (index)
        6'd0: segment.length = 8'(LEAD_CYCLES);
        6'd1: segment.kind = CALIBRATE;
        6'd2: begin
          segment.kind = SEARCH;
          segment.windowed = 1'b1;
        end
        default: segment.endless = 1'b1;
      endcase
    end else if (RESIDUAL) begin
      // After calibration the trip points are searched twice, at the calibration common mode
      // and at the one that each comparator meets in a conversion, which the deck sets while
      // phase 4 runs. Both search a window around zero, so a trimmed comparator costs fewer
      // decisions, and one whose trip lies outside it raises clip.
      case (index)
        6'd0: segment.length = 8'(LEAD_CYCLES);
        6'd1: segment.kind = SEARCH;
        6'd2: segment.kind = CALIBRATE;
        6'd3, 6'd4: begin
          segment.kind = SEARCH;
          segment.windowed = 1'b1;
        end
        default: segment.endless = 1'b1;
      endcase
    end else if (index == 6'd0) begin
      segment.length = 8'(LEAD_CYCLES);
    end else if (index == 6'd1) begin
      segment.kind = SEARCH;
      segment.keep_centre = 1'b1;
    end else if (!part) begin
      // Part 1: full trim both ways, then every fine code at coarse 0, each searched in a window
      // around the code before it, two steps wide where the sign changes and one elsewhere
      if (index == 6'd2 || index == 6'd3) begin
        // The trip point at full trim lies beyond 51 mV, so these two search 12 bits.
        segment.kind = SEARCH;
        segment.wide = 1'b1;
        segment.settle = SETTLE;
        segment.coarse = (index == 6'd2) ? 5'sd15 : -5'sd15;
        segment.fine = segment.coarse;
      end else if (index <= 6'd33) begin
        segment.kind = SEARCH;
        segment.fine = fine_code(index - 6'd4);
        if (index == 6'd4) begin
          segment.settle = SETTLE;
          segment.wide = 1'b1;
        end else begin
          segment.settle = CHAIN_SETTLE;
          segment.chained = 1'b1;
          segment.narrow = (index != 6'd19);
        end
      end else begin
        segment.endless = 1'b1;
      end
    end else if (index <= 6'd11) begin
      // Part 2: the coarse codes at fine 0 and the fine codes at coarse 0, in five rounds, each
      // slice taking a block of five neighbouring codes
      segment.kind = SEARCH;
      segment.spread = (index <= 6'd6) ? COARSE_BLOCKS : FINE_BLOCKS;
      segment.round = 3'((index <= 6'd6) ? index - 6'd2 : index - 6'd7);
      segment.settle = (index <= 6'd7) ? SETTLE : CHAIN_SETTLE;
      if (segment.round == 3'd0) segment.wide = 1'b1;
      else segment.chained = 1'b1;
    end else begin
      // Well settling from a pd release at the largest coarse code
      segment.coarse = 5'sd15;
      if (index == 6'd12) begin
        segment.length = SETTLE;
      end else if (index == 6'd13) begin
        segment.kind = POWER_DOWN;
        segment.length = 8'(PD_CYCLES);
      end else begin
        segment.endless = 1'b1;
      end
    end
  endfunction

  logic [5:0]       phase_count;
  logic [1:0]       stage;
  logic [7:0]       count;
  logic [3:0]       bit_index;
  logic [1:0]       misses;
  logic [5:0][11:0] trial;
  logic [5:0][11:0] centre;
  logic             powered;
  logic             cal_seen;
  logic             missed;
  logic             clipped;

  // The deck gives no reset, so the state is set at time zero.
  initial begin
    phase_count = 6'd0;
    stage = SETTLING;
    count = 8'd0;
    bit_index = 4'd0;
    misses = 2'd0;
    trial = '0;
    centre = '0;
    powered = 1'b0;
    cal_seen = 1'b0;
    missed = 1'b0;
    clipped = 1'b0;
  end

  segment_t now;
  segment_t upcoming;

  assign now = segment(phase_count);
  assign upcoming = segment(phase_count + 6'd1);
  assign phase = phase_count;
  assign miss = missed;
  assign clip = clipped;
  assign pd = (now.kind == POWER_DOWN);

  // A deck may keep the comparators firing through the next cycle when a decision is still open
  // at the clock edge. That is safe only where the same input code is taken again.
  assign extend = (now.kind == SEARCH) && (stage == DECIDING) && (misses != 2'd3);

  // Input codes
  // A chained search is centred CHAIN_LEAD steps (1.2 mV) above the trip point found before it,
  // the way that the codes of a chain move it, and starts after CHAIN_SETTLE_CYCLES cycles of
  // firing at its centre. A fine-code change kicks the untrimmed well through the coupling of the
  // decode levels, and a first decision taken on the old trip point in that cycle fell the wrong
  // way and held the whole search there.
  function automatic logic [3:0] width(input segment_t step);
    if (step.wide) width = 4'(RANGE_BITS);
    else if (step.chained) width = step.narrow ? 4'(STEP_BITS) : 4'(CHAIN_BITS);
    else if (step.windowed) width = 4'(WINDOW_BITS);
    else width = 4'(FULL_BITS);
  endfunction

  logic [3:0]  search_bits;
  logic [12:0] half_span;
  logic [11:0] trial_bit;

  assign search_bits = width(now);
  assign half_span = 13'd1 << (search_bits - 4'd1);
  assign trial_bit = 12'd1 << bit_index;

  for (genvar k = 0; k < 6; k++) begin : slice
    logic signed [13:0] value;

    assign value = $signed({2'b00, trial[k]}) - $signed({1'b0, half_span})
                   + ((now.windowed || now.chained) ? $signed({{2{centre[k][11]}}, centre[k]}) : 14'sd0)
                   + (now.chained ? 14'(CHAIN_LEAD) : 14'sd0);
    assign code[k] = (now.kind != SEARCH) ? 12'd0
                   : (value > 14'sd2047) ? 12'h7ff
                   : (value < -14'sd2048) ? 12'h800
                   : value[11:0];
  end

  // Trim codes, the same for every slice in the trim bench but for the block rounds
  function automatic logic [4:0] sign_magnitude(input logic signed [4:0] value);
    sign_magnitude = value[4] ? {1'b1, 4'(-value)} : {1'b0, value[3:0]};
  endfunction

  logic [59:0] calibrated;
  logic [59:0] stepped;
  logic        cal_busy;

  for (genvar k = 0; k < 6; k++) begin : codes
    logic signed [4:0] coarse;
    logic signed [4:0] fine;

    assign coarse = (now.spread == COARSE_BLOCKS) ? block_code(k, now.round) : now.coarse;
    assign fine = (now.spread == FINE_BLOCKS) ? block_code(k, now.round) : now.fine;
    assign stepped[10*k+:10] = {sign_magnitude(fine), sign_magnitude(coarse)};
  end

  assign trim = RESIDUAL ? calibrated : stepped;

  // Calibration by the design's own logic
  if (RESIDUAL) begin : calibration
    logic       busy;
    logic [6:0] captured;

    cal_ctrl control (
        .clk(clk),
        .por_n(powered),
        .rst_n(1'b1),
        .pd(1'b0),
        .start(now.kind == CALIBRATE),
        .d(dec),
        .done(&rdy),
        .settle_cycles(CAL_SETTLE_CYCLES),
        .majority(CAL_MAJORITY),
        .cal(cal),
        .trim(calibrated),
        .busy(busy),
        .fail(fail),
        .d_q(captured[5:0]),
        .done_q(captured[6])
    );
    assign cal_busy = busy;
  end else begin : no_calibration
    assign cal_busy = 1'b0;
    assign calibrated = 60'd0;
    assign cal = 1'b0;
    assign fail = 1'b0;
  end

  // Sequencer
  task automatic enter_next;
    logic [3:0] bits;

    bits = width(upcoming);
    phase_count <= phase_count + 6'd1;
    count <= 8'd0;
    misses <= 2'd0;
    cal_seen <= 1'b0;
    bit_index <= bits - 4'd1;
    for (int k = 0; k < 6; k++) trial[k] <= 12'd1 << (bits - 4'd1);
    stage <= (upcoming.settle == 8'd0) ? DECIDING : SETTLING;
  endtask

  always @(posedge clk) begin
    powered <= 1'b1;

    case (now.kind)
      HOLD, POWER_DOWN: begin
        if (!now.endless) begin
          if (count + 8'd1 >= now.length) enter_next();
          else count <= count + 8'd1;
        end
      end

      CALIBRATE: begin
        if (cal_busy) cal_seen <= 1'b1;
        else if (cal_seen) enter_next();
      end

      default: begin
        if (stage == SETTLING) begin
          if (count + 8'd1 >= now.settle) stage <= DECIDING;
          else count <= count + 8'd1;
        end else if (stage == DECIDING) begin
          // A cycle with a slice not ready is taken again, three times at most, and then
          // used as it is with the miss flag raised.
          if (&rdy || misses == 2'd3) begin
            if (!(&rdy)) missed <= 1'b1;
            misses <= 2'd0;
            for (int k = 0; k < 6; k++)
              trial[k] <= (dec[5-k] ? trial[k] & ~trial_bit : trial[k]) | (trial_bit >> 1);
            if (bit_index == 4'd0) stage <= RESULT;
            else bit_index <= bit_index - 4'd1;
          end else begin
            misses <= misses + 2'd1;
          end
        end else begin
          for (int k = 0; k < 6; k++) begin
            if (trial[k] == 12'd0 || {1'b0, trial[k]} == {half_span[11:0], 1'b0} - 13'd1 ||
                code[k] == 12'h7ff || code[k] == 12'h800)
              clipped <= 1'b1;
            if (now.keep_centre || upcoming.chained) centre[k] <= code[k];
          end
          enter_next();
        end
      end
    endcase
  end

endmodule
