// Training sequencer: RESET -> DAC_ON -> AUTOZERO -> TERMCAL -> TRIM -> ADAPT -> MISSION, each with a time-out.
// A failure latches FAIL with its cause until the next train_start; see doc/logic.rst.
module train_seq (
  input  logic        clk, rst_n,
  input  logic        train_start,          // pulse: (re)start from DAC_ON
  input  logic        skip_term, skip_trim, skip_adapt,
  input  logic [15:0] dac_words, az_words,  // fixed lengths of DAC_ON and AUTOZERO
  input  logic [15:0] term_timeout, trim_timeout, adapt_timeout,
  input  logic        term_done, term_fail,
  input  logic        trim_done, trim_fail,
  input  logic        lms_settled,
  output logic [2:0]  state,
  output logic        dac_en, sense_en, sense_az,
  output logic        tcal_en,              // termcal's replica, reference and comparator on
  output logic        term_start, term_run,
  output logic        trim_start, trim_run, // trim_run: trim frames on the word
  output logic        lms_start, lms_run,
  output logic        side_off,             // side taps off: the main tap alone drives the pads
  output logic        term_ran,             // TERMCAL entered since train_start
  output logic        trimmed, adapted,     // trim codes / tap codes come from the loops, not the registers
  output logic        fail,
  output logic [2:0]  cause                 // 1: trim_fail, 2: trim time-out, 3: adaptation time-out,
                                            // 4: term_fail, 5: termcal time-out
);
  localparam logic [2:0] RESET = 3'd0, DAC_ON = 3'd1, AUTOZERO = 3'd2, TRIM = 3'd3, ADAPT = 3'd4,
                         MISSION = 3'd5, FAIL = 3'd6, TERMCAL = 3'd7;
  localparam logic [2:0] CAUSE_TRIM = 3'd1, CAUSE_TRIM_TIMEOUT = 3'd2, CAUSE_ADAPT_TIMEOUT = 3'd3,
                         CAUSE_TERM = 3'd4, CAUSE_TERM_TIMEOUT = 3'd5;

  logic [15:0] words_in_state;
  logic [2:0]  next;
  logic [2:0]  next_cause;       // nonzero: next is FAIL for this cause
  logic [2:0]  after_term;       // the state after TERMCAL, or after AUTOZERO with skip_term

  assign after_term = !skip_trim ? TRIM : (!skip_adapt ? ADAPT : MISSION);

  always_comb begin
    next = state;
    next_cause = 3'd0;
    case (state)
      DAC_ON:   if (words_in_state >= dac_words) next = AUTOZERO;
      AUTOZERO: if (words_in_state >= az_words) next = !skip_term ? TERMCAL : after_term;
      TERMCAL:
        if (term_done && !term_start) begin        // term_cal's done clears a cycle after its start
          if (term_fail) next_cause = CAUSE_TERM;
          else           next = after_term;
        end else if (words_in_state >= term_timeout) next_cause = CAUSE_TERM_TIMEOUT;
      TRIM:
        if (trim_done && !trim_start) begin        // trim_loop's done clears a cycle after its start
          if (trim_fail) next_cause = CAUSE_TRIM;
          else           next = skip_adapt ? MISSION : ADAPT;
        end else if (words_in_state >= trim_timeout) next_cause = CAUSE_TRIM_TIMEOUT;
      ADAPT:
        if (lms_settled && !lms_start) next = MISSION;
        else if (words_in_state >= adapt_timeout) next_cause = CAUSE_ADAPT_TIMEOUT;
      default: ;                                     // RESET, MISSION and FAIL wait for train_start
    endcase
    if (next_cause != 3'd0) next = FAIL;
    if (train_start) begin next = DAC_ON; next_cause = 3'd0; end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= RESET;  words_in_state <= 16'd0;
      fail <= 1'b0;    cause <= 3'd0;
      term_ran <= 1'b0; trimmed <= 1'b0; adapted <= 1'b0;
      term_start <= 1'b0; trim_start <= 1'b0; lms_start <= 1'b0;
    end else begin
      state <= next;
      term_start <= 1'b0;
      trim_start <= 1'b0;
      lms_start <= 1'b0;
      if (next != state || train_start) begin
        words_in_state <= 16'd0;
        term_start <= next == TERMCAL;
        trim_start <= next == TRIM;
        lms_start <= next == ADAPT;
      end else if (words_in_state != 16'hffff)
        words_in_state <= words_in_state + 16'd1;
      if (train_start) begin
        fail <= 1'b0; cause <= 3'd0; term_ran <= 1'b0; trimmed <= 1'b0; adapted <= 1'b0;
      end else if (next_cause != 3'd0) begin
        fail <= 1'b1; cause <= next_cause;
      end
      if (next == TERMCAL && state != TERMCAL) term_ran <= 1'b1;
      if (next == TRIM && state != TRIM) trimmed <= 1'b1;
      if (next == ADAPT && state != ADAPT) adapted <= 1'b1;
    end

  assign dac_en   = state != RESET;
  // the sense path stays on through TERMCAL: it holds its auto-zero from AUTOZERO until TRIM reads it
  assign sense_en = state == AUTOZERO || state == TERMCAL || state == TRIM;
  assign sense_az = state == AUTOZERO;          // shared pin: termcal's comparator auto-zeroes with the sense path
  assign tcal_en  = state == AUTOZERO || state == TERMCAL;
  assign term_run = state == TERMCAL;
  assign trim_run = state == TRIM;
  assign lms_run  = state == ADAPT;
  assign side_off = state == DAC_ON || state == AUTOZERO || state == TERMCAL || state == TRIM;
endmodule
