// SAR control testbench

`timescale 1ns / 1ps

module tb_sar_control;

  localparam real HALF_PERIOD = 15.625;
  localparam int  TIME_LIMIT_NS = 200000;

  // Nominal weight of decision j in LSB/32
  function automatic int weight(input int j);
    case (j)
      1: return 8192;
      2: return 4096;
      3: return 2048;
      4: return 1024;
      5: return 1024;
      6: return 512;
      7: return 256;
      8: return 128;
      9: return 64;
      10: return 37;
      11: return 19;
      default: return 0;
    endcase
  endfunction

  // Stimulus and DUT
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cal_en = 1'b0;
  logic comp_p = 1'b0;
  logic comp_n = 1'b1;

  wire               track, strobe, stack, integ, grst, eq;
  wire        [10:0] dp, dn;
  wire signed [15:0] dout;
  wire               dvalid, cal_done, cal_err;

  sar_control dut (.*);

  always #(HALF_PERIOD) clk = ~clk;

  // Bookkeeping
  string case_name;
  int    errors = 0;
  int    checks = 0;
  int    conversions = 0;
  int    seed = 1;
  bit    checking = 1'b0;

  task automatic error(input string message);
    errors++;
    if (errors <= 20) $display("ERROR at %0.3f ns: %s", $realtime, message);
  endtask

  // Reference state, updated by the edge table
  logic               exp_track, exp_strobe, exp_stack, exp_integ, exp_grst, exp_eq;
  logic        [10:0] exp_dp, exp_dn;
  logic signed [15:0] exp_dout;
  logic               exp_dvalid, exp_cal;
  int                 ref_k = 14;
  int                 sync_edges = 0;
  bit                 ref_active = 1'b0;
  logic               cal_at_release = 1'b0;

  // Search conversions since release: -1 in the tail, 0 the clearing one
  // The reference follows only the w32 blocks, in which decision 4 is forced
  // and every word is still zero.
  localparam int W32_BLOCK = 66;
  localparam int W32_CONVERSIONS = 1 + 2 * W32_BLOCK;
  localparam int W32_MINUS_FROM = 1 + W32_BLOCK;
  localparam int FORCED = 4;
  localparam int DITHERED = 10;
  int ref_conversion = -1;

  // Dither sign of a measuring conversion: bit 0 of the LFSR x^7 + x^6 + 1,
  // started at 1 with each block and stepped every two conversions, inverted
  // in the second of each pair
  function automatic bit dither_plus(input int conversion);
    logic [6:0] state = 7'd1;
    int         position;
    position = (conversion - 1) % W32_BLOCK;
    for (int n = 0; n < position / 2; n++) state = {state[5:0], state[6] ^ state[5]};
    return state[0] ^ position[0];
  endfunction

  function automatic bit measuring;
    return cal_at_release && ref_conversion >= 1 && ref_conversion < W32_CONVERSIONS;
  endfunction

  function automatic bit searching;
    return cal_at_release && ref_conversion < W32_CONVERSIONS;
  endfunction

  function automatic bit clearing;
    return cal_at_release && ref_conversion <= 0;
  endfunction

  // Decisions of the current frame: bit 11-j holds decision j, 1 for +1
  logic        [10:0] pattern = 11'b0;
  logic        [10:0] directed [$];
  int                 pattern_index = 0;

  function automatic int reference_code(input logic [10:0] plus, input logic [10:0] minus);
    int sum = 0;
    for (int j = 1; j <= 11; j++) begin
      if (plus[11-j]) sum += weight(j);
      else if (minus[11-j]) sum -= weight(j);
    end
    return sum;
  endfunction

  task automatic reference_reset;
    exp_track  = 1'b0;
    exp_strobe = 1'b0;
    exp_stack  = 1'b0;
    exp_integ  = 1'b1;
    exp_grst   = 1'b0;
    exp_eq     = 1'b1;
    exp_dp     = 11'b0;
    exp_dn     = 11'b0;
    exp_dout   = 16'sd0;
    exp_dvalid = 1'b0;
    exp_cal    = 1'b0;
    ref_k      = 14;
    sync_edges = 0;
    ref_active = 1'b0;
    ref_conversion = -1;
  endtask

  task automatic rise_actions;
    ref_k      = (ref_k + 1) % 16;
    exp_cal    = 1'b0;
    exp_dvalid = 1'b0;
    if (ref_k == 0) ref_conversion++;
    if (cal_at_release && ref_conversion >= W32_CONVERSIONS)
      error("the reference follows the search only through its w32 blocks");
    case (ref_k)
      0: begin
        exp_stack = !clearing();
        exp_track = !searching();
        exp_eq    = searching();
      end
      14: begin
        exp_stack  = 1'b0;
        exp_dvalid = 1'b1;
        exp_dout   = 16'(reference_code(exp_dp, exp_dn));
        if (measuring()) exp_dout -= 16'(dither_plus(ref_conversion) ? weight(DITHERED) : -weight(DITHERED));
      end
      15: begin
        if (!(cal_at_release && ref_conversion < 0)) begin
          exp_integ = 1'b0;
          exp_grst  = 1'b1;
          exp_eq    = 1'b0;
        end
      end
      default: ;
    endcase
    if (ref_k >= 3 && ref_k <= 13 && !(searching() && ref_k - 2 <= FORCED)) exp_strobe = 1'b1;
  endtask

  task automatic fall_actions;
    int j;
    case (ref_k)
      0: if (measuring()) begin
        exp_dp[11-DITHERED] = dither_plus(ref_conversion);
        exp_dn[11-DITHERED] = !dither_plus(ref_conversion);
      end
      2: begin
        exp_track = 1'b0;
        if (!clearing()) exp_eq = 1'b0;
      end
      3: begin
        exp_dp[11-DITHERED] = 1'b0;
        exp_dn[11-DITHERED] = 1'b0;
      end
      14: exp_integ = 1'b1;
      15: begin
        exp_grst = 1'b0;
        exp_dp   = 11'b0;
        exp_dn   = 11'b0;
      end
      default: ;
    endcase
    if (ref_k >= 3 && ref_k <= 13) begin
      j = ref_k - 2;
      exp_strobe = 1'b0;
      if (!searching() || j > FORCED) begin
        exp_dp[11-j] = pattern[11-j];
        exp_dn[11-j] = !pattern[11-j];
      end else if (j == FORCED) begin
        exp_dp[11-j] = ref_conversion < W32_MINUS_FROM;
        exp_dn[11-j] = ref_conversion >= W32_MINUS_FROM;
      end
    end
  endtask

  always @(negedge rst_n) reference_reset();

  always @(posedge rst_n) begin
    sync_edges = 0;
    cal_at_release = cal_en;
  end

  // Advance the reference (two synchronizer edges, then the frame)
  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      if (!ref_active) begin
        sync_edges++;
        if (sync_edges > 2) ref_active = 1'b1;
      end
      if (ref_active) rise_actions();
    end
  end

  always @(negedge clk) if (ref_active) fall_actions();

  // Drive the comparator
  // A decision appears 5 ns after its strobe rises. Random values are driven
  // 5 ns after every other edge, so a capture on the wrong edge is seen.
  always @(posedge clk) begin
    #5;
    if (ref_active && ref_k == 0) begin
      if (pattern_index < directed.size()) pattern = directed[pattern_index];
      else pattern = 11'($random(seed));
      pattern_index++;
    end
    if (ref_active && ref_k >= 3 && ref_k <= 13) comp_p = pattern[13-ref_k];
    else comp_p = 1'($random(seed));
    comp_n = !comp_p;
  end

  always @(negedge clk) begin
    #5;
    comp_p = 1'($random(seed));
    comp_n = !comp_p;
  end

  // Compare every output with the reference
  task automatic compare_outputs(input string where);
    string frame;
    checks++;
    frame = $sformatf("%s, clock %0d", where, ref_k);

    if ((^{track, strobe, stack, integ, grst, eq, dp, dn, dout, dvalid, cal_done, cal_err}) === 1'bx)
      error($sformatf("unknown output (%s)", frame));
    if (track !== exp_track) error($sformatf("track %b, expected %b (%s)", track, exp_track, frame));
    if (strobe !== exp_strobe)
      error($sformatf("strobe %b, expected %b (%s)", strobe, exp_strobe, frame));
    if (stack !== exp_stack) error($sformatf("stack %b, expected %b (%s)", stack, exp_stack, frame));
    if (integ !== exp_integ) error($sformatf("integ %b, expected %b (%s)", integ, exp_integ, frame));
    if (grst !== exp_grst) error($sformatf("grst %b, expected %b (%s)", grst, exp_grst, frame));
    if (eq !== exp_eq) error($sformatf("eq %b, expected %b (%s)", eq, exp_eq, frame));
    if (dp !== exp_dp) error($sformatf("dp %b, expected %b (%s)", dp, exp_dp, frame));
    if (dn !== exp_dn) error($sformatf("dn %b, expected %b (%s)", dn, exp_dn, frame));
    if (dvalid !== exp_dvalid)
      error($sformatf("dvalid %b, expected %b (%s)", dvalid, exp_dvalid, frame));
    if (dout !== exp_dout) error($sformatf("dout %0d, expected %0d (%s)", dout, exp_dout, frame));
    if (cal_done !== exp_cal)
      error($sformatf("cal_done %b, expected %b (%s)", cal_done, exp_cal, frame));
    if (cal_err !== exp_cal) error($sformatf("cal_err %b, expected %b (%s)", cal_err, exp_cal, frame));

    // Conflicting switches
    if (stack && integ) error($sformatf("stack and integ closed together (%s)", frame));
    if (integ && grst) error($sformatf("integ and grst closed together (%s)", frame));
    if (grst && stack) error($sformatf("grst and stack closed together (%s)", frame));
    if (|(dp & dn)) error($sformatf("dp and dn both set, %b (%s)", dp & dn, frame));
    if (track && !(ref_active && ref_k <= 2))
      error($sformatf("track outside its window (%s)", frame));
    if (track && eq) error($sformatf("track and eq closed together (%s)", frame));
    if (strobe && !(ref_active && ref_k >= 3 && ref_k <= 13))
      error($sformatf("strobe outside clocks 3 to 13 (%s)", frame));
  endtask

  task automatic check(input string where);
    if (checking) compare_outputs(where);
  endtask

  // Check 1 ns after and 1 ns before every edge
  always @(clk) begin
    fork
      begin
        #1;
        check(clk ? "after rise" : "after fall");
      end
      begin
        #(HALF_PERIOD - 1.0);
        check(clk ? "before fall" : "before rise");
      end
    join_none
  end

  // Count dvalid pulses, one a conversion and one clock wide
  int  dvalid_pulses = 0;
  real dvalid_rose = 0.0;
  bit  full_frame = 1'b0;

  always @(posedge dvalid) begin
    dvalid_pulses++;
    dvalid_rose = $realtime;
  end

  always @(negedge dvalid)
    if (checking && rst_n === 1'b1 && $realtime - dvalid_rose != 2.0 * HALF_PERIOD)
      error($sformatf("dvalid high for %0.3f ns", $realtime - dvalid_rose));

  always @(negedge rst_n) full_frame = 1'b0;

  always @(posedge clk) begin
    #2;
    if (checking && ref_active && ref_k == 0) begin
      if (full_frame && dvalid_pulses != 1)
        error($sformatf("%0d dvalid pulses in conversion %0d", dvalid_pulses, conversions));
      dvalid_pulses = 0;
      full_frame = 1'b1;
    end
  end

  // Log each conversion
  int codes[$];

  always @(posedge clk) begin
    #2;
    if (checking && ref_active && ref_k == 14) begin
      conversions++;
      codes.push_back(dout);
      $display("%s: conversion %0d, decisions %b, dout %0d", case_name, conversions, pattern, dout);
    end
  end

  // Sequencing helpers
  task automatic wait_clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic wait_conversions(input int n);
    int target;
    target = conversions + n;
    while (conversions < target) @(posedge clk);
  endtask

  // Change rst_n 7 ns after a falling edge, away from every edge
  task automatic assert_reset;
    @(negedge clk);
    #7;
    rst_n = 1'b0;
    #1;
    check("after async assert");
  endtask

  task automatic release_reset;
    @(negedge clk);
    #7;
    rst_n = 1'b1;
  endtask

  // Assert rst_n in the high phase of frame clock k, with no edge before the check
  task automatic reset_in_clock(input int k, input int hold_clocks);
    do begin
      @(posedge clk);
      #1;
    end while (!(ref_active && ref_k == k));
    #5;
    rst_n = 1'b0;
    $display("%s: rst_n asserted in clock %0d", case_name, k);
    #1;
    check("after async assert");
    wait_clocks(hold_clocks);
    release_reset();
  endtask

  // Start from unknown registers with the clock running
  task automatic start(input logic cal);
    cal_en = cal;
    wait_clocks(2);
    #3;
    rst_n = 1'b0;
    checking = 1'b1;
    #1;
    check("after async assert");
    wait_clocks(4);
    release_reset();
  endtask

  // Cases
  task automatic case_edges;
    start(1'b0);
    wait_conversions(8);
    wait_clocks(3);
  endtask

  task automatic case_reset;
    start(1'b0);
    wait_conversions(2);
    reset_in_clock(7, 3);
    wait_conversions(1);
    reset_in_clock(14, 2);
    wait_conversions(1);
    reset_in_clock(15, 2);
    wait_conversions(1);
    reset_in_clock(1, 5);
    wait_conversions(1);

    // Pulse rst_n low for 2 ns between edges
    @(negedge clk);
    #4;
    rst_n = 1'b0;
    #1;
    check("inside a 2 ns reset pulse");
    #1;
    rst_n = 1'b1;
    $display("%s: 2 ns reset pulse", case_name);
    wait_conversions(2);
  endtask

  task automatic case_calibration;
    $display("%s: cal_en low at release, toggled later", case_name);
    start(1'b0);
    wait_clocks(4);
    cal_en = 1'b1;
    wait_clocks(5);
    cal_en = 1'b0;
    wait_clocks(3);
    cal_en = 1'b1;
    wait_conversions(2);

    $display("%s: cal_en high at release, dropped later", case_name);
    assert_reset();
    wait_clocks(3);
    release_reset();
    wait_clocks(4);
    cal_en = 1'b0;
    wait_conversions(2);

    $display("%s: cal_en high in reset, low at release", case_name);
    assert_reset();
    cal_en = 1'b1;
    wait_clocks(3);
    cal_en = 1'b0;
    wait_clocks(2);
    release_reset();
    wait_conversions(2);

    $display("%s: cal_en low in reset, high at release, through both w32 blocks", case_name);
    assert_reset();
    wait_clocks(3);
    cal_en = 1'b1;
    wait_clocks(2);
    release_reset();
    wait_clocks(4);
    cal_en = 1'b0;
    wait_conversions(W32_CONVERSIONS - 1);
  endtask

  task automatic case_decoder;
    // Directed codes: both ends, alternating bits, and pairs that differ only
    // by swapping decisions 4 and 5, which must decode to one code
    directed.push_back(11'b11111111111);
    directed.push_back(11'b00000000000);
    directed.push_back(11'b10101010101);
    directed.push_back(11'b01010101010);
    directed.push_back(11'b10010000000);
    directed.push_back(11'b10001000000);
    directed.push_back(11'b01101111111);
    directed.push_back(11'b01110111111);
    directed.push_back(11'b10000000000);
    directed.push_back(11'b01111111111);
    start(1'b0);
    wait_conversions(64);
    if (codes[0] != 17400) error($sformatf("all +1 decodes to %0d", codes[0]));
    if (codes[1] != -17400) error($sformatf("all -1 decodes to %0d", codes[1]));
    if (codes[4] != codes[5]) error($sformatf("redundant pair decodes to %0d and %0d", codes[4], codes[5]));
    if (codes[6] != codes[7]) error($sformatf("redundant pair decodes to %0d and %0d", codes[6], codes[7]));
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "edges";
    $display("%s: started", case_name);
    reference_reset();
    if (case_name == "edges") case_edges();
    else if (case_name == "reset") case_reset();
    else if (case_name == "calibration") case_calibration();
    else if (case_name == "decoder") case_decoder();
    else error($sformatf("unknown case %s", case_name));
    if (errors == 0 && checks > 0 && conversions > 0)
      $display("tb_sar_control %s: PASS, %0d checks over %0d conversions", case_name, checks, conversions);
    else
      $display("tb_sar_control %s: FAIL, %0d errors in %0d checks over %0d conversions", case_name,
               errors, checks, conversions);
    $finish;
  end

  initial begin
    #(TIME_LIMIT_NS);
    error("time limit reached");
    $display("tb_sar_control %s: FAIL, %0d errors in %0d checks", case_name, errors, checks);
    $finish;
  end

endmodule
