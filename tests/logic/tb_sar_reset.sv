// SAR control reset test

`timescale 1ns / 1ps

module tb_sar_reset;

  localparam real HALF_PERIOD = 15.625;
  localparam int  OUTPUT_BITS = 47;
  localparam int  SEARCH_CLOCKS = 3900;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic comp_p = 1'b0;
  logic comp_n = 1'b1;

  // One controller with CAL_EN low and one with it high, which runs the search
  wire [OUTPUT_BITS-1:0] outputs_low, outputs_high;

  sar_control dut_low (
      .clk(clk), .rst_n(rst_n), .cal_en(1'b0), .comp_p(comp_p), .comp_n(comp_n),
      .track(outputs_low[46]), .strobe(outputs_low[45]), .stack(outputs_low[44]), .integ(outputs_low[43]),
      .grst(outputs_low[42]), .eq(outputs_low[41]), .dp(outputs_low[40:30]), .dn(outputs_low[29:19]),
      .dout(outputs_low[18:3]), .dvalid(outputs_low[2]), .cal_done(outputs_low[1]), .cal_err(outputs_low[0])
  );

  sar_control dut_high (
      .clk(clk), .rst_n(rst_n), .cal_en(1'b1), .comp_p(comp_p), .comp_n(comp_n),
      .track(outputs_high[46]), .strobe(outputs_high[45]), .stack(outputs_high[44]), .integ(outputs_high[43]),
      .grst(outputs_high[42]), .eq(outputs_high[41]), .dp(outputs_high[40:30]), .dn(outputs_high[29:19]),
      .dout(outputs_high[18:3]), .dvalid(outputs_high[2]), .cal_done(outputs_high[1]), .cal_err(outputs_high[0])
  );

  always #(HALF_PERIOD) clk = ~clk;

  // Toggle the comparator so that every decision path is exercised
  always @(posedge clk) begin
    #5;
    comp_p = !comp_p;
    comp_n = !comp_p;
  end

  // Output bits that have been X or Z at any sample, CAL_EN high in the upper half
  logic [2*OUTPUT_BITS-1:0] outputs;
  logic [2*OUTPUT_BITS-1:0] ever_unknown = '0;
  bit                       sampling = 1'b0;
  int                       samples = 0;

  assign outputs = {outputs_high, outputs_low};

  function automatic int count_unknown(input logic [2*OUTPUT_BITS-1:0] bits);
    int n = 0;
    for (int i = 0; i < 2 * OUTPUT_BITS; i++) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) n++;
    return n;
  endfunction

  function automatic int unknown_bits;
    int n = 0;
    for (int i = 0; i < 2 * OUTPUT_BITS; i++) if (ever_unknown[i]) n++;
    return n;
  endfunction

  function automatic string bit_name(input int position);
    int i;
    i = position % OUTPUT_BITS;
    return {position >= OUTPUT_BITS ? "cal_en high: " : "cal_en low: ", signal_name(i)};
  endfunction

  function automatic string signal_name(input int i);
    if (i == 46) return "track";
    if (i == 45) return "strobe";
    if (i == 44) return "stack";
    if (i == 43) return "integ";
    if (i == 42) return "grst";
    if (i == 41) return "eq";
    if (i >= 30) return $sformatf("dp[%0d]", i - 30);
    if (i >= 19) return $sformatf("dn[%0d]", i - 19);
    if (i >= 3) return $sformatf("dout[%0d]", i - 3);
    if (i == 2) return "dvalid";
    if (i == 1) return "cal_done";
    return "cal_err";
  endfunction

  task automatic sample;
    samples++;
    for (int i = 0; i < 2 * OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) ever_unknown[i] = 1'b1;
  endtask

  always @(clk) begin
    #1;
    if (sampling) sample();
  end

  initial begin
    int unknown_before;

    // Run two clocks with every register unknown
    repeat (2) @(posedge clk);
    #3;
    unknown_before = count_unknown(outputs);
    $display("reset test: %0d of %0d output bits unknown before reset", unknown_before, 2 * OUTPUT_BITS);
    if (unknown_before == 0)
      $display("ERROR: outputs known before reset, so the registers did not start unknown");

    // Assert between edges and sample before the next edge
    rst_n = 1'b0;
    sampling = 1'b1;
    #1;
    sample();
    $display("reset test: rst_n asserted at %0.3f ns, %0d bits unknown", $realtime - 1.0,
             count_unknown(outputs));

    repeat (4) @(posedge clk);
    @(negedge clk);
    #7;
    rst_n = 1'b1;
    $display("reset test: rst_n released at %0.3f ns", $realtime);

    repeat (SEARCH_CLOCKS) @(posedge clk);
    #2;
    if (outputs_high[1] !== 1'b1) $display("ERROR: cal_done low %0d clocks after release", SEARCH_CLOCKS);
    $display("reset test: %0d samples from reset through the search and two conversions", samples);
    for (int i = 2 * OUTPUT_BITS - 1; i >= 0; i--)
      if (ever_unknown[i]) $display("reset test: %s was unknown", bit_name(i));
    $display("reset_unknowns = %0d", unknown_bits());
    $finish;
  end

endmodule
