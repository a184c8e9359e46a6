// Phase trim of ph1..ph3 against ph0: per phase four binary searches of the comparator flip (normal/inverted
// pattern x straight/swapped inputs), new code = sum of the four flips / 4 rounded; Gauss-Seidel sweeps until
// a sweep moves no code or max_sweeps have run. A decision, a search's end, a phase's end and a sweep's end each
// take their own word (states STEP, PHASE, SWEEP), so that no path runs from cmp_bit to the codes in one cycle.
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
  output logic        noflip,         // both searches of a normal/inverted pair of the last sweep ran off one end
  output logic [2:0]  sweeps          // sweeps run
);
  typedef enum logic [2:0] {IDLE, SETTLE, COMPARE, STEP, PHASE, SWEEP} state_t;

  localparam logic [7:0] SPAN = 8'd128;       // search outcome 0..128: 0 or 128 is no flip in range
  localparam logic [6:0] CENTRE = 7'd64;      // first code of every search
  localparam logic [6:0] CODE_MAX = 7'd127;
  localparam logic [2:0] CMP_HIGH = 3'd2;     // cmp_clk high words
  localparam logic [2:0] CMP_PERIOD = 3'd6;   // 2 high + 4 before the read (StrongARM, 2-flop synchroniser)
  localparam logic [1:0] VOTES = 2'd3;

  state_t      state, state_d;
  logic [1:0]  phase, phase_d;         // phase under trim, 1..3
  logic [1:0]  search, search_d;       // [1] inverted pattern, [0] swapped inputs
  logic [7:0]  lo, lo_d, hi, hi_d;     // the lowest code with d = 1 lies in lo..hi
  logic [9:0]  flip_sum, flip_sum_d;
  logic [7:0]  word_count, word_count_d;
  logic [2:0]  cmp_word, cmp_word_d;   // word within one comparator clock
  logic [1:0]  vote_count, vote_count_d;
  logic [1:0]  ones, ones_d;           // votes for 1 so far
  logic [6:0]  start_code, start_code_d;   // code of the phase before its searches
  logic        moved, moved_d;         // a code moved in this sweep
  logic [3:0]  end_low, end_low_d, end_high, end_high_d;   // search s of this phase ended at 0 / 128
  logic        sweep_noflip, sweep_noflip_d;
  logic        odd_word, odd_word_d;
  logic [6:0]  code1_d, code2_d, code3_d;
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

  function automatic logic [6:0] code_of(input logic [1:0] k, input logic [6:0] c1, c2, c3);
    case (k)
      2'd1:    code_of = c1;
      2'd2:    code_of = c2;
      default: code_of = c3;
    endcase
  endfunction

  // decision and search step (continuous assigns: no part-selects inside always_comb for Icarus)
  logic [8:0] mid_sum;
  logic [7:0] mid;
  logic [6:0] mid_code;
  logic       majority, decision;
  logic [7:0] lo_next, hi_next;
  logic [9:0] sum_next, round_sum;
  logic       tie_down;
  logic [6:0] phase_code;              // sum of the four flips / 4, clamped
  logic [3:0] low_next, high_next;
  logic       pair_noflip, last_sweep;

  assign mid_sum    = {1'b0, lo} + {1'b0, hi};
  assign mid        = mid_sum[8:1];
  assign mid_code   = mid[6:0];                       // next code under test: (lo + hi) / 2 <= 127 while lo < hi
  assign majority   = ({1'b0, ones} + {2'b00, cmp_bit}) >= 3'd2;
  assign decision   = majority ^ swap ^ search[1];    // 0 below the flip, 1 above, in all four searches
  assign lo_next    = decision ? lo : mid + 8'd1;
  assign hi_next    = decision ? mid : hi;
  assign sum_next   = flip_sum;                       // all four flips, registered by STEP
  // a flip code is the first code above the flip, so sum/4 - 1/2 estimates it and sum/4 rounds it to the
  // nearest; a tie (sum a multiple of 4) goes up on ph1 and ph3 and down on ph2, so the three ties do not add
  // up in the mode that moves all boundaries together (the one the neighbour differences see least)
  assign tie_down   = phase == 2'd2 && sum_next != 10'd0;
  assign round_sum  = sum_next - {9'd0, tie_down};
  assign phase_code = round_sum[9:2] > {1'b0, CODE_MAX} ? CODE_MAX : round_sum[8:2];
  assign low_next   = end_low;                        // registered by STEP at each search's end
  assign high_next  = end_high;
  // a normal/inverted pair with the same inputs cancels offset and pulse-width distortion: when both of its
  // searches ran off the same end, the flip itself is out of range
  assign pair_noflip = (low_next[0] & low_next[2]) | (high_next[0] & high_next[2]) |
                       (low_next[1] & low_next[3]) | (high_next[1] & high_next[3]);
  assign last_sweep  = !moved || ({1'b0, sweeps} + 4'd1 >= {1'b0, max_sweeps});   // in SWEEP, moved is whole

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
    start_code_d = start_code;
    moved_d = moved;
    end_low_d = end_low;
    end_high_d = end_high;
    sweep_noflip_d = sweep_noflip;
    odd_word_d = !odd_word;
    code1_d = code1;
    code2_d = code2;
    code3_d = code3;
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
      start_code_d = init_code;
      moved_d = 1'b0;
      end_low_d = 4'd0;
      end_high_d = 4'd0;
      sweep_noflip_d = 1'b0;
      odd_word_d = 1'b0;
      code1_d = CENTRE;                // under test
      code2_d = init_code;
      code3_d = init_code;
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
        STEP: begin                                         // lo, hi registered: next code or search done
          state_d = SETTLE;
          word_count_d = 8'd0;
          if (lo != hi) begin
            case (phase)
              2'd1:    code1_d = mid_code;
              2'd2:    code2_d = mid_code;
              default: code3_d = mid_code;
            endcase
          end else begin                                    // flip = lo
            lo_d = 8'd0;
            hi_d = SPAN;
            flip_sum_d = flip_sum + {2'b00, lo};
            end_low_d = end_low | (lo == 8'd0 ? 4'b0001 << search : 4'b0000);
            end_high_d = end_high | (lo == SPAN ? 4'b0001 << search : 4'b0000);
            if (search != 2'd3) begin
              search_d = search + 2'd1;
              case (phase)
                2'd1:    code1_d = CENTRE;
                2'd2:    code2_d = CENTRE;
                default: code3_d = CENTRE;
              endcase
            end else
              state_d = PHASE;
          end
        end
        PHASE: begin                                        // four flips summed: commit the phase's code
          state_d = SETTLE;
          word_count_d = 8'd0;
          search_d = 2'd0;
          flip_sum_d = 10'd0;
          end_low_d = 4'd0;
          end_high_d = 4'd0;
          case (phase)
            2'd1:    code1_d = phase_code;
            2'd2:    code2_d = phase_code;
            default: code3_d = phase_code;
          endcase
          moved_d = moved || phase_code != start_code;
          sweep_noflip_d = sweep_noflip || pair_noflip;
          if (phase != 2'd3) begin
            phase_d = phase + 2'd1;
            start_code_d = code_of(phase + 2'd1, code1, code2, code3);
            if (phase == 2'd1) code2_d = CENTRE;
            else               code3_d = CENTRE;
          end else begin
            state_d = SWEEP;
            phase_d = 2'd1;                                 // pattern moves on with the swap, as at every search
          end
        end
        SWEEP: begin                                        // codes, moved and sweep_noflip are whole
          sweeps_d = sweeps + 3'd1;
          moved_d = 1'b0;
          sweep_noflip_d = 1'b0;
          word_count_d = 8'd0;
          if (last_sweep) begin
            state_d = IDLE;
            busy_d = 1'b0;
            done_d = 1'b1;
            noflip_d = sweep_noflip;
            // trim_fail from the last sweep only: no flip, or a code at a range end
            fail_d = sweep_noflip || code1 == 7'd0 || code1 == CODE_MAX || code2 == 7'd0 || code2 == CODE_MAX ||
                     code3 == 7'd0 || code3 == CODE_MAX;
          end else begin
            state_d = SETTLE;
            start_code_d = code1;
            code1_d = CENTRE;
          end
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
      start_code <= CENTRE;
      moved <= 1'b0;
      end_low <= 4'd0;
      end_high <= 4'd0;
      sweep_noflip <= 1'b0;
      odd_word <= 1'b0;
      code1 <= CENTRE;
      code2 <= CENTRE;
      code3 <= CENTRE;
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
      start_code <= start_code_d;
      moved <= moved_d;
      end_low <= end_low_d;
      end_high <= end_high_d;
      sweep_noflip <= sweep_noflip_d;
      odd_word <= odd_word_d;
      code1 <= code1_d;
      code2 <= code2_d;
      code3 <= code3_d;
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
