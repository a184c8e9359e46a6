// Phase trim of ph0..ph3 on duty-cycle patterns: per target (ph2 against ph0, ph1+ph3 against ph0+ph2 common,
// ph1-ph3 differential) four binary searches of the comparator flip (normal/inverted pattern x straight/swapped
// inputs), new setting = mean of the four flips rounded (a flip clipped at its span's end restored from its
// partner and the offset); sweeps until converged or max_sweeps. doc/logic.rst.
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
  output logic        fail,           // valid with done: out of range, no flip, or stopped at max_sweeps unconverged
  output logic        noflip,         // a search of the last sweep found no flip in its whole span (clipped)
  output logic        converged,      // valid with done: the run ended on the stop rule, not on max_sweeps
  output logic [2:0]  sweeps          // sweeps run
);
  typedef enum logic [2:0] {IDLE, SETTLE, COMPARE, STEP, ESTIMATE, TARGET, SWEEP} state_t;
  // targets in sweep order; each pattern reads its target directly (slot order s0..s3, bit i = slot i).
  // T_PAIR moves ph2 against ph0 and keeps code0 + code2, so only the intervals move, never b0 + b2
  localparam logic [1:0] T_PAIR = 2'd0, T_COMMON = 2'd1, T_DIFF = 2'd2;

  // probe index p is the step delta p - 255 from the committed codes. Full span of pair and differential: flip
  // 128..383, delta -127..+127 and 128 and 383 no flip (8 decisions): b2 - b0 and b1 - b3 reach 127 codes
  // either way. Common moves all four phases, so b1 + b3 - b0 - b2 reaches 254 codes either way: flip 0..511,
  // delta -255..+255 (9 decisions). Narrow span, sweeps after the first: flip 240..271, delta -15..+16 (5
  // decisions); a flip on either end repeats the search on the full span.
  localparam logic [8:0] WIDE_LO = 9'd0, WIDE_HI = 9'd511;        // common
  localparam logic [8:0] FULL_LO = 9'd128, FULL_HI = 9'd383;      // pair, differential
  localparam logic [8:0] NARROW_LO = 9'd240, NARROW_HI = 9'd271;
  localparam logic [8:0] PROBE_CENTRE = 9'd255;   // delta 0: (lo + hi) / 2 of every span
  localparam logic [6:0] CENTRE = 7'd64;
  localparam logic [2:0] CMP_HIGH = 3'd2;         // cmp_clk high words
  localparam logic [2:0] CMP_PERIOD = 3'd6;       // 2 high + 4 before the read (StrongARM, 2-flop synchroniser)
  localparam logic [1:0] CODE_LATENCY = 2'd2;     // stage registers between the probe and the code outputs
  localparam logic [3:0] VOTES_FULL = 4'd3;       // a decision's comparator clocks, majority: full span
  localparam logic [3:0] VOTES_NARROW = 4'd7;     // narrow span: near the crossing, where the noise decides
  localparam logic [3:0] CONVERGE_SWEEPS = 4'd3;  // from the third sweep on, moves of no more than
  localparam logic [7:0] CONVERGE_MOVE = 8'd2;    // CONVERGE_MOVE codes also end the run (comparator noise)

  state_t      state, state_d;
  logic [1:0]  target, target_d;
  logic [1:0]  search, search_d;       // [1] inverted pattern, [0] swapped inputs
  logic [1:0]  target_wait, target_wait_d;   // TARGET's words while the estimate's codes pass the stages
  logic [8:0]  lo, lo_d, hi, hi_d;     // the lowest probe with d = 1 lies in lo..hi
  logic        narrow, narrow_d;       // this search runs the narrow span
  logic [8:0]  flip0, flip1, flip2, flip3;   // this target's flips: normal straight, normal swapped, inverted
  logic [8:0]  flip0_d, flip1_d, flip2_d, flip3_d;   // straight, inverted swapped (search 0..3)
  logic [3:0]  clipped, clipped_d;     // search i found no flip in its full span: its flip sits on the span's end
  // 4 x the comparator offset over the reading's slope, in probe steps, from the last target with no clip: the
  // straight and swapped flips of a pattern lie 2 offsets apart, the same on every target (each probe step
  // moves its reading by two trim steps)
  logic signed [10:0] off_q, off_q_d;
  logic        off_valid, off_valid_d;
  logic [7:0]  word_count, word_count_d;
  logic [2:0]  cmp_word, cmp_word_d;   // word within one comparator clock
  logic [3:0]  vote_count, vote_count_d;
  logic [3:0]  ones, ones_d;           // votes for 1 so far
  logic [3:0]  votes;                  // of this decision
  logic [8:0]  probe, probe_d;
  logic [6:0]  begin0, begin1, begin2, begin3;     // committed codes at the sweep's start
  logic [6:0]  begin0_d, begin1_d, begin2_d, begin3_d;
  logic        sweep_noflip, sweep_noflip_d;       // a search of this sweep clipped
  logic        sweep_unsure, sweep_unsure_d;       // a clip the offset cannot undo (both of a pattern, no offset yet)
  logic        sweep_beyond, sweep_beyond_d;   // a target of this sweep needs more than its phases reach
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

  function automatic logic [8:0] span_lo(input logic [1:0] tgt);
    span_lo = tgt == T_COMMON ? WIDE_LO : FULL_LO;
  endfunction

  function automatic logic [8:0] span_hi(input logic [1:0] tgt);
    span_hi = tgt == T_COMMON ? WIDE_HI : FULL_HI;
  endfunction

  function automatic logic signed [10:0] excess(input logic signed [10:0] raw, input logic signed [10:0] top);
    if (raw < 11'sd0)      excess = raw;                // raw - clamp(raw, 0, top)
    else if (raw > top)    excess = raw - top;
    else                   excess = 11'sd0;
  endfunction

  // a common pair's sum past what keeps its difference: both codes inside 0..127 need |diff| <= sum <= 254 - |diff|
  function automatic logic signed [10:0] sum_excess(input logic signed [10:0] sum, input logic signed [10:0] diff);
    logic signed [10:0] span;
    span = diff < 11'sd0 ? -diff : diff;
    if (sum < span)                    sum_excess = sum - span;
    else if (sum > 11'sd254 - span)    sum_excess = sum - (11'sd254 - span);
    else                               sum_excess = 11'sd0;
  endfunction

  function automatic logic [6:0] clamp(input logic signed [10:0] raw);
    if (raw < 11'sd0)        clamp = 7'd0;
    else if (raw > 11'sd127) clamp = 7'd127;
    else                     clamp = raw[6:0];
  endfunction

  // Codes at probe index p of a target. Every target moves in half codes of its reading's difference (an odd
  // delta moves one phase alone), so it reads to one code:
  //   pair:   code2 + ceil(d/2), code0 - floor(d/2)      (keeps code0 + code2)
  //   diff:   code1 + ceil(d/2), code3 - floor(d/2)      (keeps code1 + code3)
  //   common: code0 and code2 each down by round(d/4), code1 + code3 up by the rest, d - 2 round(d/4), each
  //           pair's difference kept (keeps the sum of all four, so an I/Q skew moves each phase about half of
  //           it; code0 + code2 keeps its parity, so the pair's even d still reads code2 - code0 to one code)
  // A phase past 0..127 stops and its partner takes the excess (pair, differential: the other way). Common keeps
  // each pair's difference (the pair's and the differential's setting): a pair's sum stops where a code of it
  // would pass 0..127 (|diff| <= sum <= 254 - |diff|), and the other pair takes the excess as well, so the sums'
  // difference still moves by d. Each reading so stays linear in d until every phase it moves has stopped;
  // beyond: the codes do not reach the delta. Three stages, a register between each (STAGE1, STAGE2, the code
  // outputs): the whole does not fit a 1 ns word at slow (-740 ps in one).

  // decision and search step (continuous assigns: no part-selects inside always_comb for Icarus)
  /* verilator lint_off UNUSEDSIGNAL */   // the sums' low bits fall away in the halving and quartering
  logic [9:0]  mid_sum;
  logic [8:0]  mid;
  logic        majority, decision;
  logic [8:0]  lo_next, hi_next;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [8:0]  estimate_q;             // nearest probe to the crossing, sum/4 - 1/2 (pair, differential: even delta)
  logic [8:0]  code_index;             // probe index shown on the codes, the estimate in TARGET
  logic [1:0]  next_target;            // the target of the search after this one
  logic [6:0]  index_code0, index_code1, index_code2, index_code3;
  logic        index_beyond;
  logic        probing, full_flip_end, narrow_flip_end;
  logic [7:0]  move0, move1, move2, move3;   // |committed - at the sweep's start| per phase
  logic        moved, big_move;        // over the sweep: a code moved, a code moved by more than CONVERGE_MOVE
  logic [3:0]  sweep_number;           // of the sweep ending in SWEEP, 1-based

  assign mid_sum   = {1'b0, lo} + {1'b0, hi};
  assign mid       = mid_sum[9:1];
  assign votes     = narrow ? VOTES_NARROW : VOTES_FULL;
  assign majority  = {ones + {3'b000, cmp_bit}, 1'b0} > {1'b0, votes};   // 2 x ones > votes
  // 0 below the flip, 1 above, in all four searches; the common reading falls as the codes rise
  assign decision  = majority ^ swap ^ search[1] ^ (target == T_COMMON);
  assign lo_next   = decision ? lo : mid + 9'd1;
  assign hi_next   = decision ? mid : hi;
  assign full_flip_end   = lo == span_lo(target) || lo == span_hi(target);
  assign narrow_flip_end = lo == NARROW_LO || lo == NARROW_HI;
  // A flip is the first probe above the crossing, so sum/4 - 1/2 estimates it and sum/4 rounds it (common; a
  // tie, sum a multiple of 4, goes up); pair and differential: the odd probe index (even delta) nearest
  // sum/4 - 1/2 is 2 floor((sum - 2)/8) + 1 (the centre 255 is odd). A clipped flip (a need within the offset of
  // the reach's end) is its pattern partner's moved by two offsets, so the mean stays the crossing; a pattern
  // with both flips clipped keeps them, and the run fails. ESTIMATE has its own word: flops in, flops out.
  logic signed [12:0] f0s, f1s, f2s, f3s, half_off, normal_sum, inverted_sum, corrected_sum, even_est, estimate;
  /* verilator lint_off UNUSEDSIGNAL */   // flip differences fit 11 bits: the top two repeat the sign
  logic signed [12:0] off_measured;
  /* verilator lint_on UNUSEDSIGNAL */
  assign f0s = $signed({4'b0000, flip0});
  assign f1s = $signed({4'b0000, flip1});
  assign f2s = $signed({4'b0000, flip2});
  assign f3s = $signed({4'b0000, flip3});
  // the common reading falls with the probe: its straight flips lie above the swapped ones
  assign off_measured = target == T_COMMON ? (f0s - f1s) + (f3s - f2s) : (f1s - f0s) + (f2s - f3s);
  assign half_off     = target == T_COMMON ? -($signed({{2{off_q[10]}}, off_q}) >>> 1)
                                           : $signed({{2{off_q[10]}}, off_q}) >>> 1;
  assign normal_sum   = off_valid && clipped[1] && !clipped[0] ? 13'sd2 * f0s + half_off
                      : off_valid && clipped[0] && !clipped[1] ? 13'sd2 * f1s - half_off : f0s + f1s;
  assign inverted_sum = off_valid && clipped[2] && !clipped[3] ? 13'sd2 * f3s + half_off
                      : off_valid && clipped[3] && !clipped[2] ? 13'sd2 * f2s - half_off : f2s + f3s;
  assign corrected_sum = normal_sum + inverted_sum;
  assign even_est     = 13'sd2 * ((corrected_sum - 13'sd2) >>> 3) + 13'sd1;
  assign estimate     = target == T_COMMON ? corrected_sum >>> 2 : even_est;
  logic        estimate_out, estimate_out_q;   // the estimate lies past the probe range: beyond any reach
  assign estimate_out = estimate < 13'sd0 || estimate > 13'sd511;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      estimate_q <= 9'd0;
      estimate_out_q <= 1'b0;
    end else if (state == ESTIMATE) begin
      estimate_q <= estimate < 13'sd0 ? 9'd0 : (estimate > 13'sd511 ? 9'd511 : estimate[8:0]);
      estimate_out_q <= estimate_out;
    end

  assign probing      = busy && (state == SETTLE || state == COMPARE || state == STEP);
  // one code path for both: the probe while searching, the new setting in TARGET (codes show trim0..3 there);
  // the path's two stage registers delay the codes two words (SETTLE counts them, TARGET waits for them)
  assign code_index   = state == TARGET ? estimate_q : probe;
  // stage 1, from the probe (the estimate in TARGET), the target and the committed codes: the moved codes of
  // pair and differential; common's two sums, the pairs' differences and each sum's bounds
  logic signed [10:0] delta, up, down, pair_down, t0s, t1s, t2s, t3s, span_a, span_b;
  logic signed [10:0] r0_d, r1_d, r2_d, r3_d, sa_d, sb_d, da_d, db_d, loa_d, hia_d, lob_d, hib_d;
  assign delta = $signed({2'b00, code_index}) - 11'sd255;
  assign up = (delta + 11'sd1) >>> 1;
  assign down = delta >>> 1;
  assign pair_down = 11'sd2 * ((delta + 11'sd2) >>> 2);
  assign t0s = $signed({4'b0000, trim0});
  assign t1s = $signed({4'b0000, trim1});
  assign t2s = $signed({4'b0000, trim2});
  assign t3s = $signed({4'b0000, trim3});
  assign r0_d = target == T_PAIR ? t0s - down : t0s;
  assign r2_d = target == T_PAIR ? t2s + up : t2s;
  assign r1_d = target == T_DIFF ? t1s + up : t1s;
  assign r3_d = target == T_DIFF ? t3s - down : t3s;
  assign sa_d = t1s + t3s + (delta - pair_down);
  assign sb_d = t0s + t2s - pair_down;
  assign da_d = t1s - t3s;
  assign db_d = t2s - t0s;
  assign span_a = da_d < 11'sd0 ? -da_d : da_d;
  assign span_b = db_d < 11'sd0 ? -db_d : db_d;
  assign loa_d = span_a;
  assign hia_d = 11'sd254 - span_a;
  assign lob_d = span_b;
  assign hib_d = 11'sd254 - span_b;
  logic        common1;
  logic signed [10:0] r0_1, r1_1, r2_1, r3_1, sa_1, sb_1, da_1, db_1, loa_1, hia_1, lob_1, hib_1;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      common1 <= 1'b0;
      {r0_1, r1_1, r2_1, r3_1} <= {4{11'sd64}};
      {sa_1, sb_1, da_1, db_1} <= {11'sd128, 11'sd128, 11'sd0, 11'sd0};
      {loa_1, hia_1, lob_1, hib_1} <= {11'sd0, 11'sd254, 11'sd0, 11'sd254};
    end else begin
      common1 <= target == T_COMMON;
      {r0_1, r1_1, r2_1, r3_1} <= {r0_d, r1_d, r2_d, r3_d};
      {sa_1, sb_1, da_1, db_1} <= {sa_d, sb_d, da_d, db_d};
      {loa_1, hia_1, lob_1, hib_1} <= {loa_d, hia_d, lob_d, hib_d};
    end

  // stage 2: pair and differential hand a phase's excess to its partner and clamp; common moves both sums by
  // the excess of either past its bounds
  logic signed [10:0] e0, e1, e2, e3, f0, f1, f2, f3, ex_a, ex_b, shift;
  logic        beyond_pd_d;
  assign e0 = excess(r0_1, 11'sd127);
  assign e1 = excess(r1_1, 11'sd127);
  assign e2 = excess(r2_1, 11'sd127);
  assign e3 = excess(r3_1, 11'sd127);
  assign f0 = r0_1 - e2;           // only one target's pair moves: the other's excesses are zero
  assign f2 = r2_1 - e0;
  assign f1 = r1_1 - e3;
  assign f3 = r3_1 - e1;
  // a phase's own excess went to its partner: beyond only when the partner cannot take it
  assign beyond_pd_d = (e0 != 11'sd0 && excess(f2, 11'sd127) != 11'sd0) || (e2 != 11'sd0 && excess(f0, 11'sd127) != 11'sd0)
                       || (e1 != 11'sd0 && excess(f3, 11'sd127) != 11'sd0) || (e3 != 11'sd0 && excess(f1, 11'sd127) != 11'sd0);
  assign ex_a = sa_1 < loa_1 ? sa_1 - loa_1 : (sa_1 > hia_1 ? sa_1 - hia_1 : 11'sd0);
  assign ex_b = sb_1 < lob_1 ? sb_1 - lob_1 : (sb_1 > hib_1 ? sb_1 - hib_1 : 11'sd0);
  assign shift = ex_a + ex_b;
  logic        common2, beyond_pd_2;
  logic [6:0]  pd0_2, pd1_2, pd2_2, pd3_2;
  logic signed [10:0] sa_2, sb_2, da_2, db_2, loa_2, hia_2, lob_2, hib_2;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      common2 <= 1'b0;
      beyond_pd_2 <= 1'b0;
      {pd0_2, pd1_2, pd2_2, pd3_2} <= {4{CENTRE}};
      {sa_2, sb_2, da_2, db_2} <= {11'sd128, 11'sd128, 11'sd0, 11'sd0};
      {loa_2, hia_2, lob_2, hib_2} <= {11'sd0, 11'sd254, 11'sd0, 11'sd254};
    end else begin
      common2 <= common1;
      beyond_pd_2 <= beyond_pd_d;
      {pd0_2, pd1_2, pd2_2, pd3_2} <= {clamp(f0), clamp(f1), clamp(f2), clamp(f3)};
      {sa_2, sb_2} <= {sa_1 - shift, sb_1 - shift};
      {da_2, db_2, loa_2, hia_2, lob_2, hib_2} <= {da_1, db_1, loa_1, hia_1, lob_1, hib_1};
    end

  // stage 3, into the code outputs (and the commit in TARGET): common clamps each sum to its bounds (both past:
  // beyond) and splits it by its pair's difference; inside the bounds both codes lie in 0..127
  logic signed [10:0] sa_3, sb_3, c1_3, c2_3;
  /* verilator lint_off UNUSEDSIGNAL */   // inside its bounds a sum splits into two codes of 0..127: 7 bits each
  logic signed [10:0] c0_3, c3_3;
  /* verilator lint_on UNUSEDSIGNAL */
  logic        beyond_c;
  assign sa_3 = sa_2 < loa_2 ? loa_2 : (sa_2 > hia_2 ? hia_2 : sa_2);
  assign sb_3 = sb_2 < lob_2 ? lob_2 : (sb_2 > hib_2 ? hib_2 : sb_2);
  assign beyond_c = sa_3 != sa_2 || sb_3 != sb_2;
  assign c1_3 = (sa_3 + da_2 + 11'sd1) >>> 1;
  assign c3_3 = sa_3 - c1_3;
  assign c2_3 = (sb_3 + db_2 + 11'sd1) >>> 1;
  assign c0_3 = sb_3 - c2_3;
  assign index_code0 = common2 ? c0_3[6:0] : pd0_2;
  assign index_code1 = common2 ? c1_3[6:0] : pd1_2;
  assign index_code2 = common2 ? c2_3[6:0] : pd2_2;
  assign index_code3 = common2 ? c3_3[6:0] : pd3_2;
  assign index_beyond = common2 ? beyond_c : beyond_pd_2;
  assign next_target = search != 2'd3 ? target : (target == T_DIFF ? T_PAIR : target + 2'd1);
  // the last stage feeds the code outputs' register (with tx_logic's code muxes behind it the arithmetic does
  // not fit one word): a probe's codes reach the switches three words after it, inside the settle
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
  assign big_move = move0 > CONVERGE_MOVE || move1 > CONVERGE_MOVE || move2 > CONVERGE_MOVE || move3 > CONVERGE_MOVE;
  assign sweep_number = {1'b0, sweeps} + 4'd1;

  always_comb begin
    state_d = state;
    target_d = target;
    search_d = search;
    target_wait_d = target_wait;
    lo_d = lo;
    hi_d = hi;
    narrow_d = narrow;
    flip0_d = flip0;
    flip1_d = flip1;
    flip2_d = flip2;
    flip3_d = flip3;
    clipped_d = clipped;
    off_q_d = off_q;
    off_valid_d = off_valid;
    word_count_d = word_count;
    cmp_word_d = cmp_word;
    vote_count_d = vote_count;
    ones_d = ones;
    probe_d = probe;
    begin0_d = begin0;
    begin1_d = begin1;
    begin2_d = begin2;
    begin3_d = begin3;
    sweep_noflip_d = sweep_noflip;
    sweep_unsure_d = sweep_unsure;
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
      lo_d = FULL_LO;                                   // pair first
      hi_d = FULL_HI;
      narrow_d = 1'b0;
      clipped_d = 4'd0;
      off_valid_d = 1'b0;
      word_count_d = 8'd0;
      probe_d = PROBE_CENTRE;
      begin0_d = init_code0;
      begin1_d = init_code;
      begin2_d = init_code;
      begin3_d = init_code;
      sweep_noflip_d = 1'b0;
      sweep_unsure_d = 1'b0;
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
          // the codes reach the pins CODE_LATENCY + 1 words after the probe: the stages and the output register
          if ({1'b0, word_count} >= {1'b0, settle_words} + {7'd0, CODE_LATENCY}) begin
            state_d = COMPARE;
            cmp_word_d = 3'd0;
            vote_count_d = 4'd0;
            ones_d = 4'd0;
          end
        end
        COMPARE: begin
          cmp_word_d = cmp_word + 3'd1;
          if (cmp_word == CMP_PERIOD - 3'd1) begin         // read cmp_bit 4 words after cmp_clk fell
            cmp_word_d = 3'd0;
            vote_count_d = vote_count + 4'd1;
            ones_d = ones + {3'b000, cmp_bit};
            if (vote_count == votes - 4'd1) begin           // majority in: narrow the search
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
            lo_d = span_lo(target);
            hi_d = span_hi(target);
            probe_d = PROBE_CENTRE;
          end else begin                                    // flip = lo
            case (search)
              2'd0:    flip0_d = lo;
              2'd1:    flip1_d = lo;
              2'd2:    flip2_d = lo;
              default: flip3_d = lo;
            endcase
            clipped_d = clipped | ({3'b000, !narrow && full_flip_end} << search);
            narrow_d = sweeps != 3'd0;
            lo_d = sweeps != 3'd0 ? NARROW_LO : span_lo(next_target);
            hi_d = sweeps != 3'd0 ? NARROW_HI : span_hi(next_target);
            probe_d = PROBE_CENTRE;
            if (search != 2'd3)
              search_d = search + 2'd1;
            else
              state_d = ESTIMATE;
          end
        end
        ESTIMATE: begin                                     // four flips in: the estimate's own word
          state_d = TARGET;
          target_wait_d = 2'd0;
          if (clipped == 4'd0) begin
            off_q_d = off_measured[10:0];
            off_valid_d = 1'b1;
          end
          sweep_noflip_d = sweep_noflip || clipped != 4'd0;
          sweep_unsure_d = sweep_unsure || (clipped[0] && clipped[1]) || (clipped[2] && clipped[3])
                           || (clipped != 4'd0 && !off_valid);
        end
        TARGET: if (target_wait != CODE_LATENCY) target_wait_d = target_wait + 2'd1;
        else begin                                          // the estimate's codes out of the stages: commit
          state_d = SETTLE;
          word_count_d = 8'd0;
          search_d = 2'd0;
          clipped_d = 4'd0;
          trim0_d = index_code0;
          trim1_d = index_code1;
          trim2_d = index_code2;
          trim3_d = index_code3;
          sweep_beyond_d = sweep_beyond || index_beyond || estimate_out_q;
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
          sweep_unsure_d = 1'b0;
          sweep_beyond_d = 1'b0;
          word_count_d = 8'd0;
          if (!moved || (sweep_number >= CONVERGE_SWEEPS && !big_move)
              || sweep_number >= {1'b0, max_sweeps}) begin
            state_d = IDLE;
            busy_d = 1'b0;
            done_d = 1'b1;
            converged_d = !moved || (sweep_number >= CONVERGE_SWEEPS && !big_move);
            noflip_d = sweep_noflip;
            // trim_fail from the last sweep only (a code clamped in an earlier sweep is no failure): a target
            // past its reach, or a clip the offset cannot undo; and a run that met max_sweeps still moving
            fail_d = sweep_beyond || sweep_unsure || !(!moved || (sweep_number >= CONVERGE_SWEEPS && !big_move));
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
      target_wait <= 2'd0;
      lo <= FULL_LO;
      hi <= FULL_HI;
      narrow <= 1'b0;
      flip0 <= 9'd0;
      flip1 <= 9'd0;
      flip2 <= 9'd0;
      flip3 <= 9'd0;
      clipped <= 4'd0;
      off_q <= 11'sd0;
      off_valid <= 1'b0;
      word_count <= 8'd0;
      cmp_word <= 3'd0;
      vote_count <= 4'd0;
      ones <= 4'd0;
      probe <= PROBE_CENTRE;
      begin0 <= CENTRE;
      begin1 <= CENTRE;
      begin2 <= CENTRE;
      begin3 <= CENTRE;
      sweep_noflip <= 1'b0;
      sweep_unsure <= 1'b0;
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
      target_wait <= target_wait_d;
      lo <= lo_d;
      hi <= hi_d;
      narrow <= narrow_d;
      flip0 <= flip0_d;
      flip1 <= flip1_d;
      flip2 <= flip2_d;
      flip3 <= flip3_d;
      clipped <= clipped_d;
      off_q <= off_q_d;
      off_valid <= off_valid_d;
      word_count <= word_count_d;
      cmp_word <= cmp_word_d;
      vote_count <= vote_count_d;
      ones <= ones_d;
      probe <= probe_d;
      begin0 <= begin0_d;
      begin1 <= begin1_d;
      begin2 <= begin2_d;
      begin3 <= begin3_d;
      sweep_noflip <= sweep_noflip_d;
      sweep_unsure <= sweep_unsure_d;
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
