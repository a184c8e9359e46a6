// Phase trim of ph1..ph3 against ph0: per phase four binary searches of the comparator flip (normal/inverted
// pattern x straight/swapped inputs), new code = sum of the four flips / 4 rounded; Gauss-Seidel sweeps until
// a sweep moves no code or max_sweeps have run. Searches reach 32 codes past each range end through the
// neighbour phases, so a clipped flip never pulls the mean inward; see doc/logic.rst.
module trim_loop (
  input  logic        clk, rst_n,
  input  logic        start,          // pulse: begin with code1..3 = init_code
  input  logic [6:0]  init_code,
  input  logic [7:0]  settle_words,   // words after any change of code, pattern or swap before the first decision
  input  logic [2:0]  max_sweeps,
  input  logic        cmp_bit,        // comparator output, already synchronised
  output logic        cmp_clk,        // high 2 words per decision; cmp_bit is read 4 words after it falls
  output logic [6:0]  code1, code2, code3,
  output logic [19:0] pat_word,       // trim frames, word[0] first in time
  output logic        swap,           // comparator inputs swapped
  output logic        busy,
  output logic        done,           // held from the end of the run until the next start
  output logic        fail,           // valid with done
  output logic        noflip,         // a search of the last sweep ran off its extended range
  output logic [2:0]  sweeps          // sweeps run
);
  typedef enum logic [2:0] {IDLE, SETTLE, COMPARE, STEP, PHASE, SWEEP} state_t;

  // a search runs over probe 0..191 = code -32..159; outcome 0 or 192 is no flip in that span. A probe below
  // code 0 holds the phase at 0 and moves its neighbours instead: interval k sees 2 b_k - b_k-1 - b_k+1, so
  // one code of ph1 or ph3 is two of ph2, and one code of ph2 is one each of ph1 and ph3
  localparam int         EXT = 32;            // codes past each range end
  localparam logic [7:0] SPAN = 8'd192;
  localparam logic [7:0] PROBE_CENTRE = 8'd96;   // code 64, first probe of every search
  localparam logic [6:0] CENTRE = 7'd64;
  localparam logic [6:0] CODE_MAX = 7'd127;
  // flip sum (probe units) of a phase whose mean flip lies over half a code outside 0..127: sum/4 - 1/2
  // estimates the crossing, so the bounds are sum = 4 x 32 and 4 x (128 + 32)
  localparam logic [9:0] SUM_LOW = 10'd128, SUM_HIGH = 10'd640;
  localparam logic [2:0] CMP_HIGH = 3'd2;     // cmp_clk high words
  localparam logic [2:0] CMP_PERIOD = 3'd6;   // 2 high + 4 before the read (StrongARM, 2-flop synchroniser)
  localparam logic [1:0] VOTES = 2'd3;

  state_t      state, state_d;
  logic [1:0]  phase, phase_d;         // phase under trim, 1..3
  logic [1:0]  search, search_d;       // [1] inverted pattern, [0] swapped inputs
  logic [7:0]  lo, lo_d, hi, hi_d;     // the lowest probe with d = 1 lies in lo..hi
  logic [9:0]  flip_sum, flip_sum_d;
  logic [7:0]  word_count, word_count_d;
  logic [2:0]  cmp_word, cmp_word_d;   // word within one comparator clock
  logic [1:0]  vote_count, vote_count_d;
  logic [1:0]  ones, ones_d;           // votes for 1 so far
  logic [7:0]  probe, probe_d;         // probe under test, code + 32
  logic        moved, moved_d;         // a code moved in this sweep
  logic        off_end, off_end_d;     // a search of this phase ran off its extended range
  logic        sweep_noflip, sweep_noflip_d;
  logic        sweep_beyond, sweep_beyond_d;   // a phase of this sweep needs a code outside 0..127
  logic        odd_word, odd_word_d;
  logic [6:0]  trim1, trim2, trim3, trim1_d, trim2_d, trim3_d;   // committed codes
  logic        busy_d, done_d, fail_d, noflip_d;
  logic [2:0]  sweeps_d;

  // frames of interval k: A = slot k alone 1, B = slot k+1 alone 0 (inverted: the complement);
  // even words A B A B A, odd words B A B A B, so the frames alternate across words
  function automatic logic [19:0] trim_frames(input logic [1:0] k, input logic inverted, input logic odd);
    logic [3:0]  frame_a, frame_b;
    logic [19:0] word;
    frame_a = 4'b0001 << k;
    frame_b = ~(4'b0001 << 2'(k + 2'd1));
    if (inverted) begin
      frame_a = ~frame_a;
      frame_b = ~frame_b;
    end
    for (int f = 0; f < 5; f++)
      word[4*f +: 4] = ((f % 2 == 1) ^ odd) ? frame_b : frame_a;
    return word;
  endfunction

  // codes on the switches: the committed ones, but while a search runs the phase under test shows its probe,
  // and past a range end the neighbours move instead (clamped to 0..127: a clamped neighbour only ever reads a
  // flip further out, never back inside the range)
  logic       probing;
  logic [5:0] ext_low, ext_high;       // probe codes below 0 / above 127
  logic [6:0] probe_code;
  logic [8:0] near1, near2, near3;     // neighbour codes before clamping, 2's complement
  assign probing    = busy && state != SWEEP && state != IDLE;
  assign ext_low    = probe < 8'(EXT) ? 6'(8'(EXT) - probe) : 6'd0;
  assign ext_high   = probe > 8'(EXT + 127) ? 6'(probe - 8'(EXT + 127)) : 6'd0;
  assign probe_code = probe < 8'(EXT) ? 7'd0 : (probe > 8'(EXT + 127) ? CODE_MAX : 7'(probe - 8'(EXT)));
  assign near1 = {2'b00, trim1} + {3'b000, ext_low} - {3'b000, ext_high};
  assign near3 = {2'b00, trim3} + {3'b000, ext_low} - {3'b000, ext_high};
  assign near2 = {2'b00, trim2} + {2'b00, ext_low, 1'b0} - {2'b00, ext_high, 1'b0};

  logic [6:0] shown1, shown2, shown3;  // neighbour codes clamped: bit 8 set is negative, bit 7 above 127
  assign shown1 = near1[8] ? 7'd0 : (near1[7] ? CODE_MAX : near1[6:0]);
  assign shown2 = near2[8] ? 7'd0 : (near2[7] ? CODE_MAX : near2[6:0]);
  assign shown3 = near3[8] ? 7'd0 : (near3[7] ? CODE_MAX : near3[6:0]);

  always_comb begin
    code1 = trim1;
    code2 = trim2;
    code3 = trim3;
    if (probing)
      case (phase)
        2'd1:    begin code1 = probe_code; code2 = shown2; end
        2'd2:    begin code2 = probe_code; code1 = shown1; code3 = shown3; end
        default: begin code3 = probe_code; code2 = shown2; end
      endcase
  end

  // decision and search step (continuous assigns: no part-selects inside always_comb for Icarus)
  logic [8:0] mid_sum;
  logic [7:0] mid;
  logic       majority, decision;
  logic [7:0] lo_next, hi_next;
  logic [9:0] round_sum;
  logic       tie_down;
  logic [7:0] estimate;                // sum of the four flips / 4, probe units
  logic [6:0] phase_code;              // estimate as a code, clamped to 0..127
  logic       phase_beyond;            // the phase needs a code over half a code outside 0..127
  logic       last_sweep;

  assign mid_sum    = {1'b0, lo} + {1'b0, hi};
  assign mid        = mid_sum[8:1];                   // next probe: (lo + hi) / 2 <= 191 while lo < hi
  assign majority   = ({1'b0, ones} + {2'b00, cmp_bit}) >= 3'd2;
  assign decision   = majority ^ swap ^ search[1];    // 0 below the flip, 1 above, in all four searches
  assign lo_next    = decision ? lo : mid + 8'd1;
  assign hi_next    = decision ? mid : hi;
  // a flip is the first probe above the crossing, so sum/4 - 1/2 estimates it and sum/4 rounds it to the
  // nearest; a tie (sum a multiple of 4) goes up on ph1 and ph3 and down on ph2, so the three ties do not add
  // up in the mode that moves all boundaries together (the one the neighbour differences see least)
  assign tie_down     = phase == 2'd2 && flip_sum != 10'd0;
  assign round_sum    = flip_sum - {9'd0, tie_down};
  assign estimate     = round_sum[9:2];
  assign phase_code   = estimate < 8'(EXT) ? 7'd0 : (estimate > 8'(EXT + 127) ? CODE_MAX : 7'(estimate - 8'(EXT)));
  assign phase_beyond = off_end || flip_sum < SUM_LOW || flip_sum > SUM_HIGH;
  assign last_sweep   = !moved || ({1'b0, sweeps} + 4'd1 >= {1'b0, max_sweeps});   // in SWEEP, moved is whole

  function automatic logic [6:0] trim_of(input logic [1:0] k, input logic [6:0] c1, c2, c3);
    case (k)
      2'd1:    trim_of = c1;
      2'd2:    trim_of = c2;
      default: trim_of = c3;
    endcase
  endfunction

  always_comb begin
    state_d = state;
    phase_d = phase;
    search_d = search;
    lo_d = lo;
    hi_d = hi;
    flip_sum_d = flip_sum;
    word_count_d = word_count;
    cmp_word_d = cmp_word;
    vote_count_d = vote_count;
    ones_d = ones;
    probe_d = probe;
    moved_d = moved;
    off_end_d = off_end;
    sweep_noflip_d = sweep_noflip;
    sweep_beyond_d = sweep_beyond;
    odd_word_d = !odd_word;
    trim1_d = trim1;
    trim2_d = trim2;
    trim3_d = trim3;
    busy_d = busy;
    done_d = done;
    fail_d = fail;
    noflip_d = noflip;
    sweeps_d = sweeps;

    if (start) begin
      state_d = SETTLE;
      phase_d = 2'd1;
      search_d = 2'd0;
      lo_d = 8'd0;
      hi_d = SPAN;
      flip_sum_d = 10'd0;
      word_count_d = 8'd0;
      probe_d = PROBE_CENTRE;
      moved_d = 1'b0;
      off_end_d = 1'b0;
      sweep_noflip_d = 1'b0;
      sweep_beyond_d = 1'b0;
      odd_word_d = 1'b0;
      trim1_d = init_code;
      trim2_d = init_code;
      trim3_d = init_code;
      busy_d = 1'b1;
      done_d = 1'b0;
      fail_d = 1'b0;
      noflip_d = 1'b0;
      sweeps_d = 3'd0;
    end else begin
      case (state)
        SETTLE: begin
          word_count_d = word_count + 8'd1;
          if ({1'b0, word_count} + 9'd1 >= {1'b0, settle_words}) begin
            state_d = COMPARE;
            cmp_word_d = 3'd0;
            vote_count_d = 2'd0;
            ones_d = 2'd0;
          end
        end
        COMPARE: begin
          cmp_word_d = cmp_word + 3'd1;
          if (cmp_word == CMP_PERIOD - 3'd1) begin         // read cmp_bit 4 words after cmp_clk fell
            cmp_word_d = 3'd0;
            vote_count_d = vote_count + 2'd1;
            ones_d = ones + {1'b0, cmp_bit};
            if (vote_count == VOTES - 2'd1) begin           // majority in: narrow the search
              state_d = STEP;
              lo_d = lo_next;
              hi_d = hi_next;
            end
          end
        end
        STEP: begin                                         // lo, hi registered: next probe or search done
          state_d = SETTLE;
          word_count_d = 8'd0;
          if (lo != hi)
            probe_d = mid;
          else begin                                        // flip = lo
            lo_d = 8'd0;
            hi_d = SPAN;
            flip_sum_d = flip_sum + {2'b00, lo};
            off_end_d = off_end || lo == 8'd0 || lo == SPAN;
            if (search != 2'd3) begin
              search_d = search + 2'd1;
              probe_d = PROBE_CENTRE;
            end else
              state_d = PHASE;
          end
        end
        PHASE: begin                                        // four flips summed: commit the phase's code
          state_d = SETTLE;
          word_count_d = 8'd0;
          search_d = 2'd0;
          flip_sum_d = 10'd0;
          off_end_d = 1'b0;
          probe_d = PROBE_CENTRE;
          case (phase)
            2'd1:    trim1_d = phase_code;
            2'd2:    trim2_d = phase_code;
            default: trim3_d = phase_code;
          endcase
          moved_d = moved || phase_code != trim_of(phase, trim1, trim2, trim3);
          sweep_noflip_d = sweep_noflip || off_end;
          sweep_beyond_d = sweep_beyond || phase_beyond;
          if (phase != 2'd3)
            phase_d = phase + 2'd1;
          else begin
            state_d = SWEEP;
            phase_d = 2'd1;                                 // pattern moves on with the swap, as at every search
          end
        end
        SWEEP: begin                                        // codes, moved and the sweep's flags are whole
          sweeps_d = sweeps + 3'd1;
          moved_d = 1'b0;
          sweep_noflip_d = 1'b0;
          sweep_beyond_d = 1'b0;
          word_count_d = 8'd0;
          if (last_sweep) begin
            state_d = IDLE;
            busy_d = 1'b0;
            done_d = 1'b1;
            noflip_d = sweep_noflip;
            // trim_fail from the last sweep only: a phase needs a code beyond the trim range. A code clamped
            // in an earlier sweep is no failure: the other phases may still bring it back inside.
            fail_d = sweep_beyond;
          end else
            state_d = SETTLE;
        end
        default: ;                                          // IDLE: hold codes and flags
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      phase <= 2'd1;
      search <= 2'd0;
      lo <= 8'd0;
      hi <= SPAN;
      flip_sum <= 10'd0;
      word_count <= 8'd0;
      cmp_word <= 3'd0;
      vote_count <= 2'd0;
      ones <= 2'd0;
      probe <= PROBE_CENTRE;
      moved <= 1'b0;
      off_end <= 1'b0;
      sweep_noflip <= 1'b0;
      sweep_beyond <= 1'b0;
      odd_word <= 1'b0;
      trim1 <= CENTRE;
      trim2 <= CENTRE;
      trim3 <= CENTRE;
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      noflip <= 1'b0;
      sweeps <= 3'd0;
      pat_word <= 20'd0;
      swap <= 1'b0;
      cmp_clk <= 1'b0;
    end else begin
      state <= state_d;
      phase <= phase_d;
      search <= search_d;
      lo <= lo_d;
      hi <= hi_d;
      flip_sum <= flip_sum_d;
      word_count <= word_count_d;
      cmp_word <= cmp_word_d;
      vote_count <= vote_count_d;
      ones <= ones_d;
      probe <= probe_d;
      moved <= moved_d;
      off_end <= off_end_d;
      sweep_noflip <= sweep_noflip_d;
      sweep_beyond <= sweep_beyond_d;
      odd_word <= odd_word_d;
      trim1 <= trim1_d;
      trim2 <= trim2_d;
      trim3 <= trim3_d;
      busy <= busy_d;
      done <= done_d;
      fail <= fail_d;
      noflip <= noflip_d;
      sweeps <= sweeps_d;
      pat_word <= busy_d ? trim_frames(phase_d, search_d[1], odd_word_d) : 20'd0;   // PRBS outside TRIM
      swap <= busy_d && search_d[0];
      cmp_clk <= state_d == COMPARE && cmp_word_d < CMP_HIGH;
    end
endmodule
