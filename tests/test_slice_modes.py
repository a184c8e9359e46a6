"""The datasheet's minimal deck (its operating point and a short transient) and the slice modes bench's readings."""
import os
import re
from pathlib import Path

import numpy as np
import pytest

from benches import slice_modes
from txslice import spice
from txslice.slice import UI

ROOT = Path(__file__).resolve().parent.parent


def shipped_deck(stop="300p"):
    """The deck as an integrator runs it, from a copy: the cells by absolute path, the kit's under $PDK_ROOT, a
    short transient."""
    text = slice_modes.DECK.read_text()
    assert text.count("../../circuits/") >= 20 and "tran 0.5p 4n 0 2p" in text
    text = text.replace("../../circuits/", f"{ROOT}/circuits/").replace("/opt/pdk", str(spice.PDK_ROOT))
    return text.replace("tran 0.5p 4n 0 2p", f"tran 0.5p {stop} 0 2p")


def test_minimal_deck_solves_its_operating_point_and_runs(tmp_path):
    log = spice.run(shipped_deck(), tmp_path, "minimal")
    op = spice.measures(log, ["v(padp)", "v(padn)", "i(vsupply)", "v(clk_word)", "v(rst_n)"])
    # reset: clk_word low, both pads at the common mode (each tap's current split) over 25 ohm
    assert abs(op["v(padp)"] - op["v(padn)"]) < 1e-3 and 0.5 < op["v(padp)"] < 0.65
    assert 5e-3 < -op["i(vsupply)"] < 15e-3 and op["v(clk_word)"] < 0.01 and op["v(rst_n)"] < 0.01
    t, v = spice.read_wrdata(tmp_path / "tx_slice_minimal.txt", ["padp", "padn", "clk_word", "i"])
    assert t[-1] == pytest.approx(300e-12, rel=1e-3) and np.all(np.isfinite(v["padp"]))


def test_the_deck_pins_are_the_slices():
    text = re.sub(r"\n\+", " ", slice_modes.DECK.read_text())
    line = next(l for l in text.splitlines() if l.startswith("xslice "))
    pins = re.search(r"(?s)\.subckt tx_slice (.*?)\n(?!\+)", (ROOT / "circuits/tx_slice.sp").read_text()).group(1)
    assert len(line.split()) - 2 == len(pins.replace("\n+", " ").split())
    assert line.split()[-4:-1] == ["rst_n", "hi", "hi"]


def test_modes_deck_drives_idle_and_power_down():
    text = slice_modes.modes_deck(slice_modes.DECK.read_text(), 0.7)
    assert "rst_n idle_n dac_en tx_slice" in text and "pre_osdi" not in text and "../../" not in text
    assert text.count(".control") == 1 and "bidle_n" in text and "bdac_en" in text
    with pytest.raises(slice_modes.ModesError):
        slice_modes.deck_body(slice_modes.DECK.read_text().replace("rst_n hi hi tx_slice", "rst_n x y tx_slice"))
    with pytest.raises(slice_modes.ModesError):
        slice_modes.deck_body(slice_modes.DECK.read_text().replace("pre_osdi", "osdi"))


def nrz(bits, level, t_end, dt=1e-12, edge=20e-12):
    """An NRZ waveform of bits from time 0 at +-level, 1 ps steps, edges of `edge` (a boxcar-smoothed square)."""
    t = np.arange(0, t_end, dt)
    k = np.minimum((t / UI).astype(int), len(bits) - 1)
    v = np.where(np.asarray(bits)[k] == 1, level, -level)
    n = int(round(edge / dt))
    smooth = np.convolve(np.pad(v, (n // 2, n - n // 2 - 1), mode="edge"), np.ones(n) / n, mode="valid")
    return t, smooth


def test_cyclic_errors_finds_the_shift_and_counts_errors():
    word = slice_modes.WORD
    bits = [word[(k + 7) % 20] for k in range(60)]
    assert slice_modes.cyclic_errors(bits, word) == (0, 7)
    bits[5] ^= 1
    bits[30] ^= 1
    assert slice_modes.cyclic_errors(bits, word) == (2, 7)
    inverted = [1 - b for b in bits]
    assert slice_modes.cyclic_errors(inverted, word)[0] >= 15
    with pytest.raises(slice_modes.ModesError):
        slice_modes.cyclic_errors(bits[:10], word)


def test_flip_errors_times_the_first_flipped_bit_0():
    word = slice_modes.WORD
    flipped = slice_modes.FLIPPED
    bits = [word[(k + 5) % 20] for k in range(40)] + [flipped[(k + 5) % 20] for k in range(40, 80)]
    errors, shift, first = slice_modes.flip_errors(bits, word)
    assert (errors, shift) == (0, 5) and first == 55 and (first + 5) % 20 == 0
    bits[75] = 1                       # a flip that comes back counts: bit 0 must stay 0 once it is
    assert slice_modes.flip_errors(bits, word)[0] == 1 and slice_modes.flip_errors(bits, word)[2] == 55
    assert slice_modes.flip_errors([word[(k + 5) % 20] for k in range(80)], word)[2] is None    # no flip
    with pytest.raises(slice_modes.ModesError):
        slice_modes.flip_errors(bits, flipped)                                     # bit 0 already 0


def test_wake_time_is_the_first_ui_of_the_good_run():
    word = slice_modes.WORD
    n = 200
    bits = [word[(k + 3) % 20] for k in range(n)]
    t, v = nrz(bits, 0.2, n * UI)
    # idle (no difference) until UI 90, then the data: waking at 80 UI reads 10 UI; at a quarter level it is not awake
    v[t < 90 * UI] = 0.0
    assert slice_modes.wake_time(t, v, 80 * UI, n * UI, 0.5, 3, word, 0.16) == pytest.approx(10 * UI)
    v2 = v.copy()
    v2[(t >= 90 * UI) & (t < 100 * UI)] *= 0.25
    assert slice_modes.wake_time(t, v2, 80 * UI, n * UI, 0.5, 3, word, 0.16) == pytest.approx(20 * UI)
    # the word at another shift is never awake
    with pytest.raises(slice_modes.ModesError):
        slice_modes.wake_time(t, v, 80 * UI, n * UI, 0.5, 4, word, 0.16)


def test_settle_time_of_a_known_exponential():
    t = np.linspace(0, 40e-9, 40001)
    tau = 2e-9
    v = np.where(t < 1e-9, 0.0, 0.1 * (1 - np.exp(-(t - 1e-9) / tau)))
    # within 1% of the final value: tau ln(100) after the step (the final value itself is 1 - e^-19.5 of 0.1)
    assert slice_modes.settle_time(t, v, 1e-9, 0.01) == pytest.approx(tau * np.log(100), rel=2e-3)
    assert slice_modes.settle_time(t, -v, 1e-9, 0.01) == pytest.approx(tau * np.log(100), rel=2e-3)
    with pytest.raises(slice_modes.ModesError):
        slice_modes.settle_time(t[:5000], v[:5000], 1e-9, 0.01)


def test_analyse_reads_a_synthetic_run():
    vdd, word, flipped = 0.7, slice_modes.WORD, slice_modes.FLIPPED
    n = int(slice_modes.T_STOP / UI)
    # reset zeros, then the word from UI 14 (0.7 ns); the word launched at the 1.5 ns clk_word rise (bit 0 flipped)
    # from UI 54, 24 UI after it
    bits = [0] * 14 + [word[k % 20] for k in range(40)] + [flipped[k % 20] for k in range(n - 54)]
    t, v = nrz(bits, 0.125, slice_modes.T_STOP)
    idle = (t >= slice_modes.IDLE_AT + 100e-12) & (t < slice_modes.WAKE_AT + 150e-12)
    pd = t >= slice_modes.PD_AT + 100e-12
    v[idle | pd] = 0.0
    cm = np.where(pd, 0.7, 0.58)
    clk = np.where((t % 1e-9) >= 0.5e-9, vdd, 0.0)
    clk[t < 0.4e-9] = 0.0
    i_supply = -np.where(pd, 1e-3, np.where(idle, 11e-3, 26e-3)) - slice_modes.REFERENCES_A
    res = slice_modes.analyse(t, cm + v / 2, cm - v / 2, clk, i_supply, vdd)
    assert res["mission_errors"] == 0 and res["mission_bits"] > 25 and res["wake_errors"] == 0
    assert res["first_clk_word_ps"] == pytest.approx(500, abs=1)
    assert res["latency_ui"] == pytest.approx(24, abs=0.05)
    assert res["idle_vdiff_mv"] < 1e-6 and res["idle_cm_shift_mv"] < 1e-6
    assert res["mission_supply_ma"] == pytest.approx(26) and res["idle_supply_ma"] == pytest.approx(11)
    assert res["pd_supply_ma"] == pytest.approx(1) and res["pd_pad_v"] == pytest.approx(0.7)
    assert res["idle_wake_ps"] == pytest.approx(150, abs=UI * 1e12) and res["wake_shift_held"] == 1
    assert res["mission_min_mv"] == pytest.approx(125)
    assert res["block_muxes_ma"] == pytest.approx(15) and res["block_taps_dacs_ma"] == pytest.approx(10)
    assert res["block_serializer_clkpre_ma"] == pytest.approx(1)
