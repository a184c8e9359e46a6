// Phase trim of ph0..ph3 on duty-cycle patterns: per target (ph2 against ph0, ph1+ph3 common, ph1-ph3
// differential) four binary searches of the comparator flip (normal/inverted pattern x straight/swapped
// inputs), new setting = mean of the four flips rounded; sweeps until converged or max_sweeps. doc/logic.rst.
module trim_loop (
  input  logic        clk, rst_n,
  input  logic        start,          // pulse: begin with code0 = init_code0, code1..3 = init_code
  input  logic        abort,          // level: stop at once, committed codes and flags held
  input  logic [6:0]  init_code0, init_code,
  input  logic [7:0]  settle_words,   // words after any change of code, pattern or swap before the first decision
  input  logic [2:0]  max_sweeps,
  input  logic        cmp_bit,        // comparator output, already synchronised
  output logic        cmp_clk,        // high 2 words per decision; cmp_bit is read 4 words after it falls
  output logic [6:0]  code0, code1, code2, code3,
  output logic [19:0] pat_word,       // trim pattern, word[0] first in time
  output logic        swap,           // comparator inputs swapped
  output logic        busy,
  output logic        done,           // held from the end of the run until the next start
  output logic        fail,           // valid with done
  output logic        noflip,         // a search of the last sweep found no flip in its whole span
  output logic        converged,      // valid with done: the run ended on the stop rule, not on max_sweeps
  output logic [2:0]  sweeps          // sweeps run
);
  typedef enum logic [2:0] {IDLE, SETTLE, COMPARE, STEP, TARGET, SWEEP} state_t;
  // targets in sweep order; each pattern reads its target directly (slot order s0..s3, bit i = slot i).
  // T_PAIR moves ph2 against ph0 and keeps code0 + code2, so only the intervals move, never b0 + b2
  localparam logic [1:0] T_PAIR = 2'd0, T_COMMON = 2'd1, T_DIFF = 2'd2;

  // probe index 0..254 is the step delta -127..127 from the committed codes. Full span: flip 0..255, 0 and
  // 255 are no flip (8 decisions). Narrow span, sweeps after the first: flip 112..143, delta -15..+16
  // (5 decisions); a flip on either end repeats the search on the full span.
  localparam logic [7:0] FULL_LO = 8'd0, FULL_HI = 8'd255;
  localparam logic [7:0] NARROW_LO = 8'd112, NARROW_HI = 8'd143;
  localparam logic [7:0] PROBE_CENTRE = 8'd127;   // delta 0: (lo + hi) / 2 of both spans
  localparam logic [6:0] CENTRE = 7'd64;
  localparam logic [2:0] CMP_HIGH = 3'd2;         // cmp_clk high words
  localparam logic [2:0] CMP_PERIOD = 3'd6;       // 2 high + 4 before the read (StrongARM, 2-flop synchroniser)
  localparam logic [1:0] VOTES = 2'd3;
  localparam logic [3:0] CONVERGE_SWEEPS = 4'd3;  // from the third sweep on, moves of <= 1 LSB also end the run

  state_t      state, state_d;
  logic [1:0]  target, target_d;
  logic [1:0]  search, search_d;       // [1] inverted pattern, [0] swapped inputs
  logic [7:0]  lo, lo_d, hi, hi_d;     // the lowest probe with d = 1 lies in lo..hi
  logic        narrow, narrow_d;       // this search runs the narrow span
  logic [9:0]  flip_sum, flip_sum_d;
  logic [7:0]  word_count, word_count_d;
  logic [2:0]  cmp_word, cmp_word_d;   // word within one comparator clock
  logic [1:0]  vote_count, vote_count_d;
  logic [1:0]  ones, ones_d;           // votes for 1 so far
  logic [7:0]  probe, probe_d;
  logic [6:0]  begin0, begin1, begin2, begin3;     // committed codes at the sweep's start
  logic [6:0]  begin0_d, begin1_d, begin2_d, begin3_d;
  logic        off_end, off_end_d;     // a search of this target found no flip in the full span
  logic        sweep_noflip, sweep_noflip_d;
  logic        sweep_beyond, sweep_beyond_d;   // a phase of this sweep needs a code outside 0..127
  logic [6:0]  trim0, trim1, trim2, trim3;         // committed codes
  logic [6:0]  trim0_d, trim1_d, trim2_d, trim3_d;
  logic        busy_d, done_d, fail_d, noflip_d, converged_d;
  logic [2:0]  sweeps_d;

  function automatic logic [19:0] pattern_word(input logic [1:0] tgt, input logic inverted);
    logic [3:0] frame;
    case (tgt)
      T_PAIR:   frame = 4'b0110;       // s1 s2 high: (UI1+UI2) - (UI3+UI0)
      T_COMMON: frame = 4'b0101;       // s0 s2 high: (UI0+UI2) - (UI1+UI3)
      default:  frame = 4'b0011;       // s0 s1 high: (UI0+UI1) - (UI2+UI3)
    endcase
    if (inverted) frame = ~frame;
    return {5{frame}};
  endfunction

  // codes at probe index p of a target, 10-bit two's complement before clamping. Every target moves a pair in
  // half codes (an odd delta moves ph2 or ph1 alone): common then reaches every code1 + code3, and the pair and
  // differential read code2 - code0 and code1 - code3 to one code; their setting is an even delta, which
  // keeps code0 + code2 and code1 + code3. A phase past a range end stops, and its partner takes its excess on
  // top (common: same sign, pair and differential: opposite), so the reading stays linear in the delta up to
  // where both stop.
  function automatic logic [39:0] raw_codes(input logic [1:0] tgt, input logic [7:0] p,
                                            input logic [6:0] t0, t1, t2, t3);
    logic signed [9:0] delta, r0, r1, r2, r3;
    delta = $signed({2'b00, p}) - 10'sd127;
    r0 = $signed({3'b000, t0});
    r1 = $signed({3'b000, t1});
    r2 = $signed({3'b000, t2});
    r3 = $signed({3'b000, t3});
    case (tgt)
      T_PAIR:   begin r2 = r2 + ((delta + 10'sd1) >>> 1); r0 = r0 - (delta >>> 1); end
      T_COMMON: begin r1 = r1 + ((delta + 10'sd1) >>> 1); r3 = r3 + (delta >>> 1); end
      default:  begin r1 = r1 + ((delta + 10'sd1) >>> 1); r3 = r3 - (delta >>> 1); end
    endcase
    return {r3, r2, r1, r0};
  endfunction

  function automatic logic signed [9:0] excess(input logic signed [9:0] raw);   // raw - clamp(raw)
    if (raw < 10'sd0)        excess = raw;
    else if (raw > 10'sd127) excess = raw - 10'sd127;
    else                     excess = 10'sd0;
  endfunction

  function automatic logic [6:0] clamp(input logic signed [9:0] raw);
    if (raw < 10'sd0)        clamp = 7'd0;
    else if (raw > 10'sd127) clamp = 7'd127;
    else                     clamp = raw[6:0];
  endfunction

  function automatic logic [27:0] shown_codes(input logic [1:0] tgt, input logic [39:0] raw);
    logic signed [9:0] r0, r1, r2, r3, e0, e1, e2, e3;
    r0 = raw[9:0];
    r1 = raw[19:10];
    r2 = raw[29:20];
    r3 = raw[39:30];
    e0 = excess(r0);
    e1 = excess(r1);
    e2 = excess(r2);
    e3 = excess(r3);
    if (tgt == T_PAIR) begin r0 = r0 - e2; r2 = r2 - e0; end
    else if (tgt == T_COMMON) begin r1 = r1 + e3; r3 = r3 + e1; end
    else begin r1 = r1 - e3; r3 = r3 - e1; end
    return {clamp(r3), clamp(r2), clamp(r1), clamp(r0)};
  endfunction

  /* verilator lint_off UNUSEDSIGNAL */   // only the sign and the bits above 127 decide
  function automatic logic outside(input logic signed [9:0] raw);
    outside = raw[9] || raw[8:7] != 2'b00;
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  function automatic logic beyond_range(input logic [39:0] raw);   // a raw code outside 0..127
    beyond_range = outside(raw[9:0]) || outside(raw[19:10]) || outside(raw[29:20]) || outside(raw[39:30]);
  endfunction

  // decision and search step (continuous assigns: no part-selects inside always_comb for Icarus)
  /* verilator lint_off UNUSEDSIGNAL */   // the sums' low bits fall away in the halving and quartering
  logic [8:0]  mid_sum;
  logic [7:0]  mid;
  logic        majority, decision;
  logic [7:0]  lo_next, hi_next;
  logic [9:0]  even_sum;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [7:0]  estimate, estimate_q;   // nearest probe to the crossing, sum/4 - 1/2 (pair, differential: even delta)
  logic [7:0]  code_index;             // probe index shown on the codes, the estimate in TARGET
  logic [39:0] index_raw;
  logic [27:0] index_codes;
  logic [6:0]  index_code0, index_code1, index_code2, index_code3;
  logic        index_beyond;
  logic        probing, full_flip_end, narrow_flip_end;
  logic [7:0]  move0, move1, move2, move3;   // |committed - at the sweep's start| per phase
  logic        moved, big_move;        // over the sweep: a code moved, a code moved by more than 1 LSB
  logic [3:0]  sweep_number;           // of the sweep ending in SWEEP, 1-based

  assign mid_sum   = {1'b0, lo} + {1'b0, hi};
  assign mid       = mid_sum[8:1];
  assign majority  = ({1'b0, ones} + {2'b00, cmp_bit}) >= 3'd2;
  // 0 below the flip, 1 above, in all four searches; the common reading falls as the codes rise
  assign decision  = majority ^ swap ^ search[1] ^ (target == T_COMMON);
  assign lo_next   = decision ? lo : mid + 8'd1;
  assign hi_next   = decision ? mid : hi;
  assign full_flip_end   = lo == FULL_LO || lo == FULL_HI;
  assign narrow_flip_end = lo == NARROW_LO || lo == NARROW_HI;
  // a flip is the first probe above the crossing, so sum/4 - 1/2 estimates it and sum/4 rounds it (common; a
  // tie, sum a multiple of 4, goes up); pair and differential: the odd probe index (even delta) nearest
  // sum/4 - 1/2 is 2 floor((sum - 2)/8) + 1
  // registered from the sum's next value: in TARGET the estimate comes from a flop, so the rounding is off the
  // path from the flips to the codes (-2.2 ps of setup slack at slow with it on that path)
  assign even_sum   = flip_sum_d - 10'd2;
  assign estimate   = target == T_COMMON ? flip_sum_d[9:2] : (flip_sum_d < 10'd2 ? 8'd1 : {even_sum[9:3], 1'b1});
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) estimate_q <= 8'd0;
    else        estimate_q <= estimate;

  assign probing      = busy && (state == SETTLE || state == COMPARE || state == STEP);
  // one code path for both: the probe while searching, the new setting in TARGET (codes show trim0..3 there)
  assign code_index   = state == TARGET ? estimate_q : probe;
  assign index_raw   = raw_codes(target, code_index, trim0, trim1, trim2, trim3);
  assign index_codes = shown_codes(target, index_raw);
  assign index_code0 = index_codes[6:0];
  assign index_code1 = index_codes[13:7];
  assign index_code2 = index_codes[20:14];
  assign index_code3 = index_codes[27:21];
  assign index_beyond = beyond_range(index_raw);
  // the codes leave through a register: the probe arithmetic and tx_logic's code muxes do not fit one 1 ns cycle
  // at slow (-4.7 ps); a code reaches the switches a word later, inside the settle
  logic [6:0] shown0, shown1, shown2, shown3;
  assign shown0 = probing ? index_code0 : trim0;
  assign shown1 = probing ? index_code1 : trim1;
  assign shown2 = probing ? index_code2 : trim2;
  assign shown3 = probing ? index_code3 : trim3;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code0 <= CENTRE;
      code1 <= CENTRE;
      code2 <= CENTRE;
      code3 <= CENTRE;
    end else begin
      code0 <= shown0;
      code1 <= shown1;
      code2 <= shown2;
      code3 <= shown3;
    end

  // moves are net over the sweep: a target undoing another's move within one sweep is a fixed point
  assign move0 = trim0 > begin0 ? 8'(trim0 - begin0) : 8'(begin0 - trim0);
  assign move1 = trim1 > begin1 ? 8'(trim1 - begin1) : 8'(begin1 - trim1);
  assign move2 = trim2 > begin2 ? 8'(trim2 - begin2) : 8'(begin2 - trim2);
  assign move3 = trim3 > begin3 ? 8'(trim3 - begin3) : 8'(begin3 - trim3);
  assign moved    = move0 != 8'd0 || move1 != 8'd0 || move2 != 8'd0 || move3 != 8'd0;
  assign big_move = move0 > 8'd1 || move1 > 8'd1 || move2 > 8'd1 || move3 > 8'd1;
  assign sweep_number = {1'b0, sweeps} + 4'd1;

  always_comb begin
    state_d = state;
    target_d = target;
    search_d = search;
    lo_d = lo;
    hi_d = hi;
    narrow_d = narrow;
    flip_sum_d = flip_sum;
    word_count_d = word_count;
    cmp_word_d = cmp_word;
    vote_count_d = vote_count;
    ones_d = ones;
    probe_d = probe;
    begin0_d = begin0;
    begin1_d = begin1;
    begin2_d = begin2;
    begin3_d = begin3;
    off_end_d = off_end;
    sweep_noflip_d = sweep_noflip;
    sweep_beyond_d = sweep_beyond;
    trim0_d = trim0;
    trim1_d = trim1;
    trim2_d = trim2;
    trim3_d = trim3;
    busy_d = busy;
    done_d = done;
    fail_d = fail;
    noflip_d = noflip;
    converged_d = converged;
    sweeps_d = sweeps;

    if (abort) begin                                    // stop at once; codes, sweeps and flags held
      state_d = IDLE;
      busy_d = 1'b0;
    end else if (start) begin
      state_d = SETTLE;
      target_d = T_PAIR;
      search_d = 2'd0;
      lo_d = FULL_LO;
      hi_d = FULL_HI;
      narrow_d = 1'b0;
      flip_sum_d = 10'd0;
      word_count_d = 8'd0;
      probe_d = PROBE_CENTRE;
      begin0_d = init_code0;
      begin1_d = init_code;
      begin2_d = init_code;
      begin3_d = init_code;
      off_end_d = 1'b0;
      sweep_noflip_d = 1'b0;
      sweep_beyond_d = 1'b0;
      trim0_d = init_code0;
      trim1_d = init_code;
      trim2_d = init_code;
      trim3_d = init_code;
      busy_d = 1'b1;
      done_d = 1'b0;
      fail_d = 1'b0;
      noflip_d = 1'b0;
      converged_d = 1'b0;
      sweeps_d = 3'd0;
    end else begin
      case (state)
        SETTLE: begin
          word_count_d = word_count + 8'd1;
          if ({1'b0, word_count} >= {1'b0, settle_words}) begin      // a word more: the codes' register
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
          else if (narrow && narrow_flip_end) begin         // flip on the narrow span's end: full span
            narrow_d = 1'b0;
            lo_d = FULL_LO;
            hi_d = FULL_HI;
            probe_d = PROBE_CENTRE;
          end else begin                                    // flip = lo
            flip_sum_d = flip_sum + {2'b00, lo};
            off_end_d = off_end || (!narrow && full_flip_end);
            narrow_d = sweeps != 3'd0;
            lo_d = sweeps != 3'd0 ? NARROW_LO : FULL_LO;
            hi_d = sweeps != 3'd0 ? NARROW_HI : FULL_HI;
            probe_d = PROBE_CENTRE;
            if (search != 2'd3)
              search_d = search + 2'd1;
            else
              state_d = TARGET;
          end
        end
        TARGET: begin                                       // four flips summed: commit the target's codes
          state_d = SETTLE;
          word_count_d = 8'd0;
          search_d = 2'd0;
          flip_sum_d = 10'd0;
          off_end_d = 1'b0;
          trim0_d = index_code0;
          trim1_d = index_code1;
          trim2_d = index_code2;
          trim3_d = index_code3;
          sweep_noflip_d = sweep_noflip || off_end;
          sweep_beyond_d = sweep_beyond || index_beyond;
          if (target != T_DIFF)
            target_d = target + 2'd1;
          else begin
            state_d = SWEEP;
            target_d = T_PAIR;                              // pattern moves on with the swap, as at every search
          end
        end
        SWEEP: begin                                        // codes and the sweep's flags are whole
          sweeps_d = sweeps + 3'd1;
          begin0_d = trim0;
          begin1_d = trim1;
          begin2_d = trim2;
          begin3_d = trim3;
          sweep_noflip_d = 1'b0;
          sweep_beyond_d = 1'b0;
          word_count_d = 8'd0;
          if (!moved || (sweep_number >= CONVERGE_SWEEPS && !big_move)
              || sweep_number >= {1'b0, max_sweeps}) begin
            state_d = IDLE;
            busy_d = 1'b0;
            done_d = 1'b1;
            converged_d = !moved || (sweep_number >= CONVERGE_SWEEPS && !big_move);
            noflip_d = sweep_noflip;
            // trim_fail from the last sweep only: a code clamped in an earlier sweep is no failure
            fail_d = sweep_beyond || sweep_noflip;
          end else begin
            state_d = SETTLE;
            narrow_d = 1'b1;                                // sweeps after the first: narrow span
            lo_d = NARROW_LO;
            hi_d = NARROW_HI;
          end
        end
        default: ;                                          // IDLE: hold codes and flags
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      target <= T_PAIR;
      search <= 2'd0;
      lo <= FULL_LO;
      hi <= FULL_HI;
      narrow <= 1'b0;
      flip_sum <= 10'd0;
      word_count <= 8'd0;
      cmp_word <= 3'd0;
      vote_count <= 2'd0;
      ones <= 2'd0;
      probe <= PROBE_CENTRE;
      begin0 <= CENTRE;
      begin1 <= CENTRE;
      begin2 <= CENTRE;
      begin3 <= CENTRE;
      off_end <= 1'b0;
      sweep_noflip <= 1'b0;
      sweep_beyond <= 1'b0;
      trim0 <= CENTRE;
      trim1 <= CENTRE;
      trim2 <= CENTRE;
      trim3 <= CENTRE;
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      noflip <= 1'b0;
      converged <= 1'b0;
      sweeps <= 3'd0;
      pat_word <= 20'd0;
      swap <= 1'b0;
      cmp_clk <= 1'b0;
    end else begin
      state <= state_d;
      target <= target_d;
      search <= search_d;
      lo <= lo_d;
      hi <= hi_d;
      narrow <= narrow_d;
      flip_sum <= flip_sum_d;
      word_count <= word_count_d;
      cmp_word <= cmp_word_d;
      vote_count <= vote_count_d;
      ones <= ones_d;
      probe <= probe_d;
      begin0 <= begin0_d;
      begin1 <= begin1_d;
      begin2 <= begin2_d;
      begin3 <= begin3_d;
      off_end <= off_end_d;
      sweep_noflip <= sweep_noflip_d;
      sweep_beyond <= sweep_beyond_d;
      trim0 <= trim0_d;
      trim1 <= trim1_d;
      trim2 <= trim2_d;
      trim3 <= trim3_d;
      busy <= busy_d;
      done <= done_d;
      fail <= fail_d;
      noflip <= noflip_d;
      converged <= converged_d;
      sweeps <= sweeps_d;
      pat_word <= busy_d ? pattern_word(target_d, search_d[1]) : 20'd0;   // PRBS outside TRIM
      swap <= busy_d && search_d[0];
      cmp_clk <= busy_d && state_d == COMPARE && cmp_word_d < CMP_HIGH;
    end
endmodule
