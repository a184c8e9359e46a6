"""The slice's shared constants, the DACs' code pins (idac 6 bits, idac5 5 bits) and the pads' termination code
pins (term_leg's 5 bits, active low)."""
import numpy as np
import pytest

from txslice import slice as slice_consts
from txslice.slice import TERM_BITS, code_cap, code_sum, dac_cell, dac_code_nets, dac_code_ties, term_code_ties


def test_code_ties_true_then_complement():
    # code 5 on 6 bits: c0 and c2 on, every complement the inverse
    assert dac_code_ties(5, 6).split() == ["vdd", "vss", "vdd", "vss", "vss", "vss",
                                           "vss", "vdd", "vss", "vdd", "vdd", "vdd"]


def test_code_ties_side_dac_has_five_bits():
    # idac5: ten pins, no bit 5 to tie off
    pins = dac_code_ties(30, 5, high="vdd", low="0").split()
    assert pins == ["0", "vdd", "vdd", "vdd", "vdd", "vdd", "0", "0", "0", "0"]


@pytest.mark.parametrize("code, bits", [(32, 5), (64, 6), (-1, 6), (3, 4), (3, 7)])
def test_code_ties_refuse_codes_past_their_bits(code, bits):
    with pytest.raises(ValueError):
        dac_code_ties(code, bits)


def test_code_nets_drive_both_polarities():
    assert dac_code_nets("c_pre", 5).split() == [f"c_pre{b}" for b in range(5)] + [f"c_preb{b}" for b in range(5)]
    assert dac_code_nets("c_main", 6).split() == [f"c_main{b}" for b in range(6)] + [f"c_mainb{b}" for b in range(6)]
    with pytest.raises(ValueError):
        dac_code_nets("c_x", 4)


def test_dac_cell_by_bits():
    assert [dac_cell(t) for t in ("pre", "main", "post1", "post2")] == ["idac5", "idac", "idac5", "idac5"]


def test_cells_pins_match_the_code_nets():
    # each cell's .subckt line: iref, 2 x bits code pins, tail, vdd, vss
    from txslice.spice import ROOT
    text = (ROOT / "circuits" / "idac.sp").read_text()
    for cell, bits in (("idac", 6), ("idac5", 5)):
        head = next(l for l in text.splitlines() if l.lower().startswith(f".subckt {cell} "))
        pins = head.split("params:")[0].split()[2:]
        assert pins == ["iref"] + dac_code_nets("c", bits).split() + ["tail", "vdd", "vss"]


def test_term_code_ties_put_a_set_bit_low_lsb_first():
    # a set bit turns its legs' PMOS switch on: its pin low
    assert term_code_ties(0).split() == ["vdd"] * 5
    assert term_code_ties(1).split() == ["vss", "vdd", "vdd", "vdd", "vdd"]
    assert term_code_ties(22, high="hi", low="lo").split() == ["hi", "lo", "lo", "hi", "lo"]    # 10110
    assert term_code_ties(31).split() == ["vss"] * 5
    assert term_code_ties(np.int64(4)) == term_code_ties(4)


@pytest.mark.parametrize("code", [32, -1, 2.0, True, "3", None])
def test_term_code_ties_refuse_a_code_past_five_bits_or_not_an_integer(code):
    with pytest.raises(ValueError):
        term_code_ties(code)


def test_term_code_ties_agree_with_the_calibrations_and_term_leg_pins():
    from benches import termcal_run
    from txslice.spice import ROOT
    assert termcal_run.TERM_BITS == TERM_BITS
    for code in range(2 ** TERM_BITS):
        assert termcal_run.code_ties(code) == term_code_ties(code)
    head = next(l for l in (ROOT / "circuits/term_leg.sp").read_text().splitlines()
                if l.lower().startswith(".subckt term_leg "))
    assert head.split()[2:] == ["pad"] + [f"cb{b}" for b in range(TERM_BITS)] + ["vdd", "vss"]


def write_rtl(folder, caps):
    for name, cap in zip(("tx_regs.sv", "ss_lms.sv"), caps):
        (folder / name).write_text(f"module m;\n  localparam logic [8:0] CODE_CAP = 9'd{cap};\nendmodule\n")


def test_code_sum_counts_main_and_post1_twice():
    assert code_sum({"pre": 1, "main": 10, "post1": 100, "post2": 1000}) == 1 + 20 + 200 + 1000
    assert code_sum({"pre": 0, "main": 60, "post1": 31, "post2": 31}) == 213


def test_code_cap_reads_the_rtl_and_fails_on_a_disagreement_or_a_missing_file(tmp_path):
    assert code_cap() == 213
    write_rtl(tmp_path, (150, 150))
    assert code_cap(tmp_path) == 150
    write_rtl(tmp_path, (150, 151))
    with pytest.raises(ValueError, match="differs"):
        code_cap(tmp_path)
    write_rtl(tmp_path, (151, 150))
    with pytest.raises(ValueError, match="differs"):
        code_cap(tmp_path)
    (tmp_path / "ss_lms.sv").write_text("module m;\n  localparam logic [8:0] CAP = 9'd150;\nendmodule\n")
    with pytest.raises(ValueError, match="not one"):
        code_cap(tmp_path)
    (tmp_path / "ss_lms.sv").unlink()
    with pytest.raises(ValueError, match="missing"):
        code_cap(tmp_path)


def test_register_reset_reads_tx_regs_and_fails_on_none_or_two(tmp_path):
    assert slice_consts.register_reset("trim_main") == slice_consts.trim_main_code() == 63
    assert slice_consts.register_reset("dac_words") == 256
    (tmp_path / "tx_regs.sv").write_text("always_ff begin trim_main <= 6'd61; dac_words <= 16'd9; end\n")
    assert slice_consts.trim_main_code(tmp_path) == 61
    assert slice_consts.register_reset("dac_words", tmp_path) == 9
    with pytest.raises(ValueError):
        slice_consts.register_reset("az_words", tmp_path)          # no reset line
    (tmp_path / "tx_regs.sv").write_text("trim_main <= 6'd61; trim_main <= 6'd62;\n")
    with pytest.raises(ValueError):
        slice_consts.trim_main_code(tmp_path)                       # two
    with pytest.raises(ValueError):
        slice_consts.register_reset("trim_main", tmp_path / "missing")
