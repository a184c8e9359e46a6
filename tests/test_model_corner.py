"""Corner link model: the near-end equation, word by word against the block waveform,
peak-distortion codes, the statistical bathtub; known answers and bad inputs."""
import numpy as np
import pytest
from scipy import special

from model import corner
from txslice import measure
from txslice.slice import BITS_OF, LSB, SLOTS, TAPS, UI, WORD_BITS

FINE, DT = corner.FINE, corner.DT
R_PAD = 27.27
DELAY_STEPS = 900             # the synthetic link: a pure delay of 900 grid steps and a gain


def step(rel, t_edge=0.0, rise=10e-12):
    """Unit step of the pad per amp: linear ramp of `rise` centred on t_edge, settled to R_PAD."""
    return R_PAD * np.clip((rel - t_edge) / rise + 0.5, 0, 1)


def synthetic_model(rise_shift=0.0, fall_shift=0.0, lone_shift=0.0, gain=0.5, offsets=None, widths=None,
                    aggressor=False, tap_spread=0.0):
    """A CornerModel whose taps all have ramp edges (rise and the fall after a long run late by their
    shifts, the fall one UI after a rise by lone_shift) and whose link is gain times a delay of
    DELAY_STEPS; with aggressor, two aggressors of an impulse each, tap i's scaled by 1 + tap_spread i."""
    rel = np.arange(-FINE, 6 * FINE) * DT
    falls = {1: step(rel, lone_shift), 6: step(rel, fall_shift)}
    edges = {t: (step(rel, rise_shift), falls) for t in TAPS}
    offsets = np.zeros(SLOTS) if offsets is None else np.asarray(offsets)
    widths = np.full(SLOTS, UI) if widths is None else np.asarray(widths)
    kernel_rel, near = corner.near_kernels(edges, rel, offsets, widths)
    h = np.zeros(corner.N_RECORD)
    h[DELAY_STEPS] = gain
    far = {"x": {name: np.array([[np.roll(corner.to_record(kernel_rel, k[i, s]), DELAY_STEPS) * gain
                                  for s in range(SLOTS)] for i in range(len(TAPS))]) for name, k in near.items()}}
    aggressors = {}
    if aggressor:
        a = np.zeros(corner.N_RECORD)
        a[DELAY_STEPS + FINE // 2] = 0.1
        scale = 1 + tap_spread * np.arange(len(TAPS))[:, None]
        aggressors["x"] = np.array([a * scale, 0.5 * np.roll(a, 7) * scale])
    dac = {t: np.arange(2 ** BITS_OF[t]) * LSB[t] for t in TAPS}
    return corner.CornerModel(near, kernel_rel, {"x": h}, far, aggressors, dac, 0.0, 0.0)


MISSION = {"pre": 8, "main": 60, "post1": 20, "post2": 4}


def test_near_waveform_of_ideal_edges_is_r_times_the_current():
    model = synthetic_model()
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 1, 0, 1] * 3)
    t, x = corner.near_waveform(model, MISSION, bits)
    c, _ = corner.launched(model, MISSION, bits)
    centres = (np.arange(bits.size - 1) + 0.5) * UI
    assert np.allclose(np.interp(centres, t, x), R_PAD * c.sum(axis=0)[:-1], atol=1e-9)


def test_rise_and_fall_edges_land_where_measured():
    late_rise = synthetic_model(rise_shift=5e-12, fall_shift=5e-12, lone_shift=5e-12)
    bits = np.array([0] * 6 + [1] * 6 + [0] * 6)
    codes = {"pre": 0, "main": 60, "post1": 0, "post2": 0}
    t, x = corner.near_waveform(late_rise, codes, bits)
    level = R_PAD * 6e-3
    assert measure.crossings(t, x, 0.0, "rise")[0] == pytest.approx(6 * UI + 5e-12, abs=DT)
    # rise 5 ps late, fall on time: the run is 5 ps short, and the asymmetry term makes it so
    skewed = synthetic_model(rise_shift=5e-12, fall_shift=0.0, lone_shift=0.0)
    t, x = corner.near_waveform(skewed, codes, bits)
    rise = measure.crossings(t, x, 0.0, "rise")[0]
    fall = measure.crossings(t, x, 0.0, "fall")[0]
    assert rise == pytest.approx(6 * UI + 5e-12, abs=DT)
    assert fall == pytest.approx(12 * UI, abs=DT)
    assert np.interp(9 * UI, t, x) == pytest.approx(level, rel=1e-9)


def test_runs_of_two_or_more_fall_as_a_long_run():
    model = synthetic_model(lone_shift=-4e-12, fall_shift=1e-12)
    codes = {"pre": 0, "main": 60, "post1": 0, "post2": 0}
    for n, shift in ((1, -4e-12), (2, 1e-12), (3, 1e-12), (9, 1e-12)):
        bits = np.array([0] * 6 + [1] * n + [0] * 6)
        t, x = corner.near_waveform(model, codes, bits)
        assert measure.crossings(t, x, 0.0, "fall")[0] == pytest.approx((6 + n) * UI + shift, abs=DT), n


def test_lone_term_only_after_a_one_ui_run():
    # the fall one UI after a rise comes 4 ps early; a fall after a longer run does not
    model = synthetic_model(lone_shift=-4e-12)
    codes = {"pre": 0, "main": 60, "post1": 0, "post2": 0}
    lone_bit = np.array([0] * 6 + [1] + [0] * 6)
    t, x = corner.near_waveform(model, codes, lone_bit)
    assert measure.crossings(t, x, 0.0, "fall")[0] == pytest.approx(7 * UI - 4e-12, abs=DT)
    two = np.array([0] * 6 + [1, 1] + [0] * 6)
    t, x = corner.near_waveform(model, codes, two)
    assert measure.crossings(t, x, 0.0, "fall")[0] == pytest.approx(8 * UI, abs=DT)
    # and a lone zero (rise one UI after a fall) is its mirror: 4 ps early too
    lone_zero = np.array([1] * 6 + [0] + [1] * 6)
    t, x = corner.near_waveform(model, codes, lone_zero)
    assert measure.crossings(t, x, 0.0, "rise")[-1] == pytest.approx(7 * UI - 4e-12, abs=DT)


def test_slot_offsets_and_widths_move_the_boundaries():
    model = synthetic_model(offsets=[0, 2e-12, 2e-12, 2e-12], widths=[52e-12, 50e-12, 50e-12, 48e-12])
    codes = {"pre": 0, "main": 60, "post1": 0, "post2": 0}
    bits = np.array([0] * 8 + [1] + [0] * 7)           # bit 8 sits in slot 0
    t, x = corner.near_waveform(model, codes, bits)
    assert measure.crossings(t, x, 0.0, "rise")[0] == pytest.approx(8 * UI, abs=DT)
    assert measure.crossings(t, x, 0.0, "fall")[0] == pytest.approx(8 * UI + 52e-12, abs=DT)


@pytest.mark.parametrize("edges", [(0.0, 0.0, 0.0), (4e-12, -2e-12, -5e-12)])
def test_word_by_word_matches_the_waveform(edges):
    # each aggressor tap its own kernel (a neighbour is a copy of the slice): read tap by tap word by word too
    model = synthetic_model(*edges, aggressor=True, tap_spread=0.3)
    words = 30
    bits = measure.prbs(15, words * WORD_BITS, 0x1d3)
    index = DELAY_STEPS + FINE // 2 + 3
    kern = corner.kernels(model, "x", index, (0, 10), n_after=60)
    line = corner.BlockLink(kern, words)
    codes = [MISSION if w % 7 else {"pre": 3, "main": 50, "post1": 11, "post2": 9} for w in range(words)]
    stream = np.concatenate([line.word(bits[20 * w:20 * w + 20], codes[w]) for w in range(words)])
    # the same bits and codes in force through the block waveform; the aggressors' own PRBS
    n = words * WORD_BITS
    aggressor_bits = [measure.prbs(o, n + 2, s) for o, s in corner.AGGRESSOR_PRBS]
    got = stream[line.latency_bits:]
    # codes change word by word: compare where the block run has the same codes, word by word
    for w in range(3, words - 1):
        if codes[w] != codes[w - 1] or codes[w] != codes[w - 2] or codes[w] != codes[w + 1]:
            continue
        t, v = corner.waveform(model, "x", codes[w], bits, aggressor_bits, [0.0, 10 * DT])
        for k in range(20 * w + 3, 20 * w + 17):
            assert got[k] == pytest.approx(np.interp(index * DT + k * UI, t, v), abs=1e-9), (w, k)


def test_sparse_train_sum_is_the_sum_of_the_convolutions():
    # the direct sum against each train convolved by numpy, kernels not a whole number of frames long
    rng = np.random.default_rng(2)
    n_bits, size = 37, 2 * SLOTS * FINE + 17
    w = {name: rng.normal(size=(len(TAPS), n_bits)) for name in corner.FAMILIES}
    kernels = {name: rng.normal(size=(len(TAPS), SLOTS, size)) for name in corner.FAMILIES}
    length = n_bits * FINE + size - 1
    want = np.zeros(length)
    for name in corner.FAMILIES:
        for r in range(len(TAPS)):
            for s in range(SLOTS):
                train = np.zeros(n_bits * FINE)
                train[s * FINE::SLOTS * FINE] = w[name][r, s::SLOTS]
                want += np.convolve(train, kernels[name][r, s])
    got = corner.sparse_train_sum(w, kernels, n_bits, length)
    np.testing.assert_allclose(got, want, rtol=0, atol=1e-12)
    # one weight on bit 5 (slot 1): that slot's kernel, starting 5 UI in, and nothing else
    lone = {name: np.zeros((len(TAPS), n_bits)) for name in corner.FAMILIES}
    lone["asym"][2, 5] = 2.0
    got = corner.sparse_train_sum(lone, kernels, n_bits, length)
    np.testing.assert_allclose(got[5 * FINE:5 * FINE + size], 2.0 * kernels["asym"][2, 1], atol=1e-12)
    assert not got[:5 * FINE].any() and not got[5 * FINE + size:].any()


def test_windows_known_answer_and_past_the_record():
    x = np.arange(30.0).reshape(1, 30)
    view = corner._windows(x, 3, 4, count=2)
    np.testing.assert_array_equal(view[0], [[3, 4, 5, 6], [4, 5, 6, 7]])
    assert not view.flags.writeable
    with pytest.raises(corner.ModelError):
        corner._windows(x, 26, 4, count=2)
    with pytest.raises(corner.ModelError):
        corner._windows(x, -1, 4, count=2)


def test_block_link_rejects_bad_words():
    line = corner.BlockLink(corner.kernels(synthetic_model(), "x", DELAY_STEPS + 32, (), n_after=20), 2)
    with pytest.raises(corner.ModelError):
        line.word(np.ones(19, dtype=int), MISSION)
    with pytest.raises(corner.ModelError):
        line.word(np.full(20, 2), MISSION)
    with pytest.raises(corner.ModelError):
        line.word(np.ones(20, dtype=int), {"pre": 32, "main": 60, "post1": 0, "post2": 0})
    with pytest.raises(corner.ModelError):
        line.word(np.ones(20, dtype=int), {"main": 60, "post1": 0, "post2": 0})
    line.word(np.ones(20, dtype=int), MISSION)
    line.word(np.ones(20, dtype=int), MISSION)
    with pytest.raises(corner.ModelError):
        line.word(np.ones(20, dtype=int), MISSION)


def test_kernel_file_round_trip_and_garbled(tmp_path):
    kern = corner.kernels(synthetic_model(aggressor=True), "x", DELAY_STEPS + 32, (0, 5), n_after=20)
    back = corner.Kernels.load(kern.save(tmp_path / "k.npz"))
    width = kern.families["pulses"].shape[-1]
    assert all(np.array_equal(back.families[n], kern.families[n]) for n in corner.FAMILIES)
    assert back.aggressors.shape == (2, len(TAPS), width)
    np.savez(tmp_path / "flat_aggressors.npz", **{**dict(np.load(tmp_path / "k.npz")),
                                                  "aggressors": kern.aggressors[:, 0]})
    with pytest.raises(corner.ModelError):
        corner.Kernels.load(tmp_path / "flat_aggressors.npz")
    np.savez(tmp_path / "bad.npz", family_pulses=kern.families["pulses"])
    with pytest.raises(corner.ModelError):
        corner.Kernels.load(tmp_path / "bad.npz")
    with pytest.raises(corner.ModelError):
        corner.Kernels.load(tmp_path / "none.npz")
    (tmp_path / "text.npz").write_text("garbled")
    with pytest.raises(corner.ModelError):
        corner.Kernels.load(tmp_path / "text.npz")


def test_peak_distortion_codes_null_the_post_cursor():
    # every tap sees h(0) = 10, h(1) = 2.5 V/A: post1 nulls p(1) at 6 mA x 2.5 / 10 = 1.5 mA = 15 codes
    h = np.zeros(corner.N_BEFORE + 30)
    h[corner.N_BEFORE] = 10.0
    h[corner.N_BEFORE + 1] = 2.5
    model = synthetic_model()
    codes, eye = corner.best_codes(model.dac_currents, {t: h for t in TAPS}, (), 60)
    assert codes == {"pre": 0, "main": 60, "post1": 15, "post2": 0}
    assert eye == pytest.approx(2 * (0.060 - 0.0015 * 2.5), abs=1e-9)
    # a pre-cursor of 2 V/A: pre at 6 mA x 2 / 10 = 1.2 mA = 24 codes
    h[corner.N_BEFORE - 1] = 2.0
    codes, _ = corner.best_codes(model.dac_currents, {t: h for t in TAPS}, (), 60)
    assert codes["pre"] in (23, 24, 25) and codes["post1"] in (14, 15, 16)


LEAD = 1     # UIs of idle line before bit 0: the bathtub scans +-1 UI round each centre


def triangle_waveform(bits, amplitude, half_width):
    """Each bit a triangle pulse of +-amplitude and half-width half_width, centred mid-UI after LEAD idle UIs:
    no ISI."""
    t = np.arange((bits.size + 2 + LEAD) * FINE) * DT
    v = np.zeros(t.size)
    for i, b in enumerate(bits):
        centre = (i + 0.5 + LEAD) * UI
        v += (2 * b - 1) * amplitude * np.clip(1 - np.abs(t - centre) / half_width, 0, None)
    return t, v


@pytest.mark.parametrize("noise_mv", [1.0, 2.0])
def test_bathtub_of_a_single_cursor_known_margin(noise_mv):
    bits = measure.prbs(7, 400, 1)
    amplitude, half_width = 0.050, 0.5 * UI
    t, v = triangle_waveform(bits, amplitude, half_width)
    phase, log_ber = corner.bathtub(t, v, FINE // 2 + LEAD * FINE, bits, noise_mv * 1e-3, 0.0, phases=401)
    # BER = Q(A (1 - |phase| UI / hw) / sigma) <= 1e-12 where that argument is >= Q^-1(1e-12)
    q_inv = -special.ndtri(1e-12)
    expected = 2 * (half_width / UI) * (1 - q_inv * noise_mv * 1e-3 / amplitude)
    assert corner.opening(phase, log_ber) == pytest.approx(expected, abs=0.004)
    assert log_ber.min() < -12


def test_bathtub_jitter_follows_the_slope():
    bits = measure.prbs(7, 400, 1)
    amplitude, half_width = 0.050, 0.5 * UI
    t, v = triangle_waveform(bits, amplitude, half_width)
    jitter = 2e-12
    phase, log_ber = corner.bathtub(t, v, FINE // 2 + LEAD * FINE, bits, 1e-9, jitter, phases=401)
    # slope A / hw: sigma = jitter x slope; level A (1 - x / hw) >= q sigma  ->  x <= hw - q jitter
    q_inv = -special.ndtri(1e-12)
    expected = 2 * (half_width - q_inv * jitter) / UI
    assert corner.opening(phase, log_ber) == pytest.approx(expected, abs=0.004)


def test_bathtub_and_opening_bad_inputs():
    bits = measure.prbs(7, 100, 1)
    t, v = triangle_waveform(bits, 0.05, 0.5 * UI)
    with pytest.raises(corner.ModelError):
        corner.bathtub(t, v, FINE // 2 + LEAD * FINE, bits, 0.0, 0.0)
    with pytest.raises(corner.ModelError):
        corner.bathtub(t, v, FINE // 2 + LEAD * FINE, None, 1e-3, 0.0)
    with pytest.raises(corner.ModelError):
        corner.bathtub(t, v, FINE // 2 + LEAD * FINE, np.full(100, 3), 1e-3, 0.0)
    phase = np.linspace(-0.5, 0.5, 11)
    assert corner.opening(phase, np.full(11, -5.0)) == 0.0               # never below 1e-12
    with pytest.raises(corner.ModelError):
        corner.opening(phase, np.full(11, -20.0))                          # open past the scan


def test_eye_on_bits_checks_its_window():
    model = synthetic_model(aggressor=True)
    bits = measure.prbs(15, 400, 0x1d3)
    with pytest.raises(corner.ModelError):
        corner.eye_on_bits(model, MISSION, bits, [], 2.0, 300, 200, channel="x")
    with pytest.raises(corner.ModelError):
        corner.eye_on_bits(model, MISSION, None, [], 2.0, 10, 100, channel="x")
    with pytest.raises(corner.ModelError):
        corner.eye_on_bits(model, {"pre": 0, "main": 64, "post1": 0, "post2": 0}, bits, [], 2.0, 10, 100,
                           channel="x")


def test_kernel_bank_reads_each_instant_as_its_own_kernels(tmp_path):
    model = synthetic_model(aggressor=True)
    first = DELAY_STEPS + 20
    bank = corner.kernel_bank(model, "x", first, first + 6, (0, 10), n_after=20)
    back = corner.KernelBank.load(bank.save(tmp_path / "bank.npz"))
    assert (back.first, back.last) == (first, first + 6)
    for index in (first, first + 4, first + 6):
        own = corner.kernels(model, "x", index, (0, 10), n_after=20)
        at = back.at(index)
        assert all(np.array_equal(at.families[n], own.families[n]) for n in corner.FAMILIES)
        assert np.array_equal(at.aggressors, own.aggressors)
    for index in (first - 1, first + 7, float(first)):
        with pytest.raises(corner.ModelError):
            back.at(index)
    with pytest.raises(corner.ModelError):
        corner.kernel_bank(model, "x", first, first - 1, (0, 10), n_after=20)


def test_kernel_bank_garbled_or_missing_fails(tmp_path):
    bank = corner.kernel_bank(synthetic_model(aggressor=True), "x", DELAY_STEPS, DELAY_STEPS + 2, (0, 5), n_after=20)
    path = bank.save(tmp_path / "bank.npz")
    data = dict(np.load(path))
    np.savez(tmp_path / "flat.npz", **{**data, "family_pulses": data["family_pulses"][0]})
    np.savez(tmp_path / "short_aggressors.npz", **{**data, "aggressors": data["aggressors"][:2]})
    np.savez(tmp_path / "no_first.npz", **{k: v for k, v in data.items() if k != "first"})
    for name in ("flat", "short_aggressors", "no_first", "none"):
        with pytest.raises(corner.ModelError):
            corner.KernelBank.load(tmp_path / f"{name}.npz")
    # a single-instant kernel file is not a bank
    kern = corner.kernels(synthetic_model(aggressor=True), "x", DELAY_STEPS, (0, 5), n_after=20)
    with pytest.raises(corner.ModelError):
        corner.KernelBank.load(kern.save(tmp_path / "one.npz"))


def bank_and_bits(words):
    """(bits, base, bank): PRBS15 words, and a kernel bank of the synthetic model from mid-UI (base) over half
    a UI, the aggressors at launch offsets 0 and 10."""
    model = synthetic_model(4e-12, -2e-12, -5e-12, aggressor=True)
    base = DELAY_STEPS + FINE // 2
    bank = corner.kernel_bank(model, "x", base, base + FINE // 2, (0, 10), n_after=60)
    return measure.prbs(15, words * WORD_BITS, 0x1d3), base, bank


def test_a_link_of_one_pulse_sums_its_taps_and_reads_other_instants():
    words = 6
    bits, base, bank = bank_and_bits(words)
    # mid-UI every tap's and slot's pulse is the same and no edge family reads
    shared, general = corner.BlockLink(bank.at(base), words), corner.BlockLink(bank.at(base + FINE // 2), words)
    reader = general.reader(bank.at(base), bank.at(base + 3))
    both = shared.reader(bank.at(base), bank.at(base + 3))
    for w in range(words):
        word = bits[20 * w:20 * w + 20]
        assert shared.word_at(word, MISSION, both) == pytest.approx(general.word_at(word, MISSION, reader), abs=1e-12)
    with pytest.raises(corner.ModelError):
        shared.reader(bank.at(base + FINE // 2))          # kernels of more than one pulse


def test_word_at_reads_other_instants_of_the_same_bits():
    words = 12
    bits, base, bank = bank_and_bits(words)
    model = synthetic_model(4e-12, -2e-12, -5e-12, aggressor=True)
    # half a UI later the edges' asymmetry reads: kernels of every family, read tap by tap
    line = corner.BlockLink(bank.at(base + FINE // 2), words)
    both = line.reader(bank.at(base + 3), bank.at(base))
    ones = [corner.BlockLink(bank.at(i), words) for i in (base + 3, base)]
    for w in range(words):
        word = bits[20 * w:20 * w + 20]
        got = line.word_at(word, MISSION, both)
        assert got.shape == (2, 20)
        assert got[0] == pytest.approx(ones[0].word(word, MISSION), abs=1e-12)
        assert got[1] == pytest.approx(ones[1].word(word, MISSION), abs=1e-12)
    # a half-UI later read differs: the instant is not ignored
    assert not np.allclose(got[0], got[1])
    with pytest.raises(corner.ModelError):
        line.reader(bank.at(base), corner.kernels(model, "x", base, (0, 10), n_after=20))
    with pytest.raises(corner.ModelError):
        line.reader(corner.kernels(model, "x", base, (), n_after=60))
    with pytest.raises(corner.ModelError):
        line.reader()


def test_pad_impedance_is_the_calibrated_termination_beside_the_line_and_pad():
    z = corner.pad_impedance(50.0)
    f = corner.grid_frequencies()
    assert z[0] == pytest.approx(25.0)                                   # 50 ohm || the line's 50 at DC
    assert corner.pad_impedance(40.0)[0] == pytest.approx(1 / (1 / 40 + 1 / 50))
    k = int(np.argmin(np.abs(f - 10e9)))
    assert z[k] == pytest.approx(1 / (1 / 50 + 1 / corner.LINE_R + 2j * np.pi * f[k] * corner.PAD_C))
    for bad in (0.0, -50.0, float("nan")):
        with pytest.raises(corner.ModelError):
            corner.pad_impedance(bad)


def blocks_result():
    """Block results for build(): ramp edges settled to R_PAD, slots on time, flat .ac transimpedances."""
    from benches.blocks import DacTable
    rel = np.arange(-FINE, 6 * FINE) * DT
    edges = {t: (step(rel), {1: step(rel), 6: step(rel)}) for t in TAPS}
    n_ac = corner.ac_frequencies().size
    ac = {f"{c}_{k}": np.full(n_ac, 10.0 + 0j) for c in ("short", "long") for k in ("victim", "aggressor1",
                                                                                     "aggressor2")}
    dac = DacTable({t: 0.0 for t in TAPS}, {t: [LSB[t] * 2 ** b for b in range(BITS_OF[t])] for t in TAPS}, {})
    return {"edges": edges, "edge_rel": rel, "slot_offset": np.zeros(SLOTS), "slot_width": np.full(SLOTS, UI),
            "ac": ac, "dac": dac, "compression": 0.0}


def test_build_refers_the_link_to_the_pad_at_the_termination_given():
    # h_link = Z_link / Z_pad: at DC a 40 ohm termination's pad (22.2 ohm) against a 50 ohm one's (25 ohm)
    result = blocks_result()
    at_50, at_40 = corner.build(result, 50.0), corner.build(result, 40.0)
    dc_50, dc_40 = at_50.h_link["short"].sum(), at_40.h_link["short"].sum()
    assert dc_50 == pytest.approx(10.0 / 25.0, rel=1e-6)
    assert dc_40 / dc_50 == pytest.approx(25.0 / (1 / (1 / 40 + 1 / 50)), rel=1e-6)
    # a neighbour is this slice on the same termination: with its FEXT path's transimpedance the victim's own,
    # each aggressor tap is the victim's far-end bit pulse of that tap
    for model in (at_50, at_40):
        for channel in ("short", "long"):
            assert model.aggressors[channel].shape == (2, len(TAPS), corner.N_RECORD)
            mean = model.far[channel]["pulses"].mean(axis=1)
            assert np.allclose(model.aggressors[channel][0], mean, atol=1e-9 * np.abs(mean).max())
    assert at_40.aggressors["long"].sum() / at_50.aggressors["long"].sum() == pytest.approx(dc_40 / dc_50, rel=1e-6)
    with pytest.raises(corner.ModelError):
        corner.build(result, -50.0)
