"""The slice's shared constants and idac's code pins."""
import pytest

from txslice.slice import dac_code_nets, dac_code_ties


def test_code_ties_true_then_complement():
    # code 5 on 6 bits: c0 and c2 on, every complement the inverse
    assert dac_code_ties(5, 6).split() == ["vdd", "vss", "vdd", "vss", "vss", "vss",
                                           "vss", "vdd", "vss", "vdd", "vdd", "vdd"]


def test_code_ties_side_dac_top_bit_off():
    pins = dac_code_ties(31, 5, high="vdd", low="0").split()
    assert pins[:6] == ["vdd"] * 5 + ["0"] and pins[6:] == ["0"] * 5 + ["vdd"]


@pytest.mark.parametrize("code, bits", [(32, 5), (64, 6), (-1, 6)])
def test_code_ties_refuse_codes_past_their_bits(code, bits):
    with pytest.raises(ValueError):
        dac_code_ties(code, bits)


def test_code_nets_drive_both_polarities_and_tie_the_rest_off():
    assert dac_code_nets("c_pre", 5).split() == (
        [f"c_pre{b}" for b in range(5)] + ["vss"] + [f"c_preb{b}" for b in range(5)] + ["vdd"])
