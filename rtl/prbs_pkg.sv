// PRBS step shared by prbs_gen and prbs_chk: 20 bits of the Fibonacci LFSR b[k] = b[k-order] ^ b[k-tap],
// and the order selection of both.
package prbs_pkg;
  // state[j] is b[-1-j], so bit 0 is the newest bit; returns {20 new bits (bit 0 first), next state}
  function automatic logic [50:0] step20(input logic [30:0] state, input int order, input int tap);
    logic [30:0] s;
    logic [19:0] bits;
    s = state;
    for (int i = 0; i < 20; i++) begin
      bits[i] = s[order-1] ^ s[tap-1];
      s = (s << 1) | 31'(bits[i]);
    end
    return {bits, s};
  endfunction

  // order_sel 0: PRBS7 (x^7 + x^6 + 1), 1: PRBS15 (x^15 + x^14 + 1), 2 and 3: PRBS31 (x^31 + x^28 + 1)
  function automatic logic [50:0] step20_of(input logic [30:0] state, input logic [1:0] order_sel);
    case (order_sel)
      2'd0:    return step20(state, 7, 6);
      2'd1:    return step20(state, 15, 14);
      default: return step20(state, 31, 28);
    endcase
  endfunction

  // the register bits the order uses
  function automatic logic [30:0] active_mask_of(input logic [1:0] order_sel);
    case (order_sel)
      2'd0:    return 31'h0000_007f;
      2'd1:    return 31'h0000_7fff;
      default: return 31'h7fff_ffff;
    endcase
  endfunction
endpackage
