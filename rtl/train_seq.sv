// Training sequencer: RESET -> DAC_ON -> AUTOZERO -> TRIM -> ADAPT -> MISSION, each state with a time-out.
// A failure latches FAIL with its cause until the next train_start; see doc/logic.rst.
module train_seq (
  input  logic        clk, rst_n,
  input  logic        train_start,          // pulse: (re)start from DAC_ON
  input  logic        skip_trim, skip_adapt,
  input  logic [15:0] dac_words, az_words,  // fixed lengths of DAC_ON and AUTOZERO
  input  logic [15:0] trim_timeout, adapt_timeout,
  input  logic        trim_done, trim_fail,
  input  logic        lms_settled,
  output logic [2:0]  state,
  output logic        dac_en, sense_en, sense_az,
  output logic        trim_start, trim_run, // trim_run: trim frames on the word
  output logic        lms_start, lms_run,
  output logic        side_off,             // side taps off: the main tap alone drives the pads
  output logic        trimmed, adapted,     // trim codes / tap codes come from the loops, not the registers
  output logic        fail,
  output logic [1:0]  cause                 // 1: trim_fail, 2: trim time-out, 3: adaptation time-out
);
  localparam logic [2:0] RESET = 3'd0, DAC_ON = 3'd1, AUTOZERO = 3'd2, TRIM = 3'd3, ADAPT = 3'd4,
                         MISSION = 3'd5, FAIL = 3'd6;
  localparam logic [1:0] CAUSE_TRIM = 2'd1, CAUSE_TRIM_TIMEOUT = 2'd2, CAUSE_ADAPT_TIMEOUT = 2'd3;

  logic [15:0] words_in_state;
  logic [2:0]  next;
  logic [1:0]  next_cause;       // nonzero: next is FAIL for this cause

  always_comb begin
    next = state;
    next_cause = 2'd0;
    case (state)
      DAC_ON:   if (words_in_state >= dac_words) next = AUTOZERO;
      AUTOZERO: if (words_in_state >= az_words)
                  next = !skip_trim ? TRIM : (!skip_adapt ? ADAPT : MISSION);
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
    if (next_cause != 2'd0) next = FAIL;
    if (train_start) begin next = DAC_ON; next_cause = 2'd0; end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= RESET;  words_in_state <= 16'd0;
      fail <= 1'b0;    cause <= 2'd0;
      trimmed <= 1'b0; adapted <= 1'b0;
      trim_start <= 1'b0; lms_start <= 1'b0;
    end else begin
      state <= next;
      trim_start <= 1'b0;
      lms_start <= 1'b0;
      if (next != state || train_start) begin
        words_in_state <= 16'd0;
        trim_start <= next == TRIM;
        lms_start <= next == ADAPT;
      end else if (words_in_state != 16'hffff)
        words_in_state <= words_in_state + 16'd1;
      if (train_start) begin
        fail <= 1'b0; cause <= 2'd0; trimmed <= 1'b0; adapted <= 1'b0;
      end else if (next_cause != 2'd0) begin
        fail <= 1'b1; cause <= next_cause;
      end
      if (next == TRIM && state != TRIM) trimmed <= 1'b1;
      if (next == ADAPT && state != ADAPT) adapted <= 1'b1;
    end

  assign dac_en   = state != RESET;
  assign sense_en = state == AUTOZERO || state == TRIM;
  assign sense_az = state == AUTOZERO;
  assign trim_run = state == TRIM;
  assign lms_run  = state == ADAPT;
  assign side_off = state == DAC_ON || state == AUTOZERO || state == TRIM;
endmodule
