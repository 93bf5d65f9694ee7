// SAR control reset test

`timescale 1ns / 1ps

module tb_sar_reset;

  localparam real HALF_PERIOD = 15.625;
  localparam int  OUTPUT_BITS = 47;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic cal_en = 1'b0;
  logic comp_p = 1'b0;
  logic comp_n = 1'b1;

  wire               track, strobe, stack, integ, grst, eq;
  wire        [10:0] dp, dn;
  wire signed [15:0] dout;
  wire               dvalid, cal_done, cal_err;

  sar_control dut (.*);

  always #(HALF_PERIOD) clk = ~clk;

  // Toggle the comparator so that every decision path is exercised
  always @(posedge clk) begin
    #5;
    comp_p = !comp_p;
    comp_n = !comp_p;
  end

  // Output bits that have been X or Z at any sample
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  bit                     sampling = 1'b0;
  int                     samples = 0;

  assign outputs = {track, strobe, stack, integ, grst, eq, dp, dn, dout, dvalid, cal_done, cal_err};

  function automatic int count_unknown(input logic [OUTPUT_BITS-1:0] bits);
    int n = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) n++;
    return n;
  endfunction

  function automatic int unknown_bits;
    int n = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) if (ever_unknown[i]) n++;
    return n;
  endfunction

  function automatic string bit_name(input int i);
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
    for (int i = 0; i < OUTPUT_BITS; i++)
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
    $display("reset test: %0d of %0d output bits unknown before reset", unknown_before, OUTPUT_BITS);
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

    repeat (40) @(posedge clk);
    #2;
    $display("reset test: %0d samples from reset through two conversions", samples);
    for (int i = OUTPUT_BITS - 1; i >= 0; i--)
      if (ever_unknown[i]) $display("reset test: %s was unknown", bit_name(i));
    $display("reset_unknowns = %0d", unknown_bits());
    $finish;
  end

endmodule
