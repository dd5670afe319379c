// Self-checking testbench of cal_ctrl against six behavioural comparators

`timescale 1ns / 1ps

module cal_ctrl_tb;

  logic        clk = 1'b0;
  logic        por_n = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd = 1'b0;
  logic        start = 1'b0;
  logic [5:0]  d = 6'd0;
  logic        done = 1'b0;
  logic [3:0]  settle_cycles = 4'd3;
  logic [2:0]  majority = 3'd1;
  logic        cal;
  logic [59:0] trim;
  logic        busy;
  logic        fail;
  logic [5:0]  d_q;
  logic        done_q;

  cal_ctrl dut (.*);

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %t", name, $realtime);
    end
  endtask

  // Clock, 25 ns with 25% high
  always begin
    #18.75 clk = 1'b1;
    #6.25 clk = 1'b0;
  end

  // Comparator model, offsets and trim gains in mV
  real offset [6];
  real coarse_gain [6] = '{4.0, 3.6, 4.4, 5.0, 3.2, 4.8};
  real fine_gain [6] = '{0.60, 0.55, 0.65, 0.50, 0.70, 0.58};

  function automatic int field(input logic [59:0] bus, input int k, input int lsb);
    logic [4:0] code;
    code = bus[10*k + lsb +: 5];
    field = code[4] ? -int'(code[3:0]) : int'(code[3:0]);
  endfunction

  function automatic int coarse_code(input logic [59:0] bus, input int k);
    coarse_code = field(bus, k, 0);
  endfunction

  function automatic int fine_code(input logic [59:0] bus, input int k);
    fine_code = field(bus, k, 5);
  endfunction

  function automatic real trip(input int k, input int coarse, input int fine);
    trip = offset[k] + coarse_gain[k] * coarse + fine_gain[k] * fine;
  endfunction

  // The wells follow a coarse code two cycles after it is applied.
  int well_early [6];
  int well [6];

  always @(posedge clk) begin
    for (int k = 0; k < 6; k++) begin
      well_early[k] <= coarse_code(trim, k);
      well[k] <= well_early[k];
    end
  end

  // Conversions counted from the first one of a calibration, with optional misses
  // (done held low) and one comparator that is wrong on every third conversion.
  // A missed conversion carries inverted decisions, so any use of it moves the codes.
  int conversion = 0;
  int miss_from = -1;
  int miss_to = -1;
  int late_miss_from = -1;
  int late_miss_to = -1;
  int noisy = -1;

  always @(negedge clk) begin
    logic [5:0] decision;

    done <= 1'b0;
    for (int k = 0; k < 6; k++)
      decision[5-k] = trip(k, well[k], fine_code(trim, k)) < 0.0;
    if (busy && noisy >= 0 && conversion % 3 == 1) decision[5-noisy] = !decision[5-noisy];
    if (busy && ((conversion >= miss_from && conversion < miss_to) ||
                 (conversion >= late_miss_from && conversion < late_miss_to))) begin
      #3 d <= ~decision;
    end else begin
      #3 d <= decision;
      done <= 1'b1;
    end
    if (busy) conversion++;
  end

  // cal may move only while clk is high
  int cal_moves_low = 0;

  always @(cal) if (por_n && clk !== 1'b1) cal_moves_low++;

  // Calibration runs
  int busy_cycles = 0;

  always @(posedge clk) if (busy) busy_cycles++;

  task automatic request;
    @(negedge clk);
    conversion = 0;
    busy_cycles = 0;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic calibrate;
    request();
    for (int cycle = 0; cycle < 100 && busy; cycle++) @(negedge clk);
    @(negedge clk);
  endtask

  task automatic set_offsets(input real o0, o1, o2, o3, o4, o5);
    offset = '{o0, o1, o2, o3, o4, o5};
  endtask

  // Expected result: the highest code whose trip point is still below zero
  function automatic int expected_coarse(input int k);
    expected_coarse = -15;
    for (int c = -15; c <= 15; c++)
      if (trip(k, c, 0) < 0.0) expected_coarse = c;
  endfunction

  function automatic int expected_fine(input int k, input int coarse);
    expected_fine = -15;
    for (int f = -15; f <= 15; f++)
      if (trip(k, coarse, f) < 0.0) expected_fine = f;
  endfunction

  task automatic check_codes(input string name);
    int coarse;
    int fine;
    real residual;
    bit reachable;

    for (int k = 0; k < 6; k++) begin
      coarse = coarse_code(trim, k);
      fine = fine_code(trim, k);
      residual = trip(k, coarse, fine);
      check(coarse == expected_coarse(k) && fine == expected_fine(k, coarse),
            $sformatf("%s comparator %0d codes (%0d, %0d)", name, k + 1, coarse, fine));
      reachable = trip(k, -15, -15) <= 0.0 && trip(k, 15, 15) >= 0.0;
      if (reachable)
        check(residual <= 0.0 && residual >= -fine_gain[k],
              $sformatf("%s comparator %0d residual %.3f mV", name, k + 1, residual));
    end
  endtask

  logic [59:0] codes_a;
  logic [59:0] codes_b;

  initial begin
    $timeformat(-9, 2, " ns", 0);
    set_offsets(12.3, -7.9, 31.4, -22.6, 0.4, -41.0);

    // Power-on reset
    #30;
    check((^{cal, trim, busy, fail, d_q, done_q} !== 1'bx), "outputs known in power-on reset");
    check(trim == 60'd0 && !cal && !busy && !fail, "power-on reset clears trim and status");
    @(negedge clk);
    por_n = 1'b1;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check((^{cal, trim, busy, fail, d_q, done_q} !== 1'bx), "outputs known after reset");

    // Normal calibration, default settling and one decision a step
    calibrate();
    check(busy_cycles == 28, $sformatf("default calibration takes 28 cycles (%0d)", busy_cycles));
    check(!fail && !cal, "default calibration ends clean");
    check_codes("set A");
    codes_a = trim;
    check(d_q == d && done_q == done, "converter outputs captured");

    // pd and reset while idle
    pd = 1'b1;
    repeat (4) @(negedge clk);
    check(trim == codes_a && !cal, "pd keeps the trim codes");
    pd = 1'b0;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    check(trim == codes_a, "reset keeps the trim codes");

    // pd in the coarse search keeps the last complete codes
    set_offsets(-18.8, 25.1, -3.3, 9.7, -35.5, 16.2);
    request();
    repeat (7) @(negedge clk);
    check(busy && cal && trim != codes_a, "search drives working codes");
    pd = 1'b1;
    @(negedge clk);
    check(!busy && !cal && !fail && trim == codes_a, "pd in the coarse search keeps the codes");
    repeat (3) @(negedge clk);
    pd = 1'b0;
    repeat (3) @(negedge clk);
    check(!busy && trim == codes_a, "no calibration after pd release without a request");

    // A pd pulse between two rising edges aborts the search too
    request();
    repeat (9) @(negedge clk);
    check(busy && cal, "coarse search running before the short pd");
    #2 pd = 1'b1;
    #3 pd = 1'b0;
    check(!clk, "short pd falls before the next rising edge");
    @(negedge clk);
    check(!busy && !cal && !fail && trim == codes_a, "short pd in the search keeps the codes");
    repeat (3) @(negedge clk);
    check(!busy && trim == codes_a, "no calibration after the short pd without a request");

    // Reset in the fine search keeps the last complete codes
    request();
    repeat (24) @(negedge clk);
    check(busy && cal, "fine search running");
    rst_n = 1'b0;
    @(negedge clk);
    check(!busy && !cal && !fail && trim == codes_a, "reset in the fine search keeps the codes");
    rst_n = 1'b1;
    @(negedge clk);

    // A fresh calibration after the aborts
    calibrate();
    check(busy_cycles == 28 && !fail, "calibration after aborts");
    check_codes("set B");
    codes_b = trim;

    // Missed decisions are repeated: two in a coarse step, three in a fine step
    set_offsets(12.3, -7.9, 31.4, -22.6, 0.4, -41.0);
    miss_from = 7;
    miss_to = 9;
    late_miss_from = 27;
    late_miss_to = 30;
    calibrate();
    late_miss_from = -1;
    late_miss_to = -1;
    check(busy_cycles == 33 && !fail, $sformatf("five repeated steps add five cycles (%0d)", busy_cycles));
    check_codes("repeats");
    check(trim == codes_a, "repeats reach the same codes");

    // A step that never completes aborts with fail and keeps the codes
    set_offsets(-18.8, 25.1, -3.3, 9.7, -35.5, 16.2);
    miss_from = 11;
    miss_to = 1000;
    calibrate();
    check(fail && !cal && trim == codes_a, "stuck step aborts with fail, codes kept");
    check(busy_cycles == 15, $sformatf("abort after the third repeat (%0d cycles)", busy_cycles));
    miss_from = -1;
    miss_to = -1;
    calibrate();
    check(!fail && trim == codes_b, "next calibration clears fail");

    // Three decisions a step outvote a comparator that is wrong one time in three
    set_offsets(12.3, -7.9, 31.4, -22.6, 0.4, -41.0);
    majority = 3'd3;
    noisy = 2;
    calibrate();
    check(busy_cycles == 48 && !fail, $sformatf("majority of three takes 48 cycles (%0d)", busy_cycles));
    check(trim == codes_a, "majority vote rejects the wrong decisions");
    majority = 3'd1;
    noisy = -1;

    // Offsets beyond the trim reach end on the rails
    set_offsets(90.0, -90.0, 0.0, 1.1, -2.2, 3.3);
    calibrate();
    check(coarse_code(trim, 0) == -15 && fine_code(trim, 0) == -15, "high offset ends at -15, -15");
    check(coarse_code(trim, 1) == 15 && fine_code(trim, 1) == 15, "low offset ends at +15, +15");
    check_codes("rails");

    // A held request runs once
    start = 1'b1;
    repeat (30) @(negedge clk);
    check(!busy, "held start runs one calibration");
    start = 1'b0;

    // Power-on reset clears the trim registers
    por_n = 1'b0;
    #1;
    check(trim == 60'd0 && !cal && !busy && !fail, "power-on reset clears the trim registers");
    por_n = 1'b1;

    check(cal_moves_low == 0, $sformatf("cal moves only while clk is high (%0d moves)", cal_moves_low));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "cal_ctrl testbench failed");
    $finish;
  end

endmodule
