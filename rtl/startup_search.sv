// Coast-Shaper start-up search

`timescale 1ns / 1ps

module startup_search (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic        [ 3:0] count,
    input  logic        [ 3:0] count_next,
    input  logic signed [15:0] decoded,
    input  logic        [10:0] dp,
    input  logic        [10:0] dn,
    output logic               searching,
    output logic               searching_next,
    output logic               clearing,
    output logic               clearing_next,
    output logic        [ 1:0] force_index,
    output logic               force_minus,
    output logic               dither_on,
    output logic               dither_minus,
    output logic signed [ 8:0] word_w256,
    output logic signed [ 8:0] word_w128,
    output logic signed [ 8:0] word_w64,
    output logic signed [ 8:0] word_w32,
    output logic               done,
    output logic               error
);

  localparam logic [1:0] TAIL = 2'd0, CLEAR = 2'd1, MEASURE = 2'd2, FINISHED = 2'd3;
  localparam int SETTLING = 2;
  localparam int ACCUMULATOR_BITS = 22;
  localparam int FRACTION_BITS = 7;
  localparam logic [6:0] DITHER_SEED = 7'd1;

  // Block lengths of w32, w64, w128 and w256 as log2(2L)
  function automatic int shift_of(input logic [1:0] weight_step);
    case (weight_step)
      2'd0: return 7;
      default: return 5;
    endcase
  endfunction

  logic        [1:0] stage;
  logic        [1:0] step;
  logic        [6:0] position;
  logic signed [ACCUMULATOR_BITS-1:0] total;
  logic signed [9:0] fraction;
  logic        [6:0] dither;
  logic              clipped;
  logic              any_error;

  // Frame modes now and after the coming rising edge
  // The tail after release and the clearing conversion hold the pieces in
  // clear until rise 15 of that conversion, where integrate opens as usual.
  logic       boundary;
  logic       last_position;
  logic [1:0] stage_next;

  assign boundary = (count_next == 4'd0);
  assign last_position = (position == 7'((1 << (shift_of(step) - 1)) + SETTLING - 1));

  always_comb begin
    stage_next = stage;
    if (boundary) begin
      case (stage)
        TAIL:    stage_next = enable ? CLEAR : FINISHED;
        CLEAR:   stage_next = MEASURE;
        MEASURE: if (last_position && force_minus && step == 2'd3) stage_next = FINISHED;
        default: stage_next = FINISHED;
      endcase
    end
  end

  assign searching = enable && stage != FINISHED;
  assign searching_next = enable && stage_next != FINISHED;
  assign clearing = enable && (stage == TAIL || (stage == CLEAR && count != 4'd15));
  assign clearing_next = enable && (stage_next == TAIL || (stage_next == CLEAR && count_next != 4'd15));
  assign force_index = 2'd3 - step;

  // Dither preset of decision 10
  // Each bit of a 7-bit LFSR (x^7 + x^6 + 1) is applied and then inverted, so
  // the dither adds to zero over every pair. The LFSR restarts with each
  // block, so both blocks of a weight carry one sequence.
  assign dither_on = enable && stage == MEASURE;
  assign dither_minus = !(dither[0] ^ position[0]);

  // End code of the lower decisions
  logic [10:0] lower_mask;
  logic        end_code;

  assign lower_mask = 11'((12'd1 << (4'd10 - 4'(force_index))) - 12'd1);
  assign end_code = ((dp & lower_mask) == lower_mask) || ((dn & lower_mask) == lower_mask);

  // Rounded word, held within the limit, and the fraction it leaves out
  // The sum starts at L plus the carried fraction, so the shift alone rounds
  // to the nearest word with ties upward. The fraction that the stored words
  // lack is carried into the next sum, because their codes enter it.
  localparam logic signed [ACCUMULATOR_BITS-1:0] LIMIT = 255;

  function automatic logic signed [ACCUMULATOR_BITS-1:0] start_of(input logic [1:0] weight_step,
                                                                  input logic signed [9:0] carried);
    logic signed [ACCUMULATOR_BITS-1:0] half, part;
    half = ACCUMULATOR_BITS'(1 << (shift_of(weight_step) - 1));
    part = ACCUMULATOR_BITS'(carried) >>> (FRACTION_BITS - shift_of(weight_step));
    return half + part;
  endfunction

  logic signed [ACCUMULATOR_BITS-1:0] rounded;
  logic signed [ACCUMULATOR_BITS-1:0] remainder;
  logic signed [9:0]                  fraction_next;
  logic signed [8:0]                  word;
  logic                               saturated;

  always_comb begin
    rounded = total >>> shift_of(step);
    remainder = total - (rounded <<< shift_of(step)) - ACCUMULATOR_BITS'(1 << (shift_of(step) - 1));
    fraction_next = fraction + 10'(remainder <<< (FRACTION_BITS - shift_of(step)));
    saturated = 1'b0;
    if (rounded > LIMIT) begin
      word = 9'sd255;
      saturated = 1'b1;
    end else if (rounded < -LIMIT) begin
      word = -9'sd255;
      saturated = 1'b1;
    end else begin
      word = 9'(rounded);
    end
  end

  // Counted code, negated in the plus block by inversion and a carry in
  logic signed [ACCUMULATOR_BITS-1:0] addend;

  assign addend = ACCUMULATOR_BITS'(decoded) ^ {ACCUMULATOR_BITS{!force_minus}};

  // Schedule, sums and words
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage       <= TAIL;
      step        <= 2'd0;
      position    <= 7'd0;
      force_minus <= 1'b0;
      total       <= start_of(2'd0, 10'sd0);
      fraction    <= 10'sd0;
      dither      <= DITHER_SEED;
      clipped     <= 1'b0;
      any_error   <= 1'b0;
      word_w256   <= 9'sd0;
      word_w128   <= 9'sd0;
      word_w64    <= 9'sd0;
      word_w32    <= 9'sd0;
      done        <= 1'b0;
      error       <= 1'b0;
    end else begin
      stage <= stage_next;

      // Add each counted code, the minus block positive
      if (count_next == 4'd14 && stage == MEASURE && position >= 7'(SETTLING)) begin
        total <= total + addend + ACCUMULATOR_BITS'(!force_minus);
        if (end_code) clipped <= 1'b1;
      end

      // Advance at the end of each measuring conversion
      if (boundary && stage == MEASURE) begin
        position <= position + 7'd1;
        if (position[0]) dither <= {dither[5:0], dither[6] ^ dither[5]};
        if (last_position) begin
          position    <= 7'd0;
          dither      <= DITHER_SEED;
          force_minus <= !force_minus;
          if (force_minus) begin
            case (step)
              2'd0: word_w32 <= clipped ? 9'sd0 : word;
              2'd1: word_w64 <= clipped ? 9'sd0 : word;
              2'd2: word_w128 <= clipped ? 9'sd0 : word;
              default: word_w256 <= clipped ? 9'sd0 : word;
            endcase
            any_error <= any_error || clipped || saturated;
            total     <= start_of(step + 2'd1, (clipped || saturated) ? fraction : fraction_next);
            if (!(clipped || saturated)) fraction <= fraction_next;
            clipped   <= 1'b0;
            step      <= step + 2'd1;
            if (step == 2'd3) begin
              done  <= 1'b1;
              error <= any_error || clipped || saturated;
            end
          end
        end
      end
    end
  end

endmodule
