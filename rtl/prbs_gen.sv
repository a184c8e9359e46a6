// PRBS7/15/31 generator, 20 bits a clk_word cycle; word[i] is bit 20n+i of txslice.measure.prbs(order, n, seed).
// Latency: load at edge 0 sets word to 0; the first advance edge after it puts bits 0..19 on word, the next
// advance edge bits 20..39. load wins over advance in the same cycle; advance low holds word and register.
module prbs_gen
  import prbs_pkg::*;
(
  input  logic        clk, rst_n,
  input  logic [1:0]  order_sel,   // 0: PRBS7, 1: PRBS15, 2: PRBS31 (3: treat as PRBS31)
  input  logic [30:0] seed,        // low `order` bits used; an all-zero seed is replaced by 1 (a stuck LFSR sends nothing)
  input  logic        load,        // synchronous: register <= seed, word <= 0
  input  logic        advance,     // step 20 bits this cycle
  output logic [19:0] word         // registered; word[0] first in time
);
  // Fibonacci LFSR b[k] = b[k-order] ^ b[k-tap]; state[j] is b[-1-j], so bit 0 is the newest bit.
  // Bits above `order` only carry older history and never feed back.

  logic [30:0] state, state_live, state_next;
  logic [30:0] active_mask;
  logic [19:0] bits_next;

  always_comb begin
    active_mask = active_mask_of(order_sel);
    // zero in the active bits (zero seed, or an order change without load) would lock the LFSR at 0
    state_live = ((state & active_mask) == '0) ? 31'd1 : state;
    {bits_next, state_next} = step20_of(state_live, order_sel);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= 31'd1;                // advance without load sends the seed-1 sequence
      word  <= '0;
    end else if (load) begin
      state <= seed;
      word  <= '0;
    end else if (advance) begin
      state <= state_next;
      word  <= bits_next;
    end
  end
endmodule
