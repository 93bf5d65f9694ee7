// Coast-Shaper SAR control

`timescale 1ns / 1ps

module sar_control (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               cal_en,
    input  logic               comp_p,
    input  logic               comp_n,
    output logic               track,
    output logic               strobe,
    output logic               stack,
    output logic               integ,
    output logic               grst,
    output logic               eq,
    output logic        [10:0] dp,
    output logic        [10:0] dn,
    output logic signed [15:0] dout,
    output logic               dvalid,
    output logic               cal_done,
    output logic               cal_err
);

  // Reset synchronizer and calibration mode
  logic [1:0] reset_sync;
  logic       core_rst_n;
  logic       cal_select;

  // The mode follows cal_en for as long as the core is held in reset, so the
  // value kept is the one present at the release edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_sync <= 2'b00;
      cal_select <= 1'b0;
    end else begin
      reset_sync <= {reset_sync[0], 1'b1};
      if (!reset_sync[1]) cal_select <= cal_en;
    end
  end

  assign core_rst_n = reset_sync[1];

  // Frame counter
  logic [3:0] count;
  logic [3:0] count_next;

  assign count_next = count + 4'd1;

  // Weight corrections in LSB/32
  logic signed [8:0] correction_w256;
  logic signed [8:0] correction_w128;
  logic signed [8:0] correction_w64;
  logic signed [8:0] correction_w32;

  // Decoder
  logic signed [15:0] weight   [11];
  logic signed [15:0] decoded;

  always_comb begin
    weight[0]  = 16'sd8192 + 16'(correction_w256);
    weight[1]  = 16'sd4096 + 16'(correction_w128);
    weight[2]  = 16'sd2048 + 16'(correction_w64);
    weight[3]  = 16'sd1024 + 16'(correction_w32);
    weight[4]  = 16'sd1024;
    weight[5]  = 16'sd512;
    weight[6]  = 16'sd256;
    weight[7]  = 16'sd128;
    weight[8]  = 16'sd64;
    // Decode the two minimum cmims at their drawn weights, 1.17 and 0.59 LSB,
    // because a cell's extracted fringe of about 0.45 fF is 20 % of c0.
    weight[9]  = 16'sd37;
    weight[10] = 16'sd19;

    decoded = 16'sd0;
    for (int j = 0; j < 11; j++) begin
      if (dp[10-j]) decoded = decoded + weight[j];
      else if (dn[10-j]) decoded = decoded - weight[j];
    end
  end

  // Rising-edge registers
  // The counter resets to clock 14, so the first frame after release is the
  // tail of a conversion: integ and eq open at rise 15 and the gate reset runs.
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      count           <= 4'd14;
      eq              <= 1'b1;
      dout            <= 16'sd0;
      dvalid          <= 1'b0;
      cal_done        <= 1'b0;
      cal_err         <= 1'b0;
      correction_w256 <= 9'sd0;
      correction_w128 <= 9'sd0;
      correction_w64  <= 9'sd0;
      correction_w32  <= 9'sd0;
    end else begin
      count    <= count_next;
      eq       <= 1'b0;
      dvalid   <= (count_next == 4'd14);
      cal_done <= cal_select;
      cal_err  <= cal_select;
      if (count_next == 4'd14) dout <= decoded;

      // Hold the nominal weights
      // Zero is loaded on every clock, because synthesis turns a register
      // that only its reset writes into an undefined constant.
      correction_w256 <= 9'sd0;
      correction_w128 <= 9'sd0;
      correction_w64  <= 9'sd0;
      correction_w32  <= 9'sd0;
    end
  end

  // Decisions, captured and applied on falling edges
  // comp_n is not read. The SR latch holds it at the inverse of comp_p, so
  // comp_p alone carries the decision.
  always_ff @(negedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      dp <= 11'b0;
      dn <= 11'b0;
    end else if (count == 4'd15) begin
      dp <= 11'b0;
      dn <= 11'b0;
    end else begin
      for (int i = 0; i < 11; i++) begin
        if (count == 4'(13 - i)) begin
          dp[i] <= comp_p;
          dn[i] <= !comp_p;
        end
      end
    end
  end

  // Phases that move on both edges: {track, strobe, stack, integ, grst}
  // The stack opens at rise 14, half a clock after decision 11 moves its
  // termination at fall 13, because a stack switch that opens while its top
  // plate is still moving takes a charge that depends on that decision.
  // Integrate then closes at fall 14.
  logic [4:0] level_after_rise;
  logic [4:0] level_after_fall;
  logic [4:0] rise_half;
  logic [4:0] fall_half;

  always_comb begin
    level_after_rise = {count_next <= 4'd2,
                        count_next >= 4'd3 && count_next <= 4'd13,
                        count_next <= 4'd13,
                        1'b0,
                        count_next == 4'd15};
    level_after_fall = {count <= 4'd1, 1'b0, count <= 4'd13, count == 4'd14, 1'b0};
  end

  // Each phase is the XOR of a rising-edge flop and a falling-edge flop. Only
  // one of the two flops changes at any edge, so the output cannot glitch.
  // Integrate stays closed through reset.
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) rise_half <= 5'b00010;
    else rise_half <= level_after_rise ^ fall_half;
  end

  always_ff @(negedge clk or negedge core_rst_n) begin
    if (!core_rst_n) fall_half <= 5'b0;
    else fall_half <= level_after_fall ^ rise_half;
  end

  assign {track, strobe, stack, integ, grst} = rise_half ^ fall_half;

endmodule
