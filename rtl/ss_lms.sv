// Sign-sign LMS of the side-tap codes (pre, post1, post2) from far-end error signs and decisions: one vote a
// tap each update window of VOTE_SAMPLES feedback samples, main steps down while post1 is held at 31; settled
// when every code stays within 1 LSB for settle_updates updates that saw both signs of e_k and d_k. Votes come
// from registered sums and the settle check takes the word after the update: no feedback-to-settle path in 1 ns.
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
  input  logic       fb_valid,         // one-cycle pulse: a far-end sample (already synchronised in tx_logic)
  input  logic       fb_err,           // 1: y_k above target * d_k
  input  logic [3:0] fb_dec,           // {d_k+1, d_k, d_k-1, d_k-2}, 1 = positive
  output logic [5:0] code_main,
  output logic [4:0] code_pre, code_post1, code_post2,
  output logic       settled,          // held once set, until start
  output logic [15:0] words,           // words since start; frozen when settled; saturating
  output logic [2:0] rail              // {post2, post1, pre}: pushed against a rail or the cap in the settle window
);

  localparam logic [4:0] SIDE_MAX = 5'd31;
  // summed tap current in 50 uA units (main, post1 LSB 100 uA; pre, post2 50 uA): 10.65 mA. Above it the
  // output switch and main cascode go triode at slow full scale and |Zout| at the pad falls below 324 ohm
  localparam logic [7:0] CODE_CAP = 8'd213;
  // every window counts exactly this many samples, whatever the feedback's rate and phase, and a code moves
  // only on a unanimous vote: a bare sign(sum) dithers every code by +-1.5 LSB at the optimum, so the long
  // channel never meets the settle rule
  localparam logic [2:0] VOTE_SAMPLES = 3'd4;
  localparam logic signed [3:0] VOTE_MARGIN = 4'sd4;

  logic [7:0] window_word;                         // words since the last update, saturating
  logic signed [3:0] sum_pre, sum_post1, sum_post2; // sum of e_k d_k-j over the window's samples
  logic [2:0] samples;                             // feedback counted in this window
  logic [5:0] ref_main;                            // codes at the settle window's start
  logic [4:0] ref_pre, ref_post1, ref_post2;
  logic [4:0] stable_updates;                      // updates since the settle window's start
  logic [3:0] seen;                                // {d_k = 1, d_k = 0, e = +1, e = -1} seen in the settle window


  logic       checking;                            // the word after an update: settle check of the new codes
  logic [2:0] pushed_q;                            // rail pushes of that update

  // one sample's contribution: e_k d_k-j = +1 when the error sign agrees with that decision
  logic adapting, counted, window_end;
  logic signed [3:0] next_pre, next_post1, next_post2;
  logic agree_pre, agree_post1, agree_post2;
  assign agree_pre   = fb_err == fb_dec[3];
  assign agree_post1 = fb_err == fb_dec[1];
  assign agree_post2 = fb_err == fb_dec[0];

  // the window ends on its registered sample count (votes from registered sums), never on a word count alone:
  // feedback every 4th word gave one of its four phases a sample fewer in a fixed window, and no vote
  assign adapting   = run && !settled && !start;
  assign window_end = adapting && samples == VOTE_SAMPLES && ({1'b0, window_word} + 9'd1 >= {1'b0, update_words});
  assign counted    = adapting && fb_valid && (window_word >= blank_words) && samples != VOTE_SAMPLES;

  always_comb begin
    next_pre   = sum_pre;
    next_post1 = sum_post1;
    next_post2 = sum_post2;
    if (counted) begin
      next_pre   = sum_pre   + (agree_pre   ? 4'sd1 : -4'sd1);
      next_post1 = sum_post1 + (agree_post1 ? 4'sd1 : -4'sd1);
      next_post2 = sum_post2 + (agree_post2 ? 4'sd1 : -4'sd1);
    end
  end

  // votes at the window's end: side taps are cross-wired, so a positive correlation raises the code
  logic up_pre, down_pre, up_post1, down_post1, up_post2, down_post2;
  assign up_pre     = sum_pre   >= VOTE_MARGIN;
  assign down_pre   = sum_pre   <= -VOTE_MARGIN;
  assign up_post1   = sum_post1 >= VOTE_MARGIN;
  assign down_post1 = sum_post1 <= -VOTE_MARGIN;
  assign up_post2   = sum_post2 >= VOTE_MARGIN;
  assign down_post2 = sum_post2 <= -VOTE_MARGIN;

  logic main_step;                                 // post1 wants more than its range: give up main instead
  assign main_step = (code_post1 == SIDE_MAX) && up_post1 && (code_main > main_min);

  function automatic logic [4:0] side_step(input logic [4:0] code, input logic up, input logic down);
    if (up && code != SIDE_MAX) return code + 5'd1;
    if (down && code != 5'd0)   return code - 5'd1;
    return code;
  endfunction

  function automatic logic [8:0] code_sum(input logic [5:0] main, input logic [4:0] pre, post1, post2);
    return {2'b0, main, 1'b0} + {3'b0, post1, 1'b0} + {4'b0, pre} + {4'b0, post2};
  endfunction

  // the cap: when the update's steps together would pass it, its up-steps are all dropped and its down-steps
  // (and main's) still go, so the sum only falls; one adder, no priority among the taps
  logic [5:0] new_main;
  logic [4:0] new_pre, new_post1, new_post2;
  logic [4:0] all_pre, all_post1, all_post2;
  logic       capped;
  assign new_main  = main_step ? code_main - 6'd1 : code_main;
  assign all_pre   = side_step(code_pre,   up_pre,   down_pre);
  assign all_post1 = side_step(code_post1, up_post1, down_post1);
  assign all_post2 = side_step(code_post2, up_post2, down_post2);
  assign capped    = code_sum(new_main, all_pre, all_post1, all_post2) > {1'b0, CODE_CAP};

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

  function automatic logic beyond_one(input logic [5:0] a, input logic [5:0] b);
    return ({1'b0, a} > {1'b0, b} + 7'd1) || ({1'b0, b} > {1'b0, a} + 7'd1);
  endfunction

  logic moved;                                     // in the check word: a code left +-1 LSB of the reference
  assign moved = beyond_one(code_main, ref_main) || beyond_one({1'b0, code_pre}, {1'b0, ref_pre})
              || beyond_one({1'b0, code_post1}, {1'b0, ref_post1})
              || beyond_one({1'b0, code_post2}, {1'b0, ref_post2});

  // a stuck error sign or decision never reads as settled
  logic [3:0] seen_next;
  assign seen_next = counted ? (seen | {fb_dec[2], !fb_dec[2], fb_err, !fb_err}) : seen;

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
      samples        <= '0;
      ref_main       <= '0;
      ref_pre        <= '0;
      ref_post1      <= '0;
      ref_post2      <= '0;
      stable_updates <= '0;
      seen           <= '0;
      checking       <= 1'b0;
      pushed_q       <= '0;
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
      samples        <= '0;
      ref_main       <= init_main;
      ref_pre        <= init_pre;
      ref_post1      <= init_post1;
      ref_post2      <= init_post2;
      stable_updates <= '0;
      seen           <= '0;
      checking       <= 1'b0;
      pushed_q       <= '0;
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
        if (counted) samples <= samples + 3'd1;
        seen        <= seen_next;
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
            if ({1'b0, stable_updates} + 6'd1 >= {1'b0, settle_updates} && seen == 4'b1111) settled <= 1'b1;
          end
        end
      end
    end
  end

endmodule
