// Sign-sign LMS of the side-tap codes (pre, post1, post2) from the far end's counts of error signs that agree with
// each tap's decision: a vote a tap each update window of at least VOTE_SAMPLES counted bits; main rises to its
// top code while post1 has room and the cap allows, and steps down while post1 is held at 31. Balanced when
// every code stays within 1 LSB for settle_updates updates that saw both signs of e_k and d_k; a balance then
// starts the settle test at those codes: centre legs that step each tap by the sign of its correlation over
// CENTRE_SAMPLES bits until it reverses (its balance then lies between the two codes; the one with the smaller
// correlation is kept), then each side tap in turn set PROBE_LSB below and above must show the restoring force.
// Settled when all pass; a miss goes back to adapting. Votes and tests come from registered sums, each decision
// the word after its sums: no feedback-to-settle path in 1 ns. When run falls unsettled (ADAPT's time-out) the
// codes go back to the last balanced codes, never a probe's.
// Codes never pass 2 main + 2 post1 + pre + post2 = CODE_CAP (213) through an update; init codes must not either.
module ss_lms (
  input  logic       clk, rst_n,
  input  logic       start,            // pulse: codes <= init, counters cleared
  input  logic       run,              // adapt while high (ADAPT state); codes hold when low
  input  logic [5:0] init_main,
  input  logic [4:0] init_pre, init_post1, init_post2,
  input  logic [5:0] main_min,
  input  logic [7:0] update_words,     // 32: shortest window, words
  input  logic [7:0] blank_words,      // 16: feedback this soon after an update is not counted (loop latency)
  input  logic [4:0] settle_updates,   // 16
  input  logic       fb_valid,         // one-cycle pulse: a far-end transfer (already synchronised in tx_logic)
  input  logic [6:0] fb_n,             // bits the transfer counted
  input  logic [6:0] fb_pre,           // of them, bits whose error sign agrees with d_k+1
  input  logic [6:0] fb_post1,         // with d_k-1
  input  logic [6:0] fb_post2,         // with d_k-2
  input  logic [3:0] fb_seen,          // {d_k = 1, d_k = 0, e_k = 1, e_k = 0} among them
  output logic [5:0] code_main,
  output logic [4:0] code_pre, code_post1, code_post2,
  output logic       settled,          // held once set, until start
  output logic [15:0] words,           // words since start; frozen when settled; saturating
  output logic [2:0] rail              // {post2, post1, pre}: pushed against a rail or the cap in the settle window
);

  localparam logic [4:0] SIDE_MAX = 5'd31;
  localparam logic [5:0] MAIN_MAX = 6'd63;
  // main rises only while post1 has 3 LSB of room: a main LSB moves post1's balance by about 0.45 LSB, so a
  // post1 near its rail can't make main dither against its own step down
  localparam logic [4:0] MAIN_RISE_POST1 = 5'd28;
  // summed tap current in 50 uA units (main, post1 LSB 100 uA; pre, post2 50 uA): 10.65 mA. Above it the
  // output switch and main cascode go triode at slow full scale and |Zout| at the pad falls below 324 ohm
  localparam logic [7:0] CODE_CAP = 8'd213;
  // A window counts whole transfers until it holds VOTE_SAMPLES bits (4 transfers of 76 at the 4-word rate, 3
  // of 114 at a 6-word rate) and closes at update_words. A code moves when its sum reaches +-VOTE_MARGIN,
  // 1.8 sigma of 304 random signs: near the balance a tap steps on 7% of windows, and at 0.3 a bit (a start
  // far off) on every one
  localparam logic [14:0] VOTE_SAMPLES = 15'd256;
  localparam logic signed [15:0] VOTE_MARGIN = 16'sd32;
  // The settle test. A code that stands still is not a loop that converged: under a weak correlation the vote
  // is rare, and feedback with no correlation at all holds still long enough. At the balance real feedback and
  // noise both show correlations near zero; what noise lacks is a restoring force. So the test measures, with
  // the raw sums S = sum (e_k d_k-j) over counted bits (not votes):
  //   centre: every tap's S over 8,192 bits at the balanced codes. A tap steps 1 LSB the way of its sign (rails,
  //     cap and main's step as in adapting) and the leg runs again, until it reverses: its balance then lies
  //     between its last two codes, and it keeps the one whose |S| is smaller. The weakest slope, pre's on the
  //     long channel at slow_lowr, is 0.033 a bit a LSB (post2 0.038, post1 0.063): a code 1 LSB off its balance
  //     reads S about 270 against a sigma of 91, so at worst (a balance on a code) the reversal keeps the
  //     neighbour 1 LSB further off about 2% of the time. A test whose taps have not all reversed (or met a rail
  //     or the cap) after CENTRE_LEGS legs is a miss.
  //   restoring force, one side tap at a time, the others held: 512 bits with the tap PROBE_LSB below its
  //     balanced code, 512 with it above; S_below - S_above >= 80 (2.5 sigma of noise; slow corner model, long
  //     channel: pre about 425, from +0.46 at -12 and -0.37 at +12 a bit). A side that a rail or the cap keeps
  //     within PROBE_LSB / 2 is replaced by the other side measured twice, whose sum must point back by 80.
  //   Noise passes a tap's probe with 0.6% (1,024 random signs, sigma 32), all three 2e-7 a test; the tap then
  //   goes back to its balanced code.
  localparam logic [4:0] PROBE_LSB = 5'd12;
  localparam logic [14:0] CENTRE_SAMPLES = 15'd8192;
  localparam logic [14:0] PROBE_SAMPLES = 15'd512;
  localparam logic signed [15:0] RESTORE_MIN = 16'sd80;
  localparam logic [2:0] CENTRE_LEGS = 3'd6;
  localparam logic [1:0] ADAPTING = 2'd0, CENTRE = 2'd1, BELOW = 2'd2, ABOVE = 2'd3;

  logic [7:0] window_word;                         // words since the last update, saturating
  logic signed [15:0] sum_pre, sum_post1, sum_post2; // sum of e_k d_k-j over the window's bits
  logic [15:0] prev_pre, prev_post1, prev_post2;   // the last centre leg's |sums|
  logic [14:0] samples;                            // bits counted in this window
  logic [5:0] ref_main;                            // codes at the settle window's start; the balanced codes
                                                   // in the settle test
  logic [4:0] ref_pre, ref_post1, ref_post2;
  logic [5:0] bal_main;                            // the last balanced codes: held if run falls unsettled
  logic [4:0] bal_pre, bal_post1, bal_post2;
  logic       have_bal;
  logic [4:0] stable_updates;                      // updates since the settle window's start
  logic [3:0] seen;                                // {d_k = 1, d_k = 0, e = +1, e = -1} seen in the settle window

  logic       checking;                            // the word after an update: settle check of the new codes
  logic [2:0] pushed_q;                            // rail pushes of that update
  logic [1:0] phase;                               // ADAPTING, or the settle test's CENTRE, BELOW, ABOVE leg
  logic [1:0] probe_tap;                           // side tap under test: 0 pre, 1 post1, 2 post2
  logic [4:0] probe_high;                          // its code in the ABOVE leg
  logic       low_first, low_second, testable;     // BELOW / ABOVE leg's code below the balanced code; a side free
  logic [2:0] last_up, last_down, bracketed;       // {post2, post1, pre}: centre steps in this test
  logic       centre_check, done_q;                // the word after a centre leg: were all taps done
  logic [2:0] legs;                                // centre legs run in this test
  logic [4:0] room_q;                              // the tested tap's room under the cap, LSB

  // one transfer's contribution to a tap's sum: agreements less disagreements, 2 a - n
  function automatic logic signed [15:0] contribution(input logic [6:0] agree, input logic [6:0] n);
    return $signed({8'd0, agree, 1'b0}) - $signed({9'd0, n});
  endfunction
  logic signed [15:0] c_pre, c_post1, c_post2, c_probe;
  assign c_pre   = contribution(fb_pre, fb_n);
  assign c_post1 = contribution(fb_post1, fb_n);
  assign c_post2 = contribution(fb_post2, fb_n);
  assign c_probe = probe_tap == 2'd0 ? c_pre : (probe_tap == 2'd1 ? c_post1 : c_post2);

  // the window ends on its registered bit count, never on a word count alone: feedback every 4th word gave one
  // of its four phases a sample fewer in a fixed window, and no vote. In the settle test a leg counts its bits
  // after the same blanking; through BELOW and ABOVE sum_pre takes the tested tap's sums signed towards its
  // balanced code (+: the correlation points back). A window or leg decides the word after its count is full:
  // its sums stand still from then, and their votes are registered in between (sum to vote to the cap's
  // adders to the codes does not fit 1 ns at slow)
  logic adapting, counted, window_end, testing, leg_end, full, full_q, probing, low;
  assign adapting   = run && !settled && !start;
  assign testing    = phase != ADAPTING;
  assign probing    = phase == BELOW || phase == ABOVE;
  assign full       = phase == CENTRE ? samples >= CENTRE_SAMPLES : (probing ? samples >= PROBE_SAMPLES
                                                                             : samples >= VOTE_SAMPLES);
  assign window_end = adapting && !testing && full && full_q
                      && ({1'b0, window_word} + 9'd1 >= {1'b0, update_words});
  assign leg_end    = adapting && testing && full && full_q;
  assign counted    = adapting && fb_valid && (window_word >= blank_words) && !full;
  assign low        = phase == BELOW ? low_first : low_second;

  logic signed [15:0] next_pre, next_post1, next_post2;
  always_comb begin
    next_pre   = sum_pre;
    next_post1 = sum_post1;
    next_post2 = sum_post2;
    if (counted) begin
      next_pre   = sum_pre   + (probing ? (low ? c_probe : -c_probe) : c_pre);
      next_post1 = sum_post1 + c_post1;
      next_post2 = sum_post2 + c_post2;
    end
  end

  // votes at the window's end: side taps are cross-wired, so a positive correlation raises the code. In a
  // centre leg the vote is the sum's sign; a tap that reverses has its balance between its last two codes and
  // steps back only if the code it left read the smaller |S|; it then votes no more in the test. No vote in a
  // probe leg (the cap's adder then reads the codes' own sum)
  function automatic logic [1:0] vote(input logic signed [15:0] sum, input logic centre);
    return centre ? {sum > 16'sd0, sum < 16'sd0} : {sum >= VOTE_MARGIN, sum <= -VOTE_MARGIN};
  endfunction
  function automatic logic [15:0] magnitude(input logic signed [15:0] a);
    return a < 0 ? -a : a;
  endfunction
  logic [1:0] vote_pre, vote_post1, vote_post2;    // registered from the sums, every word
  logic [2:0] back_ok;                             // {post2, post1, pre}: |sum| >= the last centre leg's |sum|
  logic [2:0] raw_up, raw_down, reversed, up_v, down_v;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      vote_pre <= '0; vote_post1 <= '0; vote_post2 <= '0; back_ok <= '0; full_q <= 1'b0;
    end else begin
      vote_pre   <= vote(sum_pre, testing);
      vote_post1 <= vote(sum_post1, testing);
      vote_post2 <= vote(sum_post2, testing);
      back_ok    <= {magnitude(sum_post2) >= prev_post2, magnitude(sum_post1) >= prev_post1,
                     magnitude(sum_pre) >= prev_pre};
      full_q     <= full && !start;
    end
  assign raw_up     = probing ? 3'b000 : {vote_post2[1], vote_post1[1], vote_pre[1]};
  assign raw_down   = probing ? 3'b000 : {vote_post2[0], vote_post1[0], vote_pre[0]};
  assign reversed   = testing ? ((raw_up & last_down) | (raw_down & last_up)) & ~bracketed : 3'b000;
  logic [2:0] held;                                // taps that vote no more: bracketed in this test
  assign held       = testing ? bracketed : 3'b000;
  assign up_v       = raw_up & ~held & (~reversed | back_ok);
  assign down_v     = raw_down & ~held & (~reversed | back_ok);
  logic up_pre, down_pre, up_post1, down_post1, up_post2, down_post2;
  assign {up_post2, up_post1, up_pre}       = up_v;
  assign {down_post2, down_post1, down_pre} = down_v;

  // main gives way when post1 wants more than its range, or when the side taps' up-steps meet the cap: their
  // equalisation goes before main's swing. It rises, adapting, while post1 has room and the side taps' next
  // steps would still fit under the cap after it
  logic main_step, main_up, capped;
  assign main_step = ((code_post1 == SIDE_MAX && up_post1) || capped) && (code_main > main_min);
  assign main_up   = !testing && code_main != MAIN_MAX && code_post1 <= MAIN_RISE_POST1;

  function automatic logic [4:0] side_step(input logic [4:0] code, input logic up, input logic down);
    if (up && code != SIDE_MAX) return code + 5'd1;
    if (down && code != 5'd0)   return code - 5'd1;
    return code;
  endfunction

  function automatic logic [8:0] code_sum(input logic [5:0] main, input logic [4:0] pre, post1, post2);
    return {2'b0, main, 1'b0} + {3'b0, post1, 1'b0} + {4'b0, pre} + {4'b0, post2};
  endfunction

  // the cap: when the update's side steps together would pass it, its up-steps are all dropped and its
  // down-steps (and main's) still go, so the sum only falls; one adder, no priority among the taps. Main
  // rises only where a whole update of side up-steps (4 units) still fits after it
  logic [5:0] new_main;
  logic [4:0] new_pre, new_post1, new_post2;
  logic [4:0] all_pre, all_post1, all_post2;
  logic       main_rises;
  assign all_pre   = side_step(code_pre,   up_pre,   down_pre);
  assign all_post1 = side_step(code_post1, up_post1, down_post1);
  assign all_post2 = side_step(code_post2, up_post2, down_post2);
  assign capped    = code_sum(code_main, all_pre, all_post1, all_post2) > {1'b0, CODE_CAP};
  assign main_rises = main_up && !capped
                      && code_sum(code_main + 6'd1, all_pre, all_post1, all_post2) + 9'd4 <= {1'b0, CODE_CAP};
  assign new_main  = main_step ? code_main - 6'd1 : (main_rises ? code_main + 6'd1 : code_main);

  assign new_pre   = capped ? side_step(code_pre,   1'b0, down_pre)   : all_pre;
  assign new_post1 = capped ? side_step(code_post1, 1'b0, down_post1) : all_post1;
  assign new_post2 = capped ? side_step(code_post2, 1'b0, down_post2) : all_post2;

  // a tap pushed against a rail, or its up-step dropped at the cap: post1 at 31 counts only when main can no
  // longer take the push
  logic [2:0] pushed;
  assign pushed[0] = (code_pre == SIDE_MAX && up_pre) || (code_pre == 5'd0 && down_pre) || (capped && up_pre);
  assign pushed[1] = (code_post1 == SIDE_MAX && up_post1 && !main_step) || (code_post1 == 5'd0 && down_post1)
                  || (capped && up_post1 && code_post1 != SIDE_MAX);
  assign pushed[2] = (code_post2 == SIDE_MAX && up_post2) || (code_post2 == 5'd0 && down_post2)
                  || (capped && up_post2);

  // a centre leg's taps are done when each has reversed (now or before), is held by a rail or the cap, or
  // read a sum of exactly zero
  logic [2:0] done_taps;
  assign done_taps = bracketed | reversed | pushed | ~(raw_up | raw_down);

  function automatic logic beyond_one(input logic [5:0] a, input logic [5:0] b);
    return ({1'b0, a} > {1'b0, b} + 7'd1) || ({1'b0, b} > {1'b0, a} + 7'd1);
  endfunction

  logic moved;                                     // in the check word: a code left +-1 LSB of the reference
  assign moved = beyond_one(code_main, ref_main) || beyond_one({1'b0, code_pre}, {1'b0, ref_pre})
              || beyond_one({1'b0, code_post1}, {1'b0, ref_post1})
              || beyond_one({1'b0, code_post2}, {1'b0, ref_post2});

  // settle test probes from the balanced codes (ref_*), the others held there: below = ref - PROBE_LSB (0 at
  // least), above = ref + PROBE_LSB within 31 and the cap. The room under the cap is registered in the BELOW
  // leg's first word, the codes set in its second (blanking covers both)
  logic [8:0] ref_sum, room;
  logic [4:0] probe_ref, room_tap, below_code, above_code;
  logic       below_free, above_free;
  assign ref_sum   = code_sum(ref_main, ref_pre, ref_post1, ref_post2);
  assign room      = ref_sum >= {1'b0, CODE_CAP} ? 9'd0 : {1'b0, CODE_CAP} - ref_sum;
  assign probe_ref = probe_tap == 2'd0 ? ref_pre : (probe_tap == 2'd1 ? ref_post1 : ref_post2);
  // post1 counts twice in the sum
  assign room_tap  = probe_tap == 2'd1 ? (room[8:1] > 8'd31 ? 5'd31 : room[5:1]) : (room > 9'd31 ? 5'd31 : room[4:0]);
  assign below_code = probe_ref >= PROBE_LSB ? probe_ref - PROBE_LSB : 5'd0;
  logic [4:0] headroom, up_limit, up_step;
  assign headroom   = SIDE_MAX - probe_ref;
  assign up_limit   = headroom < room_q ? headroom : room_q;
  assign up_step    = up_limit < PROBE_LSB ? up_limit : PROBE_LSB;
  assign above_code = probe_ref + up_step;
  // a side counts when its probe lies at least PROBE_LSB / 2 away; else the other side is measured twice
  assign below_free = probe_ref >= (PROBE_LSB >> 1);
  assign above_free = {1'b0, above_code} >= {1'b0, probe_ref} + {1'b0, PROBE_LSB >> 1};   // 6 bits: 31 + 6 fits
  logic [4:0] probe_code;
  assign probe_code = phase == BELOW ? (below_free ? below_code : above_code) : probe_high;
  logic leg_start;                                 // first word of a probe leg: the tested tap takes its code
  assign leg_start = adapting && (phase == BELOW ? window_word == 8'd1 : phase == ABOVE && window_word == 8'd0);

  // over both probe legs, S_below - S_above (a side replaced by the other: S + S both below, -S - S both above)
  logic restoring;
  assign restoring = testable && sum_pre >= RESTORE_MIN;

  // a stuck error sign or decision never reads as settled
  logic [3:0] seen_next;
  assign seen_next = counted ? (seen | fb_seen) : seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_main      <= '0;
      code_pre       <= '0;
      code_post1     <= '0;
      code_post2     <= '0;
      settled        <= 1'b0;
      words          <= '0;
      rail           <= '0;
      window_word    <= '0;
      sum_pre        <= '0;
      sum_post1      <= '0;
      sum_post2      <= '0;
      prev_pre       <= '0;
      prev_post1     <= '0;
      prev_post2     <= '0;
      samples        <= '0;
      ref_main       <= '0;
      ref_pre        <= '0;
      ref_post1      <= '0;
      ref_post2      <= '0;
      bal_main       <= '0;
      bal_pre        <= '0;
      bal_post1      <= '0;
      bal_post2      <= '0;
      have_bal       <= 1'b0;
      stable_updates <= '0;
      seen           <= '0;
      checking       <= 1'b0;
      pushed_q       <= '0;
      phase          <= ADAPTING;
      probe_tap      <= 2'd0;
      probe_high     <= '0;
      low_first      <= 1'b0;
      low_second     <= 1'b0;
      testable       <= 1'b0;
      centre_check   <= 1'b0;
      done_q         <= 1'b0;
      legs           <= '0;
      room_q         <= '0;
      last_up        <= '0;
      last_down      <= '0;
      bracketed      <= '0;
    end else if (start) begin
      code_main      <= init_main;
      code_pre       <= init_pre;
      code_post1     <= init_post1;
      code_post2     <= init_post2;
      settled        <= 1'b0;
      words          <= '0;
      rail           <= '0;
      window_word    <= '0;
      sum_pre        <= '0;
      sum_post1      <= '0;
      sum_post2      <= '0;
      prev_pre       <= '0;
      prev_post1     <= '0;
      prev_post2     <= '0;
      samples        <= '0;
      ref_main       <= init_main;
      ref_pre        <= init_pre;
      ref_post1      <= init_post1;
      ref_post2      <= init_post2;
      bal_main       <= init_main;
      bal_pre        <= init_pre;
      bal_post1      <= init_post1;
      bal_post2      <= init_post2;
      have_bal       <= 1'b0;
      stable_updates <= '0;
      seen           <= '0;
      checking       <= 1'b0;
      pushed_q       <= '0;
      phase          <= ADAPTING;
      probe_tap      <= 2'd0;
      probe_high     <= '0;
      low_first      <= 1'b0;
      low_second     <= 1'b0;
      testable       <= 1'b0;
      centre_check   <= 1'b0;
      done_q         <= 1'b0;
      legs           <= '0;
      room_q         <= '0;
      last_up        <= '0;
      last_down      <= '0;
      bracketed      <= '0;
    end else if (adapting) begin
      if (words != 16'hffff) words <= words + 16'd1;
      checking <= window_end;
      if (window_end) begin                        // update: new codes from the registered votes
        window_word <= '0;
        sum_pre     <= '0;
        sum_post1   <= '0;
        sum_post2   <= '0;
        samples     <= '0;
        code_main   <= new_main;
        code_pre    <= new_pre;
        code_post1  <= new_post1;
        code_post2  <= new_post2;
        pushed_q    <= pushed;
      end else begin
        if (window_word != 8'hff) window_word <= window_word + 8'd1;
        sum_pre     <= next_pre;
        sum_post1   <= next_post1;
        sum_post2   <= next_post2;
        if (counted) samples <= samples + {8'd0, fb_n};
        seen        <= seen_next;
        if (leg_start)
          case (probe_tap)
            2'd0:    code_pre   <= probe_code;
            2'd1:    code_post1 <= probe_code;
            default: code_post2 <= probe_code;
          endcase
        if (phase == BELOW && window_word == 8'd0) room_q <= room_tap;
        if (leg_start && phase == BELOW) begin     // both legs' codes from the balanced codes
          probe_high <= above_free ? above_code : below_code;
          low_first  <= below_free;
          low_second <= !above_free;
          testable   <= below_free || above_free;
        end
        if (leg_end) begin                         // a leg of the settle test is over: decide on its sums
          window_word <= '0;
          if (phase != BELOW) sum_pre <= '0;       // BELOW's sum runs on through ABOVE
          sum_post1   <= '0;
          sum_post2   <= '0;
          samples     <= '0;
          if (phase == ABOVE)                      // back to the balanced code
            case (probe_tap)
              2'd0:    code_pre   <= ref_pre;
              2'd1:    code_post1 <= ref_post1;
              default: code_post2 <= ref_post2;
            endcase
          if (phase == CENTRE) begin               // its steps, decided on in the next word
            code_main    <= new_main;
            code_pre     <= new_pre;
            code_post1   <= new_post1;
            code_post2   <= new_post2;
            rail         <= rail | pushed;
            bracketed    <= bracketed | reversed;
            last_up      <= up_v & ~pushed;
            last_down    <= down_v & ~pushed;
            prev_pre     <= magnitude(sum_pre);
            prev_post1   <= magnitude(sum_post1);
            prev_post2   <= magnitude(sum_post2);
            done_q       <= &done_taps;
            legs         <= legs + 3'd1;
            centre_check <= 1'b1;
          end else if (phase == BELOW) phase <= ABOVE;
          else if (phase == ABOVE && restoring && probe_tap != 2'd2) begin
            phase     <= BELOW;
            probe_tap <= probe_tap + 2'd1;
          end else if (phase == ABOVE && restoring) settled <= 1'b1;
          else begin                               // a miss: adapt on from the balanced codes, a new window
            phase          <= ADAPTING;
            stable_updates <= '0;
            rail           <= '0;
            seen           <= '0;
          end
        end
        if (centre_check) begin                    // the word after a centre leg; the next leg has begun
          centre_check <= 1'b0;
          ref_main     <= code_main;
          ref_pre      <= code_pre;
          ref_post1    <= code_post1;
          ref_post2    <= code_post2;
          bal_main     <= code_main;
          bal_pre      <= code_pre;
          bal_post1    <= code_post1;
          bal_post2    <= code_post2;
          if (done_q || legs >= CENTRE_LEGS) begin // done: the probes; legs out: a miss, adapt on from here
            phase       <= done_q ? BELOW : ADAPTING;
            window_word <= '0;
            sum_pre     <= '0;
            sum_post1   <= '0;
            sum_post2   <= '0;
            samples     <= '0;
          end
          if (!done_q && legs >= CENTRE_LEGS) begin // a new balance window
            stable_updates <= '0;
            rail           <= '0;
            seen           <= '0;
          end
        end
        if (checking) begin                        // settle check of the codes just updated
          if (moved) begin
            ref_main       <= code_main;
            ref_pre        <= code_pre;
            ref_post1      <= code_post1;
            ref_post2      <= code_post2;
            stable_updates <= '0;
            rail           <= '0;
            seen           <= '0;
          end else begin
            if (stable_updates != 5'd31) stable_updates <= stable_updates + 5'd1;
            rail <= rail | pushed_q;
            if ({1'b0, stable_updates} + 6'd1 >= {1'b0, settle_updates} && seen == 4'b1111) begin
              phase       <= CENTRE;               // balanced: the settle test, from these codes
              probe_tap   <= 2'd0;
              last_up     <= '0;
              last_down   <= '0;
              bracketed   <= '0;
              legs        <= '0;
              ref_main    <= code_main;
              ref_pre     <= code_pre;
              ref_post1   <= code_post1;
              ref_post2   <= code_post2;
              bal_main    <= code_main;
              bal_pre     <= code_pre;
              bal_post1   <= code_post1;
              bal_post2   <= code_post2;
              have_bal    <= 1'b1;
              window_word <= '0;
              sum_pre     <= '0;
              sum_post1   <= '0;
              sum_post2   <= '0;
              samples     <= '0;
            end
          end
        end
      end
    end else if (!settled && have_bal) begin       // run fell unsettled (a time-out): the last balanced codes
      code_main  <= bal_main;
      code_pre   <= bal_pre;
      code_post1 <= bal_post1;
      code_post2 <= bal_post2;
    end
  end

endmodule
