// Top of the transmitter slice's logic (1 GHz clk_word): reset and input synchronisers, registers, sequencer,
// termination calibration, phase-trim loop, sign-sign LMS, PRBS generator and checker, and the registered word and
// code outputs.
module tx_logic (
  input  logic        clk_word,
  input  logic        rst_n_async,      // asynchronous assert, released through two flops
  // register bus
  input  logic        reg_we,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  // to the analog slice
  output logic [19:0] word,             // to ser5, word[0] first in time
  output logic [5:0]  code_main,
  output logic [4:0]  code_pre, code_post1, code_post2,
  output logic [5:0]  code_main_n,      // complements for the DAC's bit switches (pass and pull-down NMOS)
  output logic [4:0]  code_pre_n, code_post1_n, code_post2_n,
  output logic [6:0]  trim0, trim1, trim2, trim3,
  output logic        dac_en, sense_en, sense_az, sense_swap, cmp_clk,   // swap and clock shared with termcal
  output logic        slice_rst_n,      // the serializer's reset (tx_slice rst_n): rst_n_async itself
  output logic        idle_n,           // low: electrical idle (both inputs of every mux low, pads at common mode)
  input  logic        cmp_out,          // StrongARM latch, asynchronous to clk_word
  // termination: both pads' code and termcal's replica, active low (a low bit turns its leg on)
  output logic [4:0]  term_code_n,
  output logic [4:0]  rep_code_n,       // all ones (every leg off) outside TERMCAL
  output logic        tcal_en, tcal_en_n,
  input  logic        tcal_out,         // termcal's StrongARM, asynchronous: 1 = replica resistance too low
  // far-end feedback, asynchronous: one transfer of counts, stable before fb_toggle changes
  input  logic        fb_toggle,
  input  logic [6:0]  fb_n,             // bits the transfer counted (76 at 4 words)
  input  logic [6:0]  fb_pre, fb_post1, fb_post2,   // of them, error signs agreeing with d_k+1, d_k-1, d_k-2
  input  logic [3:0]  fb_seen,          // {d_k = 1, d_k = 0, e_k = 1, e_k = 0} among them
  // received words for the PRBS checker
  input  logic        chk_valid,
  input  logic [19:0] chk_word,
  // status pins
  output logic [2:0]  state,
  output logic        fail, settled
);
  // reset: asynchronous assert, synchronous release. The slice's serializer follows rst_n_async both ways: the
  // divider that makes clk_word sits in it, so its release can't wait for clk_word; these registers leave reset
  // on the second clk_word rise after it
  assign slice_rst_n = rst_n_async;
  logic rst_meta, rst_n;
  always_ff @(posedge clk_word or negedge rst_n_async)
    if (!rst_n_async) {rst_n, rst_meta} <= 2'b00;
    else              {rst_n, rst_meta} <= {rst_meta, 1'b1};

  // two-flop synchronisers; the feedback bus is taken on the synchronised toggle's edge
  logic [1:0] cmp_sync, tcal_sync;
  logic [2:0] fb_sync;                  // two synchroniser flops and one for the edge
  logic       fb_valid;
  logic [6:0] fb_n_q, fb_pre_q, fb_post1_q, fb_post2_q;   // the bus as taken: ss_lms reads it with fb_valid
  logic [3:0] fb_seen_q;
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      cmp_sync <= 2'b00; tcal_sync <= 2'b00; fb_sync <= 3'b000;
      fb_valid <= 1'b0;
      fb_n_q <= 7'd0; fb_pre_q <= 7'd0; fb_post1_q <= 7'd0; fb_post2_q <= 7'd0; fb_seen_q <= 4'd0;
    end else begin
      cmp_sync <= {cmp_sync[0], cmp_out};
      tcal_sync <= {tcal_sync[0], tcal_out};
      fb_sync  <= {fb_sync[1:0], fb_toggle};
      fb_valid <= fb_sync[2] ^ fb_sync[1];
      if (fb_sync[2] ^ fb_sync[1]) begin   // the whole bus at once, settled since before the toggle moved
        fb_n_q <= fb_n; fb_pre_q <= fb_pre; fb_post1_q <= fb_post1; fb_post2_q <= fb_post2; fb_seen_q <= fb_seen;
      end
    end

  // the bus has no acknowledge: it is taken 3 words after the toggle changes, so a transfer that follows its
  // predecessor within 3 words can have overwritten it first. Such edges are counted (saturating, cleared by
  // train_start); toggles closer than a word cancel in the synchroniser unseen
  logic [1:0] fb_gap;                  // words since the last toggle edge, saturating at 3
  logic [7:0] fb_lost;
  logic       train_start;
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      fb_gap <= 2'd3; fb_lost <= 8'd0;
    end else begin
      if (fb_sync[2] ^ fb_sync[1]) fb_gap <= 2'd0;
      else if (fb_gap != 2'd3)     fb_gap <= fb_gap + 2'd1;
      if (train_start) fb_lost <= 8'd0;
      else if ((fb_sync[2] ^ fb_sync[1]) && fb_gap != 2'd3 && fb_lost != 8'hff) fb_lost <= fb_lost + 8'd1;
    end

  // registers
  logic        skip_term, skip_trim, skip_adapt, chk_clear;
  logic [1:0]  prbs_order;
  logic [30:0] prbs_seed;
  logic [5:0]  main_reg, trim_main, main_min;
  logic [4:0]  pre_init, post1_init, post2_init, settle_updates, term_init;
  logic [6:0]  trim_ph0, trim_init;
  logic [15:0] dac_words, az_words, term_timeout, trim_timeout, adapt_timeout, train_words, chk_errors;
  logic [7:0]  settle_words, update_words, blank_words;
  logic [2:0]  max_sweeps, sweeps, rail;
  logic [2:0]  cause;
  logic        trim_noflip, trim_converged, chk_locked;

  // loops and sequencer
  logic        term_start, term_run, term_ran, term_done, term_fail, term_noflip, term_swap, term_cmp_clk;
  logic        seq_tcal_en;
  /* verilator lint_off UNUSEDSIGNAL */
  logic        term_busy;             // the search's status for the benches (tx_logic.term.busy): no logic reads it
  /* verilator lint_on UNUSEDSIGNAL */
  logic [4:0]  term_probe, term_result;
  logic        trim_start, trim_run, trim_done, trim_fail, trim_swap, trim_cmp_clk;
  /* verilator lint_off UNUSEDSIGNAL */
  logic        trim_busy;             // the loop's status for the benches (tx_logic.trim.busy): no logic reads it
  /* verilator lint_on UNUSEDSIGNAL */
  logic [6:0]  loop_code0, loop_code1, loop_code2, loop_code3;
  logic [19:0] pat_word, prbs_word;
  logic        lms_start, lms_run, lms_settled, side_off, trimmed, adapted;
  logic [5:0]  lms_main;
  logic [4:0]  lms_pre, lms_post1, lms_post2;
  logic        seq_dac_en, seq_sense_en, seq_sense_az, seq_fail;
  logic        idle_req, pd_req;
  logic [2:0]  seq_state;

  tx_regs regs (
    .clk(clk_word), .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .train_start, .skip_term, .skip_trim, .skip_adapt, .chk_clear, .prbs_order, .prbs_seed,
    .main_code(main_reg), .trim_main, .term_init, .term_timeout,
    .pre_init, .post1_init, .post2_init, .trim_ph0, .trim_init,
    .dac_words, .az_words, .settle_words, .max_sweeps, .trim_timeout, .adapt_timeout,
    .update_words, .settle_updates, .blank_words, .main_min,
    .state(seq_state), .fail(seq_fail), .cause, .trim_noflip, .trim_converged, .settled(lms_settled), .rail, .chk_locked,
    .idle_req, .pd_req,
    .sweeps, .trim1(trim1), .trim2(trim2), .trim3(trim3),
    .code_main, .code_pre, .code_post1, .code_post2, .train_words, .chk_errors, .fb_lost,
    .term_code(~term_code_n), .term_fail, .term_noflip, .term_ran);

  train_seq seq (
    .clk(clk_word), .rst_n, .train_start, .skip_term, .skip_trim, .skip_adapt,
    .dac_words, .az_words, .term_timeout, .trim_timeout, .adapt_timeout,
    .term_done, .term_fail, .trim_done, .trim_fail, .lms_settled,
    .state(seq_state), .dac_en(seq_dac_en), .sense_en(seq_sense_en), .sense_az(seq_sense_az),
    .tcal_en(seq_tcal_en), .term_start, .term_run,
    .trim_start, .trim_run, .lms_start, .lms_run, .side_off, .term_ran, .trimmed, .adapted,
    .fail(seq_fail), .cause);

  // FAIL (train_seq's state 6) stops the search as it stops the trim loop
  term_cal term (
    .clk(clk_word), .rst_n, .start(term_start), .abort(seq_state == 3'd6), .settle_words,
    .cmp_bit(tcal_sync[1]), .cmp_clk(term_cmp_clk), .rep_code(term_probe), .code(term_result),
    .swap(term_swap), .busy(term_busy), .done(term_done), .fail(term_fail), .noflip(term_noflip));

  // FAIL (train_seq's state 6) stops the loop: after a trim time-out it would still be searching
  trim_loop trim (
    .clk(clk_word), .rst_n, .start(trim_start), .abort(seq_state == 3'd6), .init_code0(trim_ph0),
    .init_code(trim_init),
    .settle_words, .max_sweeps, .cmp_bit(cmp_sync[1]), .cmp_clk(trim_cmp_clk),
    .code0(loop_code0), .code1(loop_code1), .code2(loop_code2), .code3(loop_code3), .pat_word,
    .swap(trim_swap), .busy(trim_busy), .done(trim_done), .fail(trim_fail),
    .noflip(trim_noflip), .converged(trim_converged), .sweeps);

  ss_lms lms (
    .clk(clk_word), .rst_n, .start(lms_start), .run(lms_run),
    .init_main(main_reg), .init_pre(pre_init), .init_post1(post1_init), .init_post2(post2_init),
    .main_min, .update_words, .blank_words, .settle_updates,
    .fb_valid, .fb_n(fb_n_q), .fb_pre(fb_pre_q), .fb_post1(fb_post1_q), .fb_post2(fb_post2_q),
    .fb_seen(fb_seen_q),
    .code_main(lms_main), .code_pre(lms_pre), .code_post1(lms_post1), .code_post2(lms_post2),
    .settled(lms_settled), .words(train_words), .rail);

  // PRBS restarts from its seed at reset release and at each training start
  logic prbs_loaded;
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) prbs_loaded <= 1'b0;
    else        prbs_loaded <= 1'b1;

  prbs_gen gen (
    .clk(clk_word), .rst_n, .order_sel(prbs_order), .seed(prbs_seed),
    .load(!prbs_loaded || train_start), .advance(prbs_loaded && !train_start), .word(prbs_word));

  prbs_chk chk (
    .clk(clk_word), .rst_n, .order_sel(prbs_order), .clear(chk_clear),
    .valid(chk_valid), .word(chk_word), .locked(chk_locked), .err_count(chk_errors));

  // power: after a power-down the pads stay idle for dac_words words (the DACs' wake-up, as DAC_ON waits)
  logic [15:0] wake_left;
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n)               wake_left <= 16'd0;
    else if (pd_req)          wake_left <= dac_words;
    else if (wake_left != 0)  wake_left <= wake_left - 16'd1;

  // registered outputs: the word to ser5 and the codes (with their complements) to the DAC and trim switches
  logic [5:0] next_main;
  logic [4:0] next_pre, next_post1, next_post2, next_term;
  logic       term_ok;
  // full-scale main until ADAPT: the trim's patterns swing the pads at 300 mVppd or more
  assign next_main  = adapted ? lms_main : (side_off ? trim_main : main_reg);
  assign next_pre   = side_off ? 5'd0 : (adapted ? lms_pre   : pre_init);
  assign next_post1 = side_off ? 5'd0 : (adapted ? lms_post1 : post1_init);
  assign next_post2 = side_off ? 5'd0 : (adapted ? lms_post2 : post2_init);
  // the calibrated code from the word term_cal commits it (done clears a cycle after its start), so the pads
  // have it as TRIM begins; term_init until then, and with skip_term
  assign term_ok    = term_ran && term_done && !term_fail && !term_start;
  assign next_term  = term_ok ? term_result : term_init;
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      word <= 20'd0;
      code_main <= 6'd0; code_pre <= 5'd0; code_post1 <= 5'd0; code_post2 <= 5'd0;
      code_main_n <= '1; code_pre_n <= '1; code_post1_n <= '1; code_post2_n <= '1;
      term_code_n <= ~5'd15; rep_code_n <= '1; tcal_en <= 1'b0; tcal_en_n <= 1'b1;   // term_init's reset code
      trim0 <= 7'd64; trim1 <= 7'd64; trim2 <= 7'd64; trim3 <= 7'd64;
      dac_en <= 1'b0; sense_en <= 1'b0; sense_az <= 1'b0; sense_swap <= 1'b0; cmp_clk <= 1'b0; idle_n <= 1'b0;
      state <= 3'd0; fail <= 1'b0; settled <= 1'b0;
    end else begin
      word <= trim_run ? pat_word : prbs_word;
      // FAIL freezes every code as it was when the failure latched, and a register write must not reach the
      // DACs either; the trim loop stops with FAIL (abort), its codes then the last committed ones. After an
      // ADAPT time-out (FAIL with adapted) the taps follow ss_lms, which goes back to its last balanced codes
      // the word after run falls and holds them: a probe code must not stay on the DACs
      if (!seq_fail || adapted) begin
        code_main    <= next_main;
        code_pre     <= next_pre;
        code_post1   <= next_post1;
        code_post2   <= next_post2;
        code_main_n  <= ~next_main;    // own flops: each complement switches with its bit, no glitch
        code_pre_n   <= ~next_pre;
        code_post1_n <= ~next_post1;
        code_post2_n <= ~next_post2;
      end
      if (!seq_fail) begin
        term_code_n  <= ~next_term;
        trim0 <= trimmed ? loop_code0 : trim_ph0;
        trim1 <= trimmed ? loop_code1 : trim_init;
        trim2 <= trimmed ? loop_code2 : trim_init;
        trim3 <= trimmed ? loop_code3 : trim_init;
      end else if (trimmed) begin      // one word after a trim time-out: the probe gives way to the committed codes
        trim0 <= loop_code0;
        trim1 <= loop_code1;
        trim2 <= loop_code2;
        trim3 <= loop_code3;
      end
      dac_en <= seq_dac_en && !pd_req; sense_en <= seq_sense_en; sense_az <= seq_sense_az;
      // idle in RESET (nothing to send, the DACs off) and on the POWER bits; a power-down idles the pads too
      idle_n <= !(idle_req || pd_req || wake_left != 16'd0 || seq_state == 3'd0);
      // the replica and its comparator only in AUTOZERO and TERMCAL; off in FAIL (no legs, no divider current)
      rep_code_n <= term_run ? ~term_probe : '1;
      tcal_en <= seq_tcal_en; tcal_en_n <= !seq_tcal_en;
      // comparator swap and clock: one pin each for both comparators, the trim's in TRIM, term_cal's in TERMCAL
      sense_swap <= (trim_run && trim_swap) || (term_run && term_swap);
      cmp_clk <= (trim_run && trim_cmp_clk) || (term_run && term_cmp_clk);
      state <= seq_state; fail <= seq_fail; settled <= lms_settled;
    end
endmodule
