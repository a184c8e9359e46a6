"""The corner model's block decks and their readers (benches/blocks.py): DAC table, clkpre trim slope, slot
timing, the DC sweeps, the links' .ac; known answers, bad inputs."""
import numpy as np
import pytest

from benches import blocks
from model import corner
from txslice import spice
from txslice.slice import BITS_OF, FRAME, SLOTS, TAPS, UI


def dac_log(offset=1e-6, lsb=None, bow=0.0):
    """A log as the DAC deck prints it: currents of each code of blocks.dac_codes()."""
    lsb = lsb or {t: 50e-6 * blocks.dac_unit(t) for t in TAPS}
    lines = []
    for n, code in enumerate(blocks.dac_codes()):
        for tap in TAPS:
            c = min(code, 2 ** BITS_OF[tap] - 1)
            lines.append(f"dac_{n}_{tap} = {offset + c * lsb[tap] + bow * (c == 21) * lsb[tap]:.9e}")
    return "\n".join(lines) + "\n"


def test_dac_table_from_bit_weights():
    table = blocks.parse_dac(dac_log())
    assert table.current("main", 60) == pytest.approx(1e-6 + 60 * 100e-6, rel=1e-9)
    assert table.current("pre", 10) == pytest.approx(1e-6 + 10 * 50e-6, rel=1e-9)
    assert table.lsb("post1") == pytest.approx(100e-6, rel=1e-9)
    assert table.worst_nonlinearity_lsb() == pytest.approx(0, abs=1e-6)


def test_dac_nonlinearity_is_seen():
    # code 21 sinks half an LSB more than its bits: the check must show it, not the table
    table = blocks.parse_dac(dac_log(bow=0.5))
    assert table.worst_nonlinearity_lsb() == pytest.approx(0.5, rel=1e-6)
    assert table.current("main", 21) == pytest.approx(1e-6 + 21 * 100e-6, rel=1e-9)


def test_dac_bad_logs_fail():
    with pytest.raises(spice.SpiceError):
        blocks.parse_dac(dac_log().replace("dac_3_main", "dac_3_xx"))
    negative = {t: -50e-6 for t in TAPS}                  # ammeter the wrong way round
    with pytest.raises(blocks.BlockError):
        blocks.parse_dac(dac_log(lsb=negative))


def trim_log(d0, d64, d127):
    bench = blocks.T0 + 1.5 * FRAME
    return (f"fall_c0 = {bench + d0:.9e}\nfall_c64 = {bench + d64:.9e}\nfall_c127 = {bench + d127:.9e}\n")


def test_trim_slope_and_delay():
    delays, slope = blocks.parse_trim(trim_log(70e-12, 97e-12, 123e-12))
    assert delays[64] == pytest.approx(97e-12, abs=1e-15)
    assert slope == pytest.approx(53e-12 / 127, rel=1e-6)


def test_trim_reversed_or_out_of_range_fails():
    with pytest.raises(blocks.BlockError):
        blocks.parse_trim(trim_log(123e-12, 97e-12, 70e-12))     # a larger code must delay
    with pytest.raises(blocks.BlockError):
        blocks.parse_trim(trim_log(70e-12, 155e-12, 170e-12))    # past the record's 150 ps
    with pytest.raises(blocks.BlockError):
        blocks.parse_trim(trim_log(-30e-12, -5e-12, 20e-12))     # an edge before the bench's
    assert blocks.parse_trim(trim_log(82e-12, 104e-12, 125e-12))[0][64] == pytest.approx(104e-12, abs=1e-15)
    with pytest.raises(spice.SpiceError):
        blocks.parse_trim("fall_c0 = 1e-10\n")


@pytest.mark.parametrize("widths_ps", [(52.0, 49.0, 50.0, 49.0), (49.0, 50.0, 49.0, 52.0)])
def test_slot_timing_known_widths(widths_ps):
    delay = 90e-12
    n_ui = 40
    start = np.full(n_ui, np.nan)
    t = blocks.window_start(4, delay) + 0.3e-12
    for n in range(4, n_ui - 2):
        start[n] = t
        t += widths_ps[n % SLOTS] * 1e-12
    offsets, widths = blocks.slot_timing(start, delay)
    assert widths * 1e12 == pytest.approx(widths_ps, abs=1e-6)
    assert offsets[0] == pytest.approx(0.3e-12, abs=1e-15)
    assert offsets[1] == pytest.approx(0.3e-12 + (widths_ps[0] - 50) * 1e-12, abs=1e-15)


def test_slot_timing_needs_whole_frames():
    with pytest.raises(blocks.BlockError):
        blocks.slot_timing(np.full(20, np.nan), 90e-12)


def clock_waves(delay, skew, n_ui=24, dt=0.25e-12, vdd=0.7):
    """ph(k) falls and phb(k) rises at the ends of slot k (0.5 ps edges), slot k's boundary late by skew[k]."""
    t = np.arange(0, blocks.window_start(n_ui, delay) + 3 * UI, dt)
    waves = {}
    for k in range(SLOTS):
        ph = np.full(t.size, vdd)
        phb = np.zeros(t.size)
        for f in range(n_ui // 4 + 2):
            fall = blocks.T0 + k * UI + FRAME / 2 + f * FRAME + delay + skew[k]
            rise = fall + FRAME / 2
            level = np.clip((t - fall) / 0.5e-12 + 0.5, 0, 1) - np.clip((t - rise) / 0.5e-12 + 0.5, 0, 1)
            ph = ph - vdd * level * ((t >= fall - 1e-12) & (t < rise + 1e-12))
            phb = phb + vdd * level * ((t >= fall - 1e-12) & (t < rise + 1e-12))
        waves[f"v(ph{k})"] = np.clip(ph, 0, vdd)
        waves[f"v(phb{k})"] = np.clip(phb, 0, vdd)
    return t, waves


def test_ui_starts_follow_the_clock_edges(monkeypatch):
    monkeypatch.setattr(blocks, "_vdd", lambda: 0.7)
    delay = 95e-12
    skew = (0.0, 2e-12, -1e-12, 0.5e-12)
    t, waves = clock_waves(delay, skew)
    start = blocks.ui_starts(t, waves, delay, 20)
    for n in range(4, 18):
        # window n opens on ph(n - 1) falling
        assert start[n] == pytest.approx(blocks.window_start(n, delay) + skew[(n - 1) % SLOTS], abs=0.05e-12)
    offsets, widths = blocks.slot_timing(start, delay)
    assert widths[1] * 1e12 == pytest.approx(50 + (skew[1] - skew[0]) * 1e12, abs=0.05)
    assert widths[2] * 1e12 == pytest.approx(50 + (skew[2] - skew[1]) * 1e12, abs=0.05)


def test_ac_to_pulse_known_answer():
    # 40 ohm, a 1 ns delay and a Gaussian low-pass (sigma 10 ps, -78 dB where the grid's taper starts, as the
    # links are near their 67 GHz cutoff): the far-end pulse is the source pulse convolved with the Gaussian
    # in time, 1 ns late, times 40
    sigma = 10e-12
    f = blocks.ac_frequencies()
    z = 40 * np.exp(-2j * np.pi * f * 1e-9) * np.exp(-0.5 * (2 * np.pi * f * sigma) ** 2)
    p = np.fft.irfft(corner.rect_pulse_spectrum(20e-12) * corner.spectrum_on_grid(z), corner.N_RECORD)
    t = np.arange(corner.N_RECORD) * corner.DT
    # the same in time: the trapezoid (20 ps edges centred on 0 and UI) convolved with the Gaussian
    tau = np.arange(-200, 201) * corner.DT
    trapezoid = np.clip(np.minimum(tau + 10e-12, UI + 10e-12 - tau) / 20e-12, 0, 1)
    kernel = np.exp(-0.5 * (tau / sigma) ** 2)
    expected = 40 * np.convolve(trapezoid, kernel / kernel.sum(), mode="same")
    got = np.interp(tau + 1e-9, t, p)
    assert np.abs(got - expected).max() < 0.005 * 40
    # centroid 1 ns + UI/2 (a swapped sign of the exponent puts it 1 ns early, wrapped to the record's end)
    near = np.abs(t - 1e-9) < 0.5e-9
    assert np.sum(t[near] * p[near]) / np.sum(p[near]) == pytest.approx(1e-9 + UI / 2, abs=0.5 * corner.DT)
    assert p.sum() * corner.DT == pytest.approx(40 * UI, rel=1e-3)


def test_spectrum_on_grid_rejects_a_short_or_broken_result():
    with pytest.raises(corner.ModelError):
        corner.spectrum_on_grid(np.ones(10))
    z = np.ones(blocks.ac_frequencies().size, dtype=complex)
    z[5] = np.nan
    with pytest.raises(corner.ModelError):
        corner.spectrum_on_grid(z)


@pytest.mark.parametrize("channel", ["short", "long"])
def test_paths_deck_is_the_forward_network_driven_from_the_far_end(monkeypatch, channel):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    deck = blocks.link_paths_deck(channel, 49.3)
    elements = [ln for ln in deck.splitlines()[1:deck.splitlines().index(".control")]]
    assert f"xlink txp txn rxp rxn a1p a1n a2p a2n 0 link_{channel}" in elements
    for path in (f"{channel}_victim", f"{channel}_aggressor1", f"{channel}_aggressor2"):
        forward = blocks.link_ac_deck(path, 49.3).splitlines()
        kept = [ln for ln in forward[1:forward.index(".control")] if not ln.startswith(("iacp", "iacn"))]
        assert [ln for ln in elements if not ln.startswith(("iacp", "iacn"))] == kept
    assert "iacp 0 rxp dc 0 ac 0.5" in elements and "iacn rxn 0 dc 0 ac 0.5" in elements
    for port, col in (("txp", "vr"), ("a1p", "a1r"), ("a2p", "a2r")):
        assert f"let {col} = real(v({port})-v({port[:-1]}n))" in deck


def test_link_decks_terminate_every_near_end_on_the_calibrated_resistance():
    # the victim's near end and both neighbours' (copies of this slice) are the calibrated pad resistance the
    # caller gives, not 50 ohm
    for which in ("short_victim", "long_victim", "short_aggressor2", "long_aggressor1"):
        deck = blocks.link_ac_deck(which, 47.25)
        for node in ("txp", "txn", "a1p", "a1n", "a2p", "a2n"):
            assert f"rn{node} {node} 0 47.25" in deck, (which, node)
    assert "iacp 0 a1p" in blocks.link_ac_deck("long_aggressor1", 47.25)
    assert "rntxp txp 0 51.5" in blocks.link_paths_deck("long", 51.5)
    pulse = blocks.link_transient_deck(20e-12, 0.25e-9, 4e-9, 47.25)
    assert "rsp sp txp 47.25" in pulse and "rsn sn txn 47.25" in pulse
    assert "rntxp" not in pulse and "rqa1cp a1cp 0 50" in pulse and "link_short_victim" in pulse
    # the Thevenin source of 1 mA into the termination: 0.5 mA x 47.25 ohm a line at the pulse's top
    assert " 0.023625 " in pulse.split("vsp ")[1].splitlines()[0]
    check = blocks.check_deck(60e-12, 3e-9, 9, 47.25)
    assert "xlink padp padn rxp rxn a1p a1n a2p a2n vfar link_short" in check
    assert "rna2n a2n vfar 47.25" in check and "rnpadp" not in check
    for bad in (0.0, -50.0, float("nan")):
        with pytest.raises(blocks.BlockError):
            blocks.link_ac_deck("short_victim", bad)
        with pytest.raises(blocks.BlockError):
            blocks.link_transient_deck(20e-12, 0.25e-9, 4e-9, bad)
    for bad in ("short", "long_aggressor3", "medium_victim"):
        with pytest.raises(blocks.BlockError):
            blocks.link_ac_deck(bad, 50.0)


def test_paths_reader_names_each_path_and_checks_the_grid(tmp_path):
    f = blocks.ac_frequencies()
    rows = np.column_stack([f] + [np.full(f.size, float(k)) for k in range(1, 7)])
    text = " frequency vr vi a1r a1i a2r a2i\n" + "\n".join(" ".join(f"{x:.7e}" for x in r) for r in rows)
    (tmp_path / "ac.txt").write_text(text + "\n")
    for channel in ("short", "long"):
        z = blocks.read_link_paths(channel, tmp_path)
        assert (z[f"{channel}_victim"][0], z[f"{channel}_aggressor1"][0], z[f"{channel}_aggressor2"][0]) == \
            (1 + 2j, 3 + 4j, 5 + 6j)
    with pytest.raises(blocks.BlockError):
        blocks.read_link_paths("medium", tmp_path)
    (tmp_path / "ac.txt").write_text(" frequency vr vi a1r a1i a2r a2i\n" + "\n".join(text.splitlines()[1:100]))
    with pytest.raises(blocks.BlockError):
        blocks.read_link_paths("long", tmp_path)
    (tmp_path / "ac.txt").write_text(" frequency vr vi\n 1 2 3\n 2 3 4\n")
    with pytest.raises(spice.SpiceError):
        blocks.read_link_paths("short", tmp_path)


def test_a_coupled_line_network_reads_the_same_from_either_end(tmp_path):
    """The premise of link_paths_deck: R, L, C, coupled L and a lossless line, driven from either port."""
    net = ["l1 a m 1n", "l2 c 0 1n", "k1 l1 l2 0.3", "r1 m n 20", "c1 n 0 0.2p", "t1 n 0 b 0 z0=50 td=50p",
           "ra a 0 50", "rb b 0 50", "rc c 0 50"]
    out = {}
    for drive, read in (("a", "b"), ("b", "a")):
        deck = ("* reciprocity\n" + "\n".join(net) + f"\ni1 0 {drive} dc 0 ac 1\n.control\nac lin 50 1e8 2e10\n"
                f"let zr = real(v({read}))\nlet zi = imag(v({read}))\n" + spice.wrdata_lines("z.txt", ["zr", "zi"])
                + "echo DONE\n.endc\n.end\n")
        spice.run(deck, tmp_path / drive, "z")
        _, cols = spice.read_wrdata(tmp_path / drive / "z.txt", ["zr", "zi"])
        out[drive] = cols["zr"] + 1j * cols["zi"]
    assert np.abs(out["a"]).max() > 1
    np.testing.assert_allclose(out["a"], out["b"], rtol=1e-5, atol=1e-9)


def test_the_pulse_run_sends_the_runs_the_model_holds():
    # every run length whose fall the model's edge families hold has its place in the pulse run, and no other
    assert sorted(blocks.RUN_STARTS) == sorted(corner.RUNS)
    assert corner.LONG_RUN == max(corner.RUNS) and blocks.LONG_RUN == corner.LONG_RUN
    starts = sorted(blocks.RUN_STARTS.items(), key=lambda item: item[1])
    # each run starts after the last one and 6 UI of zeros (the rise after a long dwell)
    assert all(s1 >= s0 + n0 + 6 for (n0, s0), (_, s1) in zip(starts, starts[1:]))
