// Termination calibration: a 5-bit SAR search of the replica code against the external resistor with straight
// comparator inputs, then one with swapped inputs; code = the rounded midpoint of the two, which cancels the
// comparator's offset. Decisions clocked and voted as trim_loop's. doc/logic.rst.
module term_cal (
  input  logic       clk, rst_n,
  input  logic       start,          // pulse: begin both searches
  input  logic       abort,          // level: stop at once, committed code and flags held
  input  logic [7:0] settle_words,   // words after any change of code or swap before the first decision
  input  logic       cmp_bit,        // termcal's comparator, synchronised: 1 = v(zq) > ref with swap low
  output logic       cmp_clk,        // high 2 words per decision; cmp_bit is read 4 words after it falls
  output logic [4:0] rep_code,       // replica code (legs on) under test; the committed code after the run
  output logic [4:0] code,           // committed code
  output logic       swap,           // comparator inputs swapped
  output logic       busy,
  output logic       done,           // held from the end of the run until the next start
  output logic       fail,           // valid with done: noflip
  output logic       noflip          // a search ended at code 0 or 31: its five decisions alike
);
  typedef enum logic [2:0] {IDLE, SETTLE, COMPARE, STEP, COMMIT} state_t;
  localparam logic [2:0] CMP_HIGH = 3'd2;         // cmp_clk high words
  localparam logic [2:0] CMP_PERIOD = 3'd6;       // 2 high + 4 before the read (StrongARM, 2-flop synchroniser)
  localparam logic [1:0] VOTES = 2'd3;
  localparam logic [4:0] MSB = 5'b10000;
  localparam logic [4:0] MID_CODE = 5'd15;        // the committed code before any run

  state_t      state, state_d;
  logic        search, search_d;       // 0 straight, 1 swapped inputs
  logic [4:0]  probe, probe_d;
  logic [4:0]  bit_mask, bit_mask_d;   // one-hot: the bit under test
  logic        too_high, too_high_d;   // the bit's majority, straight meaning: 1 = code too high
  logic [4:0]  straight, straight_d;   // the straight search's result
  logic [4:0]  swapped, swapped_d;
  logic [7:0]  word_count, word_count_d;
  logic [2:0]  cmp_word, cmp_word_d;   // word within one comparator clock
  logic [1:0]  vote_count, vote_count_d;
  logic [1:0]  ones, ones_d;           // votes for 1 so far
  logic [4:0]  code_d;
  logic        busy_d, done_d, fail_d, noflip_d;

  // decision and step (continuous assigns: no part-selects inside always_comb for Icarus)
  /* verilator lint_off UNUSEDSIGNAL */   // the sum's low bit falls away in the halving
  logic [5:0]  mid_sum;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [4:0]  midpoint;
  logic        last_bit;
  logic        majority;
  logic [4:0]  kept;                   // the probe after this bit's decision
  logic        at_end;                 // a search's result at a range end: every decision alike, no flip seen

  assign majority = ({1'b0, ones} + {2'b00, cmp_bit}) >= 3'd2;
  assign kept     = too_high ? probe & ~bit_mask : probe;
  assign at_end   = kept == 5'd0 || kept == 5'd31;
  assign last_bit = bit_mask[0];
  // both results from flops in COMMIT: the only add, 6 bits, has its own word
  assign mid_sum  = {1'b0, straight} + {1'b0, swapped} + 6'd1;
  assign midpoint = mid_sum[5:1];

  always_comb begin
    state_d = state;
    search_d = search;
    probe_d = probe;
    bit_mask_d = bit_mask;
    too_high_d = too_high;
    straight_d = straight;
    swapped_d = swapped;
    word_count_d = word_count;
    cmp_word_d = cmp_word;
    vote_count_d = vote_count;
    ones_d = ones;
    code_d = code;
    busy_d = busy;
    done_d = done;
    fail_d = fail;
    noflip_d = noflip;

    if (abort) begin                                    // stop at once; code and flags held
      state_d = IDLE;
      busy_d = 1'b0;
    end else if (start) begin
      state_d = SETTLE;
      search_d = 1'b0;
      probe_d = MSB;
      bit_mask_d = MSB;
      word_count_d = 8'd0;
      busy_d = 1'b1;
      done_d = 1'b0;
      fail_d = 1'b0;
      noflip_d = 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          word_count_d = word_count + 8'd1;
          if (word_count >= settle_words) begin         // a word more: tx_logic's output register
            state_d = COMPARE;
            cmp_word_d = 3'd0;
            vote_count_d = 2'd0;
            ones_d = 2'd0;
          end
        end
        COMPARE: begin
          cmp_word_d = cmp_word + 3'd1;
          if (cmp_word == CMP_PERIOD - 3'd1) begin       // read cmp_bit 4 words after cmp_clk fell
            cmp_word_d = 3'd0;
            vote_count_d = vote_count + 2'd1;
            ones_d = ones + {1'b0, cmp_bit};
            if (vote_count == VOTES - 2'd1) begin
              state_d = STEP;
              too_high_d = majority ^ search;            // swapped inputs read inverted
            end
          end
        end
        STEP: begin                                      // the registered decision clears or keeps the bit
          state_d = SETTLE;
          word_count_d = 8'd0;
          if (!last_bit) begin
            probe_d = kept | (bit_mask >> 1);
            bit_mask_d = bit_mask >> 1;
          end else begin
            noflip_d = noflip || at_end;
            probe_d = MSB;
            bit_mask_d = MSB;
            if (!search) begin
              straight_d = kept;
              search_d = 1'b1;
            end else begin
              swapped_d = kept;
              state_d = COMMIT;
            end
          end
        end
        COMMIT: begin
          state_d = IDLE;
          code_d = midpoint;
          probe_d = midpoint;
          busy_d = 1'b0;
          done_d = 1'b1;
          fail_d = noflip;
        end
        default: ;                                       // IDLE: hold code and flags
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      search <= 1'b0;
      probe <= 5'd0;
      bit_mask <= MSB;
      too_high <= 1'b0;
      straight <= MID_CODE;
      swapped <= MID_CODE;
      word_count <= 8'd0;
      cmp_word <= 3'd0;
      vote_count <= 2'd0;
      ones <= 2'd0;
      code <= MID_CODE;
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      noflip <= 1'b0;
      swap <= 1'b0;
      cmp_clk <= 1'b0;
    end else begin
      state <= state_d;
      search <= search_d;
      probe <= probe_d;
      bit_mask <= bit_mask_d;
      too_high <= too_high_d;
      straight <= straight_d;
      swapped <= swapped_d;
      word_count <= word_count_d;
      cmp_word <= cmp_word_d;
      vote_count <= vote_count_d;
      ones <= ones_d;
      code <= code_d;
      busy <= busy_d;
      done <= done_d;
      fail <= fail_d;
      noflip <= noflip_d;
      swap <= busy_d && search_d;
      cmp_clk <= busy_d && state_d == COMPARE && cmp_word_d < CMP_HIGH;
    end

  assign rep_code = probe;
endmodule
