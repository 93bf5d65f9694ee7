// Start-up search testbench

`timescale 1ns / 1ps

module tb_search;

  localparam real HALF_PERIOD = 15.625;
  localparam int  MAX_CONVERSIONS = 4096;
  localparam int  FIRST_CONVERSION_EDGE = 4;
  localparam int  MISMATCHES_SHOWN = 40;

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

  // Case contents
  string case_name = "";
  int    conversions = 0;
  int    expected_words[4];
  int    expected_err = 0;
  int    done_clock = 0;
  int    force_of[MAX_CONVERSIONS];
  int    code_of[MAX_CONVERSIONS];
  int    dither_of[MAX_CONVERSIONS];
  byte   decision_of[MAX_CONVERSIONS][11];

  int mismatches = 0;
  int seed = 7;

  task automatic mismatch(input string message);
    mismatches++;
    if (mismatches <= MISMATCHES_SHOWN) $display("MISMATCH at %0.3f ns: %s", $realtime, message);
  endtask

  // Stop on a case that cannot be read, with no summary line
  task automatic unreadable(input string message);
    $display("ERROR: case %s: %s", case_name, message);
    $finish;
  endtask

  task automatic read_key(input int file, input string key, output int value);
    string found;
    if ($fscanf(file, "%s %d", found, value) != 2 || found != key) unreadable($sformatf("no %s line", key));
  endtask

  task automatic read_case(input string path);
    int    file, number, forced, code;
    string line, key, text, dither;
    int    enable;

    file = $fopen(path, "r");
    if (file == 0) unreadable($sformatf("cannot open %s", path));
    if ($fgets(line, file) == 0 || line.substr(0, 1) != "//") unreadable("no generated-file header");
    while ($fgets(line, file) != 0 && line.substr(0, 1) == "//") ;
    if ($sscanf(line, "%s %s", key, case_name) != 2 || key != "case") unreadable("no case line");
    read_key(file, "cal_en", enable);
    cal_en = enable[0];
    if ($fscanf(file, "%s %d %d %d %d", key, expected_words[0], expected_words[1], expected_words[2],
                expected_words[3]) != 5 || key != "words")
      unreadable("no words line");
    read_key(file, "cal_err", expected_err);
    read_key(file, "cal_done_clock", done_clock);
    read_key(file, "conversions", conversions);
    if (conversions < 1 || conversions > MAX_CONVERSIONS) unreadable($sformatf("%0d conversions", conversions));
    for (int n = 0; n < conversions; n++) begin
      if ($fscanf(file, "%d %d %s %d %s", number, forced, text, code, dither) != 5 || number != n
          || text.len() != 11 || dither.len() != 1)
        unreadable($sformatf("conversion %0d", n));
      force_of[n] = forced;
      code_of[n] = code;
      case (dither[0])
        "+": dither_of[n] = 1;
        "-": dither_of[n] = -1;
        "0": dither_of[n] = 0;
        default: unreadable($sformatf("dither of conversion %0d", n));
      endcase
      for (int j = 0; j < 11; j++) begin
        case (text[j])
          "+": decision_of[n][j] = 1;
          "-": decision_of[n][j] = -1;
          "0": decision_of[n][j] = 0;
          default: unreadable($sformatf("decision %0d of conversion %0d", j, n));
        endcase
      end
    end
    $fclose(file);
  endtask

  // Frame position from rising edges counted after release
  int  edge_count = 0;
  bit  released = 1'b0;
  int  conversion = -1;
  int  clock = -1;

  always @(posedge clk) begin
    if (released) begin
      edge_count++;
      if (edge_count >= FIRST_CONVERSION_EDGE) begin
        conversion = (edge_count - FIRST_CONVERSION_EDGE) / 16;
        clock = (edge_count - FIRST_CONVERSION_EDGE) % 16;
      end
    end
  end

  function automatic bit in_case;
    return conversion >= 0 && conversion < conversions;
  endfunction

  // Drive the comparator
  // A decision appears 5 ns after its strobe rises and is replaced by a random
  // value 5 ns after the capturing fall. Where no strobe is due the value is
  // random too, so a captured neutral or forced decision is seen.
  always @(posedge clk) begin
    #5;
    if (in_case() && clock >= 3 && clock <= 13 && decision_of[conversion][clock-3] != 0
        && (force_of[conversion] < 0 || clock - 3 > force_of[conversion]))
      comp_p = decision_of[conversion][clock-3] > 0;
    else comp_p = 1'($random(seed));
    comp_n = !comp_p;
  end

  always @(negedge clk) begin
    #5;
    comp_p = 1'($random(seed));
    comp_n = !comp_p;
  end

  // Compare strobes, codes and flags 2 ns after each rise
  always @(posedge clk) begin
    bit expect_strobe, expect_done;
    #2;
    if (in_case()) begin
      expect_strobe = clock >= 3 && clock <= 13 && (force_of[conversion] < 0 || clock - 3 > force_of[conversion]);
      if (strobe !== expect_strobe)
        mismatch($sformatf("conversion %0d clock %0d: strobe %b, expected %b", conversion, clock, strobe,
                           expect_strobe));
      if (force_of[conversion] >= 0 && track !== 1'b0)
        mismatch($sformatf("conversion %0d clock %0d: track high in a search conversion", conversion, clock));
      if (clock >= 1 && clock <= 3 && (dp[1] !== (dither_of[conversion] > 0) || dn[1] !== (dither_of[conversion] < 0)))
        mismatch($sformatf("conversion %0d clock %0d: decision 10 held at %b%b, dither %0d", conversion, clock,
                           dp[1], dn[1], dither_of[conversion]));
      if (clock >= 4 && clock <= 12 && (dp[1] !== 1'b0 || dn[1] !== 1'b0))
        mismatch($sformatf("conversion %0d clock %0d: decision 10 not released", conversion, clock));
      if (clock == 14) begin
        if (dvalid !== 1'b1) mismatch($sformatf("conversion %0d: dvalid %b", conversion, dvalid));
        if (dout !== 16'(code_of[conversion]))
          mismatch($sformatf("conversion %0d: dout %0d, expected %0d", conversion, dout, code_of[conversion]));
      end
    end
    if (released) begin
      expect_done = done_clock > 0 && edge_count >= done_clock;
      if (cal_done !== expect_done)
        mismatch($sformatf("clock %0d after release: cal_done %b, expected %b", edge_count, cal_done, expect_done));
      if (cal_err !== (expect_done && expected_err != 0))
        mismatch($sformatf("clock %0d after release: cal_err %b, expected %b", edge_count, cal_err,
                           expect_done && expected_err != 0));
    end
  end

  // Compare the stored words
  task automatic compare_words;
    int stored[4];
    stored[0] = dut.correction_w256;
    stored[1] = dut.correction_w128;
    stored[2] = dut.correction_w64;
    stored[3] = dut.correction_w32;
    for (int i = 0; i < 4; i++)
      if (stored[i] != expected_words[i])
        mismatch($sformatf("word %0d (w256 first): %0d, expected %0d", i, stored[i], expected_words[i]));
  endtask

  initial begin
    string path;
    if (!$value$plusargs("case=%s", path)) unreadable("no +case=PATH");
    read_case(path);
    $display("tb_search %s: %0d conversions, cal_en %b", case_name, conversions, cal_en);

    // Start from unknown registers with the clock running
    repeat (2) @(posedge clk);
    #3;
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    @(negedge clk);
    #7;
    rst_n = 1'b1;
    released = 1'b1;

    // Run every conversion of the case and two clocks more
    wait (conversion == conversions);
    repeat (2) @(posedge clk);
    #3;
    compare_words();
    $display("tb_search %s: mismatches = %0d over %0d conversions", case_name, mismatches, conversions);
    $finish;
  end

endmodule
