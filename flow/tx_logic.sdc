# Timing constraints of tx_logic (asap7: ps and fF). clk_word comes from div5 at 1 GHz, 20% duty; every port
# is timed against it, with bounded exceptions for the asynchronous inputs.
set period 1000
create_clock -name clk_word -period $period -waveform {0 200} [get_ports clk_word] ;# div5 output: high one ph0 cycle in five
set_clock_uncertainty -setup 20 [get_clocks clk_word]  ;# div5 edge jitter and skew to the serializer's ph0
set_clock_uncertainty -hold 10 [get_clocks clk_word]
set_clock_transition 20 [get_clocks clk_word]          ;# div5's clock buffer edge

# Outputs to the slice: ser5 takes the word on the third ph0 edge after clk_word rises: 600 ps after the ph0 edge
# that raised clk_word, 535-540 ps after clk_word at the pins (div5's delay). The serializer bench passes with the
# word at 400 ps after clk_word (138.5 ps of setup left at tt), so the word settles by 400 ps (600 less 200).
# The previous word was taken 400 ps before the edge; the bench also passes with the word at 50 ps, the bound kept
# for hold. Code and trim outputs change only between words and are held to the same window.
set load_point 600
set ser5_setup 200
set ser5_early 50
set slice_outputs [get_ports {word[*] code_main[*] code_pre[*] code_post1[*] code_post2[*] code_main_n[*] code_pre_n[*] code_post1_n[*] code_post2_n[*] trim0[*] trim1[*] trim2[*] trim3[*]}]
set_output_delay -max [expr {$period - $load_point + $ser5_setup}] -clock clk_word $slice_outputs
set_output_delay -min [expr {-$ser5_early}] -clock clk_word $slice_outputs   ;# word at the pins no earlier than 50 ps
set_load 2 $slice_outputs                              ;# ser5's 2-fin NAND input and a short wire

# Sense-path and termination-calibration controls, register read-back and status: static or taken by clk_word
# logic elsewhere, 20% of the period outside
set other_outputs [get_ports {dac_en idle_n sense_en sense_az sense_swap cmp_clk term_code_n[*] rep_code_n[*] tcal_en tcal_en_n reg_rdata[*] state[*] fail settled}]
set_output_delay -max 200 -clock clk_word $other_outputs
set_output_delay -min 0 -clock clk_word $other_outputs   ;# no change at the pins before the edge
set_load 2 $other_outputs

# Register bus and received words: launched by clk_word flops outside, 20% of the period in wiring and clock-to-Q
set sync_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*] chk_valid chk_word[*]}]
set_input_delay -max 200 -clock clk_word $sync_inputs
set_input_delay -min 0 -clock clk_word $sync_inputs    ;# no credit for the outside clock-to-Q: hold repaired here
set fb_bus [get_ports {fb_n[*] fb_pre[*] fb_post1[*] fb_post2[*] fb_seen[*]}]   ;# far-end transfer: counts, seen flags
set async_inputs [concat [get_ports {cmp_out tcal_out fb_toggle rst_n_async}] $fb_bus]
set_input_delay 0 -clock clk_word $async_inputs        ;# reference only: the bounds below replace the cycle check
set_input_transition 20 [concat $sync_inputs $async_inputs]   ;# edges of a small buffer outside

# cmp_out and tcal_out (StrongARM latches) and fb_toggle (far-end handshake) change at any time and enter two-flop
# synchronisers:
# no cycle relation exists, so the cycle check goes; the bound keeps the wire to the first flop short and its
# latency known.
set_max_delay -ignore_clock_latency 300 -from [get_ports {cmp_out tcal_out fb_toggle}]
set_false_path -hold -from [get_ports {cmp_out tcal_out fb_toggle}]
# The feedback bus (fb_n, fb_pre, fb_post1, fb_post2, fb_seen) is stable before fb_toggle changes and is taken
# two or more cycles after the toggle is seen: a bound under one period keeps it settled at its flops by then,
# with no cycle check needed.
set_max_delay -ignore_clock_latency 300 -from $fb_bus
set_false_path -hold -from $fb_bus
# rst_n_async asserts asynchronously and is released through the two-flop reset synchroniser, whose first flop
# may go metastable on release: removal is meaningless there, recovery is bounded.
set_max_delay -ignore_clock_latency 300 -from [get_ports rst_n_async]
set_false_path -hold -from [get_ports rst_n_async]
# slice_rst_n is rst_n_async passed to the serializer (a wire and buffers): the same bound, no clock relation
set_max_delay -ignore_clock_latency 300 -from [get_ports rst_n_async] -to [get_ports slice_rst_n]
set_load 2 [get_ports slice_rst_n]
