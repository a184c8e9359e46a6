# Pin floorplan of tx_logic, sourced by the flow's floorplan step (IO_CONSTRAINTS). The logic sits west of the
# slice's analog column: ports to and from analog blocks take the east edge (right), the rest the west (left).
set_io_pin_constraint -region right:* -pin_names {word[*]}   ;# to ser5
set_io_pin_constraint -region right:* -pin_names {code_main[*] code_pre[*] code_post1[*] code_post2[*]
    code_main_n[*] code_pre_n[*] code_post1_n[*] code_post2_n[*]}   ;# to the tap DACs' bit switches
set_io_pin_constraint -region right:* -pin_names {trim0[*] trim1[*] trim2[*] trim3[*]}   ;# clkpre trim caps
set_io_pin_constraint -region right:* -pin_names {dac_en idle_n slice_rst_n sense_en sense_az sense_swap cmp_clk cmp_out}   ;# DACs, clkpre idle, serializer reset, sense path
set_io_pin_constraint -region right:* -pin_names {term_code_n[*] rep_code_n[*] tcal_en tcal_en_n tcal_out}   ;# terminations, termcal
set_io_pin_constraint -region left:* -pin_names {clk_word rst_n_async reg_* fb_* chk_* state[*] fail settled}   ;# digital side
