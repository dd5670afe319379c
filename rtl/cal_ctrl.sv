// Coarse-fine offset calibration of the six comparators.
// With cal high every comparator sees only its own offset, and we search all six at once,
// first the coarse code and then the fine code, each by successive approximation over the
// signed codes -15..+15. A comparator that reads 1 has its trip point too low and keeps the
// trial bit. The search runs in working registers and is copied into the always-on trim
// registers only when it completes, so pd, a reset or a step that never finishes leaves the
// last complete codes in place.

`timescale 1ns / 1ps

module cal_ctrl (
    input  logic        clk,
    input  logic        por_n,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        start,
    input  logic [5:0]  d,
    input  logic        done,
    input  logic [3:0]  settle_cycles,
    input  logic [2:0]  majority,
    output logic        cal,
    output logic [59:0] trim,
    output logic        busy,
    output logic        fail,
    output logic [5:0]  d_q,
    output logic        done_q
);

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] SETTLE = 2'd1;
  localparam logic [1:0] DECIDE = 2'd2;

  // Codes are held as the signed code plus 16. A final 0 (every decision down) is read as -15.
  function automatic logic [4:0] sign_magnitude(input logic [4:0] offset_code);
    if (offset_code[4]) sign_magnitude = {1'b0, offset_code[3:0]};
    else if (offset_code == 5'd0) sign_magnitude = {1'b1, 4'd15};
    else sign_magnitude = {1'b1, 4'd0 - offset_code[3:0]};
  endfunction

  logic [1:0]      state;
  logic            running;
  logic            fine_phase;
  logic [2:0]      bit_index;
  logic [3:0]      settle_count;
  logic [2:0]      votes;
  logic [1:0]      misses;
  logic [5:0][2:0] ones;
  logic [5:0][4:0] work_coarse;
  logic [5:0][4:0] work_fine;
  logic [59:0]     kept;
  logic            start_seen;
  logic            pd_seen;
  logic            stop;

  logic [2:0]      vote_target;
  logic [4:0]      trial_bit;
  logic [4:0]      next_bit;
  logic            launch;
  logic            step_complete;
  logic            decision;
  logic            commit;
  logic [5:0][2:0] ones_next;
  logic [5:0][4:0] resolved_coarse;
  logic [5:0][4:0] resolved_fine;
  logic [59:0]     work_trim;
  logic [59:0]     final_trim;

  // Decision bookkeeping
  assign vote_target = (majority == 3'd0) ? 3'd1 : majority;
  assign trial_bit = 5'd1 << bit_index;
  assign next_bit = (bit_index == 3'd0) ? 5'd0 : (5'd1 << (bit_index - 3'd1));
  assign stop = pd || pd_seen || !rst_n;
  assign launch = (state == IDLE) && start && !start_seen && !stop;
  assign step_complete = ({1'b0, votes} + 4'd1) >= {1'b0, vote_target};
  assign decision = (state == DECIDE) && done && step_complete && !stop;
  assign commit = decision && fine_phase && (bit_index == 3'd0);

  // A trial bit stays when the vote says the trip point is still too low.
  for (genvar k = 0; k < 6; k++) begin : slot
    logic up;

    assign ones_next[k] = ones[k] + {2'b00, d[5-k]};
    assign up = {ones_next[k], 1'b0} > {1'b0, vote_target};
    assign resolved_coarse[k] = up ? work_coarse[k] : work_coarse[k] & ~trial_bit;
    assign resolved_fine[k] = up ? work_fine[k] : work_fine[k] & ~trial_bit;

    assign work_trim[10*k +: 10] = {sign_magnitude(work_fine[k]), sign_magnitude(work_coarse[k])};
    assign final_trim[10*k +: 10] = {sign_magnitude(resolved_fine[k]), sign_magnitude(work_coarse[k])};
  end

  assign trim = running ? work_trim : kept;
  assign cal = running;
  assign busy = running;

  // Converter outputs
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      d_q <= 6'd0;
      done_q <= 1'b0;
    end else begin
      d_q <= d;
      done_q <= done;
    end
  end

  // Always-on trim registers
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) kept <= 60'd0;
    else if (commit) kept <= final_trim;
  end

  // pd caught asynchronously
  // A pd pulse that rises and falls between two clock edges still pulls every well to vdd,
  // so it must abort the search like a long one. The flop holds it until the next edge.
  always_ff @(posedge clk or negedge por_n or posedge pd) begin
    if (!por_n) pd_seen <= 1'b0;
    else if (pd) pd_seen <= 1'b1;
    else pd_seen <= 1'b0;
  end

  // Search
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      state <= IDLE;
      running <= 1'b0;
      fail <= 1'b0;
      fine_phase <= 1'b0;
      bit_index <= 3'd0;
      settle_count <= 4'd0;
      votes <= 3'd0;
      misses <= 2'd0;
      ones <= '0;
      work_coarse <= '0;
      work_fine <= '0;
      start_seen <= 1'b0;
    end else begin
      if (!start) start_seen <= 1'b0;

      if (stop) begin
        state <= IDLE;
        running <= 1'b0;
        if (!rst_n) fail <= 1'b0;
      end else if (launch) begin
        start_seen <= 1'b1;
        running <= 1'b1;
        fail <= 1'b0;
        fine_phase <= 1'b0;
        bit_index <= 3'd4;
        votes <= 3'd0;
        misses <= 2'd0;
        ones <= '0;
        for (int k = 0; k < 6; k++) begin
          work_coarse[k] <= 5'd16;
          work_fine[k] <= 5'd16;
        end
        settle_count <= settle_cycles;
        state <= (settle_cycles == 4'd0) ? DECIDE : SETTLE;
      end else if (state == SETTLE) begin
        if (settle_count <= 4'd1) state <= DECIDE;
        else settle_count <= settle_count - 4'd1;
      end else if (state == DECIDE && !done) begin
        // A conversion that did not finish is no decision. The step is retried three
        // times, and a fourth miss abandons the search with the kept codes untouched.
        if (misses == 2'd3) begin
          state <= IDLE;
          running <= 1'b0;
          fail <= 1'b1;
        end else begin
          misses <= misses + 2'd1;
        end
      end else if (state == DECIDE && !step_complete) begin
        votes <= votes + 3'd1;
        ones <= ones_next;
      end else if (decision) begin
        votes <= 3'd0;
        misses <= 2'd0;
        ones <= '0;

        for (int k = 0; k < 6; k++) begin
          if (fine_phase) work_fine[k] <= resolved_fine[k] | next_bit;
          else work_coarse[k] <= resolved_coarse[k] | next_bit;
        end

        if (bit_index != 3'd0) begin
          bit_index <= bit_index - 3'd1;
        end else begin
          fine_phase <= 1'b1;
          bit_index <= 3'd4;
        end

        // Every new coarse code, the final one included, gets its settling cycles.
        if (commit) begin
          state <= IDLE;
          running <= 1'b0;
        end else if (!fine_phase && settle_cycles != 4'd0) begin
          settle_count <= settle_cycles;
          state <= SETTLE;
        end
      end
    end
  end

endmodule
