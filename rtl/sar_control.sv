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

  // Code of the conversion in progress
  logic signed [15:0] decoded;

  // Start-up search
  logic       searching, searching_next, clearing, clearing_next;
  logic [1:0] force_index;
  logic       force_minus;
  logic       dither_on, dither_minus;

  startup_search search (
      .clk(clk),
      .rst_n(core_rst_n),
      .enable(cal_select),
      .count(count),
      .count_next(count_next),
      .decoded(decoded),
      .dp(dp),
      .dn(dn),
      .searching(searching),
      .searching_next(searching_next),
      .clearing(clearing),
      .clearing_next(clearing_next),
      .force_index(force_index),
      .force_minus(force_minus),
      .dither_on(dither_on),
      .dither_minus(dither_minus),
      .word_w256(correction_w256),
      .word_w128(correction_w128),
      .word_w64(correction_w64),
      .word_w32(correction_w32),
      .done(cal_done),
      .error(cal_err)
  );

  // Rising-edge registers
  // The counter resets to clock 14, so the first frame after release is the
  // tail of a conversion: integ and eq open at rise 15 and the gate reset runs,
  // unless the search holds them closed through its clearing conversion.
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      count  <= 4'd14;
      dout   <= 16'sd0;
      dvalid <= 1'b0;
    end else begin
      count  <= count_next;
      dvalid <= (count_next == 4'd14);
      if (count_next == 4'd14) dout <= decoded;
    end
  end

  // Decisions, captured and applied on falling edges
  // comp_n is not read. The SR latch holds it at the inverse of comp_p, so
  // comp_p alone carries the decision. In a search conversion the decisions
  // before force_index stay neutral and the one at force_index takes the
  // forced sign at the fall that would capture it.
  logic step_plus;
  logic step_minus;

  always_comb begin
    step_plus  = comp_p;
    step_minus = !comp_p;
    if (count < 4'd3 || count > 4'd13) begin
      step_plus  = 1'b0;
      step_minus = 1'b0;
    end else if (searching && count == 4'd3 + 4'(force_index)) begin
      step_plus  = !force_minus;
      step_minus = force_minus;
    end else if (searching && count < 4'd3 + 4'(force_index)) begin
      step_plus  = 1'b0;
      step_minus = 1'b0;
    end
  end

  // Weight of the decision captured at this fall, with its stored word
  logic signed [15:0] weight [11];
  logic signed [15:0] step_nominal;
  logic signed [15:0] step_correction;
  logic signed [15:0] step_weight;

  always_comb begin
    weight[0]  = 16'sd8192;
    weight[1]  = 16'sd4096;
    weight[2]  = 16'sd2048;
    weight[3]  = 16'sd1024;
    weight[4]  = 16'sd1024;
    weight[5]  = 16'sd512;
    weight[6]  = 16'sd256;
    weight[7]  = 16'sd128;
    weight[8]  = 16'sd64;
    // Decode the two minimum cmims at their drawn weights, 1.17 and 0.59 LSB,
    // because a cell's extracted fringe of about 0.45 fF is 20 % of c0.
    weight[9]  = 16'sd37;
    weight[10] = 16'sd19;

    step_nominal = 16'sd0;
    for (int j = 0; j < 11; j++) if (count == 4'(3 + j)) step_nominal = weight[j];
    case (count)
      4'd3:    step_correction = 16'(correction_w256);
      4'd4:    step_correction = 16'(correction_w128);
      4'd5:    step_correction = 16'(correction_w64);
      4'd6:    step_correction = 16'(correction_w32);
      default: step_correction = 16'sd0;
    endcase
    step_weight = step_nominal + step_correction;
  end

  // Capture each decision and add its weight to the code
  // A search conversion holds decision 10 at the dither sign from fall 0,
  // while eq is closed, and releases it at fall 3, so the top plates sample
  // its weight. The code starts at minus that weight at its nominal value.
  always_ff @(negedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      dp      <= 11'b0;
      dn      <= 11'b0;
      decoded <= 16'sd0;
    end else if (count == 4'd15) begin
      dp      <= 11'b0;
      dn      <= 11'b0;
      decoded <= 16'sd0;
    end else if (count == 4'd0) begin
      if (dither_on) begin
        dp[1]   <= !dither_minus;
        dn[1]   <= dither_minus;
        decoded <= dither_minus ? weight[9] : -weight[9];
      end
    end else begin
      if (count == 4'd3) begin
        dp[1] <= 1'b0;
        dn[1] <= 1'b0;
      end
      for (int i = 0; i < 11; i++) begin
        if (count == 4'(13 - i)) begin
          dp[i] <= step_plus;
          dn[i] <= step_minus;
        end
      end
      if (step_plus || step_minus)
        decoded <= decoded + (step_weight ^ {16{step_minus}}) + 16'(step_minus);
    end
  end

  // Phases that move on both edges: {track, strobe, stack, integ, grst, eq}
  // The stack opens at rise 14, half a clock after decision 11 moves its
  // termination at fall 13, because a stack switch that opens while its top
  // plate is still moving takes a charge that depends on that decision.
  // Integrate then closes at fall 14.
  // A search conversion closes eq in place of the input switches, so it
  // samples a differential zero. Neutral and forced decisions get no strobe.
  // The clearing conversion keeps the stack open and the gate reset off
  // while integ and eq hold the pieces shorted. Fall 14 holds eq, which stays
  // closed from reset to rise 15 of the tail after release.
  logic [5:0] level_after_rise;
  logic [5:0] level_after_fall;
  logic [5:0] rise_half;
  logic [5:0] fall_half;
  logic       window_after_rise;
  logic       window_after_fall;
  logic       strobed;

  always_comb begin
    window_after_rise = count_next <= 4'd2;
    window_after_fall = count <= 4'd1;
    strobed = !searching || count_next > 4'd3 + 4'(force_index);
    level_after_rise = {window_after_rise && !searching_next,
                        count_next >= 4'd3 && count_next <= 4'd13 && strobed,
                        count_next <= 4'd13 && !clearing_next,
                        clearing_next,
                        count_next == 4'd15 && !clearing_next,
                        (window_after_rise && searching_next) || clearing_next};
    level_after_fall = {window_after_fall && !searching,
                        1'b0,
                        count <= 4'd13 && !clearing,
                        count == 4'd14 || clearing,
                        1'b0,
                        (window_after_fall && searching) || clearing || (count == 4'd14 && eq)};
  end

  // Each phase is the XOR of a rising-edge flop and a falling-edge flop. Only
  // one of the two flops changes at any edge, so the output cannot glitch.
  // Integrate and equalize stay closed through reset.
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) rise_half <= 6'b000101;
    else rise_half <= level_after_rise ^ fall_half;
  end

  always_ff @(negedge clk or negedge core_rst_n) begin
    if (!core_rst_n) fall_half <= 6'b0;
    else fall_half <= level_after_fall ^ rise_half;
  end

  assign {track, strobe, stack, integ, grst, eq} = rise_half ^ fall_half;

endmodule
