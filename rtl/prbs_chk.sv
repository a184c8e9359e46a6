// Self-synchronising PRBS7/15/31 checker, 20 bits a clk_word cycle (word[0] first in time).
// Unlocked, it shifts the received bits into its register and locks on the first whole word that equals the
// prediction from them: the 2nd valid word of a clean stream for PRBS7/15, the 3rd for PRBS31 (31 + 20 bits).
module prbs_chk
  import prbs_pkg::*;
(
  input  logic        clk, rst_n,
  input  logic [1:0]  order_sel,
  input  logic        clear,       // synchronous: unlock, count <= 0
  input  logic        valid,       // a received word this cycle
  input  logic [19:0] word,        // word[0] first in time
  output logic        locked,
  output logic [15:0] err_count    // bit errors since lock, saturating
);

  logic [30:0] state, state_predicted, state_received;
  logic [30:0] active_mask;
  logic [19:0] predicted, mismatch, mismatch_q;
  logic [4:0]  word_errors, word_errors_q;
  logic [16:0] count_sum;
  logic        match, mismatch_valid, errors_valid;   // the count runs two words behind (1 GHz at slow)

  always_comb begin
    active_mask = active_mask_of(order_sel);
    {predicted, state_predicted} = step20_of(state, order_sel);
    state_received = state << 20;
    for (int i = 0; i < 20; i++) state_received[19-i] = word[i];    // running shift, newest bit in 0
    mismatch = predicted ^ word;
    word_errors = '0;
    for (int i = 0; i < 20; i++) word_errors = word_errors + 5'(mismatch_q[i]);
    count_sum = {1'b0, err_count} + 17'(word_errors_q);
    // an all-zero register predicts all zeros: without this a dead (all-zero) input would lock
    match = (mismatch == '0) && ((state & active_mask) != '0);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= '0;
      locked    <= 1'b0;
      err_count <= '0;
      mismatch_q <= '0;
      word_errors_q <= '0;
      mismatch_valid <= 1'b0;
      errors_valid <= 1'b0;
    end else begin
      // pipeline of the count: mismatch, then its popcount, then the saturating add
      mismatch_q     <= mismatch;
      mismatch_valid <= valid && locked && !clear;
      word_errors_q  <= word_errors;
      errors_valid   <= mismatch_valid && !clear;
      if (valid) state <= locked ? state_predicted : state_received;   // locked: errors don't enter the register
      if (clear) begin
        locked    <= 1'b0;
        err_count <= '0;
      end else if (valid && !locked && match) begin
        locked <= 1'b1;
      end else if (errors_valid) begin
        err_count <= count_sum[16] ? 16'hffff : count_sum[15:0];
      end
    end
  end
endmodule
