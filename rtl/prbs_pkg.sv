// PRBS step shared by prbs_gen and prbs_chk: 20 bits of the Fibonacci LFSR b[k] = b[k-order] ^ b[k-tap].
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
endpackage
