// Register block of the transmitter slice's logic: 32 x 16-bit, map in doc/logic.rst.
// Writes on reg_we; reg_rdata is registered (valid the cycle after reg_addr). Status registers are read-only.
// A MAIN or SIDE write that would take 2 main + 2 post1 + pre + post2 past 213 is refused (register kept).
module tx_regs (
  input  logic        clk, rst_n,
  input  logic        reg_we,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  // configuration
  output logic        train_start,     // one-cycle pulse on a write of CTRL[0]
  output logic        skip_term, skip_trim, skip_adapt,
  output logic        chk_clear,       // one-cycle pulse on a write of CTRL[3]
  output logic [1:0]  prbs_order,
  output logic [30:0] prbs_seed,
  output logic [5:0]  main_code,
  output logic [5:0]  trim_main,       // main code from DAC_ON to TRIM (side taps off)
  output logic [4:0]  term_init,       // pads' termination code until a TERMCAL succeeds
  output logic [15:0] term_timeout,
  output logic [4:0]  pre_init, post1_init, post2_init,
  output logic [6:0]  trim_ph0, trim_init,
  output logic [15:0] dac_words, az_words,
  output logic [7:0]  settle_words,
  output logic [2:0]  max_sweeps,
  output logic [15:0] trim_timeout, adapt_timeout,
  output logic [7:0]  update_words,
  output logic [4:0]  settle_updates,
  output logic [7:0]  blank_words,
  output logic [5:0]  main_min,
  output logic        idle_req, pd_req,  // POWER: electrical idle; power-down (the DACs off, idle)
  // status
  input  logic [2:0]  state,
  input  logic        fail,
  input  logic [2:0]  cause,
  input  logic        trim_noflip, trim_converged, settled,
  input  logic [2:0]  rail,
  input  logic        chk_locked,
  input  logic [2:0]  sweeps,
  input  logic [6:0]  trim1, trim2, trim3,
  input  logic [5:0]  code_main,
  input  logic [4:0]  code_pre, code_post1, code_post2,
  input  logic [15:0] train_words,
  input  logic [15:0] chk_errors,
  input  logic [7:0]  fb_lost,
  input  logic [4:0]  term_code,       // on the pads
  input  logic        term_fail, term_noflip, term_ran
);
  localparam logic [4:0] CTRL = 5'h00, SEED_LO = 5'h01, SEED_HI = 5'h02, MAIN = 5'h03, SIDE = 5'h04,
                         TRIM_REF = 5'h05, DAC_WORDS = 5'h06, AZ_WORDS = 5'h07, SETTLE = 5'h08,
                         TRIM_TIMEOUT = 5'h09, ADAPT_TIMEOUT = 5'h0a, LMS = 5'h0b, LMS2 = 5'h0c,
                         TERM = 5'h0d, TERM_TIMEOUT = 5'h0e, TRIM_MAIN = 5'h0f,
                         STATUS = 5'h10, TRIM_OUT = 5'h11, TRIM_OUT3 = 5'h12, CODES = 5'h13,
                         SIDE_OUT = 5'h14, TRAIN_WORDS = 5'h15, CHK_ERRORS = 5'h16,
                         FB_LOST = 5'h17, TERM_OUT = 5'h18, POWER = 5'h19;

  logic [15:0] seed_lo, seed_hi, side;
  assign prbs_seed = {seed_hi[14:0], seed_lo};
  assign pre_init = side[4:0];
  assign post1_init = side[9:5];
  assign post2_init = side[14:10];

  // the code cap (doc/logic.rst): the codes a MAIN or SIDE write would leave, summed in 50 uA units. trim_main is
  // not in the sum: it drives the main tap only while the side taps are off, and 2 x 63 = 126 is inside the cap.
  // Each write's own check against the room the other register leaves (from flops): no reg_addr mux ahead of the
  // adder (the bus address, late and hold-buffered, through the mux and the 4-term sum read -14 ps at slow)
  localparam logic [8:0] CODE_CAP = 9'd213;
  logic [8:0] side_room, main_room;    // cap less the SIDE register's 2 post1 + pre + post2, less its 2 main
  logic [8:0] main_load, side_load;    // the written value's share
  logic       main_ok, side_ok;
  assign main_room = CODE_CAP - ({3'b0, side[9:5], 1'b0} + {4'b0, side[4:0]} + {4'b0, side[14:10]});
  assign side_room = CODE_CAP - {2'b0, main_code, 1'b0};
  assign main_load = {2'b0, reg_wdata[5:0], 1'b0};
  assign side_load = {3'b0, reg_wdata[9:5], 1'b0} + {4'b0, reg_wdata[4:0]} + {4'b0, reg_wdata[14:10]};
  assign main_ok   = main_load <= main_room;
  assign side_ok   = side_load <= side_room;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      train_start <= 1'b0;  chk_clear <= 1'b0;
      skip_term <= 1'b0;    skip_trim <= 1'b0;    skip_adapt <= 1'b0;
      prbs_order <= 2'd1;                      // PRBS15, as the lane bench
      seed_lo <= 16'h01d3;  seed_hi <= 16'h0000;
      main_code <= 6'd60;                      // 6.0 mA at 100 uA a code
      trim_main <= 6'd63;                      // full scale: the sense path's sensitivity needs 300 mVppd
      term_init <= 5'd15;                      // mid-range: ~50 ohm at tt (term_leg: codes ~4 / 15 / 28)
      // a search run takes 10 x (settle_words + 20) + 1 words: 521 at the default 32, 2,751 at the largest 255;
      // 4,000 is over the longest by 45%, so only a stalled run times out
      term_timeout <= 16'd4000;
      side <= 16'h0000;
      trim_ph0 <= 7'd64;    trim_init <= 7'd64;  // centre codes
      dac_words <= 16'd256; az_words <= 16'd256;
      settle_words <= 8'd32; max_sweeps <= 3'd6;   // rcavg to 1e-3 in 28 ns at slow, 4 words of pad latency
      trim_timeout <= 16'd60000;
      adapt_timeout <= 16'd20000;              // the specification's 20,000-word limit on tap training: FAIL past it
      update_words <= 8'd32; settle_updates <= 5'd16;
      blank_words <= 8'd16;  main_min <= 6'd40;
      idle_req <= 1'b0;      pd_req <= 1'b0;
    end else begin
      train_start <= reg_we && reg_addr == CTRL && reg_wdata[0];
      chk_clear <= reg_we && reg_addr == CTRL && reg_wdata[3];
      if (reg_we)
        case (reg_addr)
          CTRL:          begin
                           skip_trim <= reg_wdata[1]; skip_adapt <= reg_wdata[2]; prbs_order <= reg_wdata[5:4];
                           skip_term <= reg_wdata[6];
                         end
          SEED_LO:       seed_lo <= reg_wdata;
          SEED_HI:       seed_hi <= {1'b0, reg_wdata[14:0]};
          MAIN:          if (main_ok) main_code <= reg_wdata[5:0];
          SIDE:          if (side_ok) side <= {1'b0, reg_wdata[14:0]};
          TRIM_REF:      begin trim_ph0 <= reg_wdata[6:0]; trim_init <= reg_wdata[14:8]; end
          DAC_WORDS:     dac_words <= reg_wdata;
          AZ_WORDS:      az_words <= reg_wdata;
          SETTLE:        begin settle_words <= reg_wdata[7:0]; max_sweeps <= reg_wdata[10:8]; end
          TRIM_TIMEOUT:  trim_timeout <= reg_wdata;
          ADAPT_TIMEOUT: adapt_timeout <= reg_wdata;
          LMS:           begin update_words <= reg_wdata[7:0]; settle_updates <= reg_wdata[12:8]; end
          LMS2:          begin blank_words <= reg_wdata[7:0]; main_min <= reg_wdata[13:8]; end
          TERM:          term_init <= reg_wdata[4:0];
          TERM_TIMEOUT:  term_timeout <= reg_wdata;
          TRIM_MAIN:     trim_main <= reg_wdata[5:0];
          POWER:         begin idle_req <= reg_wdata[0]; pd_req <= reg_wdata[1]; end
          default: ;
        endcase
    end

  // the 2-bit cause field of STATUS keeps causes 1..3; the termination's (4, 5) read 0 there, whole in TERM_OUT
  logic [1:0]  status_cause;
  assign status_cause = cause[2] ? 2'd0 : cause[1:0];
  logic [15:0] read_value;
  always_comb
    case (reg_addr)
      CTRL:          read_value = {9'd0, skip_term, prbs_order, 1'b0, skip_adapt, skip_trim, 1'b0};
      SEED_LO:       read_value = seed_lo;
      SEED_HI:       read_value = seed_hi;
      MAIN:          read_value = {10'd0, main_code};
      SIDE:          read_value = side;
      TRIM_REF:      read_value = {1'b0, trim_init, 1'b0, trim_ph0};
      DAC_WORDS:     read_value = dac_words;
      AZ_WORDS:      read_value = az_words;
      SETTLE:        read_value = {5'd0, max_sweeps, settle_words};
      TRIM_TIMEOUT:  read_value = trim_timeout;
      ADAPT_TIMEOUT: read_value = adapt_timeout;
      LMS:           read_value = {3'd0, settle_updates, update_words};
      LMS2:          read_value = {2'd0, main_min, blank_words};
      TERM:          read_value = {11'd0, term_init};
      TERM_TIMEOUT:  read_value = term_timeout;
      TRIM_MAIN:     read_value = {10'd0, trim_main};
      STATUS:        read_value = {trim_converged, sweeps, chk_locked, rail, settled, trim_noflip, status_cause,
                                   fail, state};
      TRIM_OUT:      read_value = {1'b0, trim2, 1'b0, trim1};
      TRIM_OUT3:     read_value = {9'd0, trim3};
      CODES:         read_value = {10'd0, code_main};
      SIDE_OUT:      read_value = {1'b0, code_post2, code_post1, code_pre};
      TRAIN_WORDS:   read_value = train_words;
      CHK_ERRORS:    read_value = chk_errors;
      FB_LOST:       read_value = {7'd0, fb_lost != 8'd0, fb_lost};
      TERM_OUT:      read_value = {5'd0, cause, term_ran, term_noflip, term_fail, term_code};
      POWER:         read_value = {14'd0, pd_req, idle_req};
      default:       read_value = 16'h0000;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= 16'h0000;
    else        reg_rdata <= read_value;
endmodule
