"""The corner model's inputs from the block runs (benches/corner_run.py): edges from the pulse run, the DC
compression fit, the .ac-to-transient check, the trim tables, which decks run, and training with the CDR
tracking (ss_lms's run mocked); known answers and bad inputs."""
import json

import numpy as np
import pytest

from benches import blocks, corner_run
from logicbench import runner
from model import corner
from test_blocks import dac_log
from test_model_corner import R_PAD, step
from txslice import measure, spice
from txslice.slice import FRAME, SIGN, SLOTS, TAPS

FINE = corner.FINE


def pulse_run_waves(edge_of, delay, dac, feedthrough_v=2e-3):
    """Pad waveforms of the pulse run for given per-tap edge shapes (edge_of(tap, n, x): V/A after the
    boundary; n = 0 for a rise, else the run it ends), with a frame-periodic feedthrough on top."""
    n_ui = blocks.pulse_run_length_ui()
    t = np.arange(0, blocks.window_start(n_ui, delay), 0.5e-12)
    v = feedthrough_v * np.sin(2 * np.pi * t / FRAME * 4)
    for tap, _, u in blocks.pulse_positions():
        swing = SIGN[tap] * 2 * dac.current(tap, blocks.PULSE_CODES[tap])
        for n, start in blocks.RUN_STARTS.items():
            v += swing * edge_of(tap, 0, t - blocks.window_start(u + start, delay))
            v -= swing * edge_of(tap, n, t - blocks.window_start(u + start + n, delay))
    return t, {"v(padp)": v / 2, "v(padn)": -v / 2}


def test_edges_recovered_from_the_pulse_run():
    dac = blocks.parse_dac(dac_log())
    delay = 95e-12
    # edges start at their boundary (20 ps ramps); main's 2 ps late; the fall after a run of n, n ps early
    def edge(tap, n, x):
        return step(x, (2e-12 if tap == "main" else 0.0) - n * 1e-12 + 10e-12, 20e-12)
    t, waves = pulse_run_waves(edge, delay, dac)
    edges, rel = corner_run.near_end_edges(t, waves, delay, dac, np.zeros(SLOTS), R_PAD)
    for tap in TAPS:
        rise, falls = edges[tap]
        assert np.abs(rise - edge(tap, 0, rel)).max() < 0.01 * R_PAD
        for n, fall in falls.items():
            assert np.abs(fall - edge(tap, n, rel)).max() < 0.01 * R_PAD, (tap, n)


def test_edges_of_the_wrong_sign_or_size_fail():
    dac = blocks.parse_dac(dac_log())
    delay = 95e-12
    t, waves = pulse_run_waves(lambda tap, n, x: step(x, 10e-12, 20e-12), delay, dac)
    swapped = {"v(padp)": waves["v(padn)"], "v(padn)": waves["v(padp)"]}
    with pytest.raises(corner.ModelError):
        corner_run.near_end_edges(t, swapped, delay, dac, np.zeros(SLOTS), R_PAD)
    with pytest.raises(corner.ModelError):
        corner_run.near_end_edges(t, waves, delay, dac, np.zeros(SLOTS), 2.5 * R_PAD)    # a current off by 2.5
    with pytest.raises(measure.MeasureError):
        corner_run.near_end_edges(t[:1000], {k: w[:1000] for k, w in waves.items()}, delay, dac, np.zeros(SLOTS),
                                  R_PAD)


TERM = {"code": 17, "r_pad": 49.62, "r_p": 49.6, "r_n": 49.64, "fail": 0, "figures": {}}


@pytest.mark.parametrize("link_check", [True, False])
def test_link_check_runs_and_parses_the_link_transient_only_when_asked(tmp_path, monkeypatch, link_check):
    """simulate_blocks: every block deck runs either way; the short link's transient only with link_check, and
    parse_blocks is told which. The output path's decks take the calibration's code, the links' its pad
    resistance, and the calibration is written beside the runs."""
    ran, parsed, given = [], [], {}
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, **kw: ran.append(name) or "")
    monkeypatch.setattr(blocks, "parse_trim", lambda log: ({blocks.TRIM_CENTRE: 60e-12}, 0.2e-12))
    for name in ("dac_deck", "trim_deck", "pulse_deck", "link_paths_deck", "link_transient_deck", "compression_deck"):
        monkeypatch.setattr(blocks, name, lambda *a, name=name, **k: given.setdefault(name, []).append(a)
                            or "* deck\n.end\n")
    monkeypatch.setattr(corner_run, "parse_blocks", lambda folder, check: parsed.append(check) or {"figures": {}})
    corner_run.simulate_blocks(tmp_path, TERM, link_check=link_check)
    assert sorted(ran) == sorted(["dac", "trim", "pulse", "compression", "ac_short", "ac_long"]
                                 + (["link_transient"] if link_check else []))
    assert parsed == [link_check]
    assert given["pulse_deck"] == [(60e-12, 17)] and given["compression_deck"] == [(17,)]
    assert given["link_paths_deck"] == [("short", 49.62), ("long", 49.62)]
    assert [a[-1] for a in given.get("link_transient_deck", [])] == ([49.62] if link_check else [])
    assert corner_run.read_term(tmp_path) == {"code": 17, "r_pad": 49.62}


@pytest.mark.parametrize("bad", [{"code": 32, "r_pad": 50.0}, {"code": -1, "r_pad": 50.0}, {"code": 3.0, "r_pad": 50.0},
                                 {"code": True, "r_pad": 50.0}, {"code": 4, "r_pad": 5.0}, {"code": 4, "r_pad": "x"},
                                 {"code": 4, "r_pad": float("nan")}, {"code": 4}, None])
def test_a_calibration_without_a_code_or_a_terminations_resistance_fails(tmp_path, bad):
    with pytest.raises(corner.ModelError):
        corner_run.checked_term(bad)
    with pytest.raises(corner.ModelError):
        corner_run.simulate_blocks(tmp_path, bad)


def test_block_runs_without_their_calibration_fail_to_parse(tmp_path):
    with pytest.raises(corner.ModelError):
        corner_run.read_term(tmp_path)                               # none beside the runs
    (tmp_path / corner_run.TERM_FILE).write_text("{garbled")
    with pytest.raises(corner.ModelError):
        corner_run.read_term(tmp_path)
    with pytest.raises(corner.ModelError):
        corner_run.parse_blocks(tmp_path)
    (tmp_path / corner_run.TERM_FILE).write_text(json.dumps({"code": 9, "r_pad": 50.3}))
    assert corner_run.read_term(tmp_path) == {"code": 9, "r_pad": 50.3}


def test_trim_tables_known_answer():
    """Every phase's table runs through the trim deck's three codes."""
    ps = 1e-12
    tables = corner_run.trim_tables({"trim_delays": {0: 70 * ps, 64: 97 * ps, 127: 123 * ps}})
    assert tables.shape == (4, 128)
    assert tables[2, 0] == pytest.approx(70 * ps) and tables[3, 127] == pytest.approx(123 * ps)
    assert tables[1, 32] == pytest.approx((70 + 27 * 32 / 64) * ps)
    assert tables[0, 96] == pytest.approx((97 + 26 * 32 / 63) * ps)


@pytest.mark.parametrize("bad", [{"trim_delays": {0: 7e-11, 127: 1.2e-10}}, {"trim_delays": {64: 9e-11}}])
def test_trim_tables_bad_input(bad):
    with pytest.raises(corner.ModelError):
        corner_run.trim_tables(bad)


def test_training_runs_once_with_the_cdr_tracking_and_the_eyes_read_at_its_lock(monkeypatch, tmp_path):
    calls = []

    def one_pass(model_, channels, banks, start, workdir, settings):
        calls.append({c: (banks[c], dict(start[c]), settings[c]) for c in channels})
        return {c: {"settled": True, "words": 100, "trace": [[0, start[c]]], "phase_trace": [90, 95],
                    "phase_final": 96, "lock": 95.6, "codes": {**start[c], "post1": 7}} for c in channels}

    class Model:
        far = {"long": None}
    monkeypatch.setattr(corner_run, "_train_pass", one_pass)
    monkeypatch.setattr(corner, "kernel_bank", lambda m, c, first, last, offsets: (first, last, offsets))
    monkeypatch.setattr(corner, "sampling_lock", lambda m, c, codes: 104.6 + codes["post1"])
    monkeypatch.setattr(corner, "equalised_centre", lambda m, c: (97, {"pre": 1, "main": 60, "post1": 2, "post2": 3},
                                                                 0.1, (5, 9), 90))
    model = Model()
    report = corner_run.train(model, ["long"], tmp_path, step=2, update_words=3)["long"]
    # the bank spans half a UI either side of the main pulse's peak, and the edge sampler half a UI past it
    assert calls == [{"long": ((90 - FINE // 2, 90 + FINE, (5, 9)), dict(corner.START_CODES),
                               {"phase": 90, "step": 2, "update_words": 3})}]
    assert report["lock"] == pytest.approx(95.6) and report["index"] == 96
    assert report["static_lock"] == pytest.approx(111.6)       # at the trained codes held
    assert report["peak"] == 90 and report["pd_index"] == 97
    assert report["codes"]["post1"] == 7 and report["words"] == 100
    # the eyes read at the tracked lock at the trained codes, at the codes-held lock at any others
    assert corner.sampling_index(model, "long", report["codes"]) == 96
    assert corner.sampling_index(model, "long", {**report["codes"], "post1": 9}) == 114
    with pytest.raises(corner.ModelError):
        corner.sampling_index(model, "short", report["codes"])


def test_training_report_without_the_cdr_fails(monkeypatch, tmp_path):

    def no_cdr(kind, cases, build):
        for c in ("long",):
            (tmp_path / f"train_{c}.json").write_text(json.dumps({"settled": True, "words": 5, "codes": {},
                                                                    "trace": []}))
    monkeypatch.setattr(runner, "run_cases", no_cdr)
    for name in ("MODEL_KERNELS", "MODEL_START_CODES", "MODEL_CDR", "MODEL_REPORT_DIR"):
        monkeypatch.setenv(name, "")             # restored after: _train_pass sets them

    class Bank:
        def save(self, path):
            return path
    with pytest.raises(corner.ModelError):
        corner_run._train_pass(None, ["long"], {"long": Bank()}, {"long": dict(corner.START_CODES)}, tmp_path,
                               {"long": {"phase": 1, "step": 1, "update_words": 1}})


def compression_rows(r_ohm, k_c, dac, leak=0.0):
    """DC sweeps of a stage whose pad is R x (1 - k_c x^2) of the tail currents; each DAC sinks `leak`
    (its share of the pulse codes' sum) besides its scaled current."""
    rows = []
    scale = np.linspace(0, blocks.COMPRESSION_SCALE, blocks.COMPRESSION_POINTS)
    for state in blocks.COMPRESSION_STATES:
        tails = {t: (scale + leak) * dac.current(t, blocks.PULSE_CODES[t]) for t in TAPS}
        x = sum(SIGN[t] * (1 if state[t] else -1) * tails[t] for t in TAPS)
        rows.append((state, scale, r_ohm * x * (1 - k_c * x ** 2), tails))
    return rows


def test_compression_fit_known_answer():
    dac = blocks.parse_dac(dac_log(offset=0.0))
    r, k, levels = corner_run.compression_fit(compression_rows(27.27, 200.0, dac), dac)
    assert r == pytest.approx(27.27, rel=0.01)
    assert k == pytest.approx(200.0, rel=0.1)
    full = levels["full_a"]
    assert levels["state_0100"] == pytest.approx(27.27 * full * (1 - 200 * full ** 2), rel=1e-6)
    assert levels["dac_in_stage_ratio"] == pytest.approx(1.0, rel=1e-9)
    # a linear stage reads no compression, even with DACs that leak at a reduced reference
    r, k, levels = corner_run.compression_fit(compression_rows(27.27, 0.0, dac, leak=0.04), dac)
    assert r == pytest.approx(27.27, rel=1e-9) and abs(k) < 1e-6
    assert levels["dac_in_stage_ratio"] == pytest.approx(1.04, rel=1e-9)


def test_compression_fit_rejects_a_wrong_pad():
    dac = blocks.parse_dac(dac_log(offset=0.0))
    with pytest.raises(corner.ModelError):
        corner_run.compression_fit(compression_rows(2 * 27.27, 0.0, dac), dac)     # factor of 2
    with pytest.raises(corner.ModelError):
        corner_run.compression_fit(compression_rows(-27.27, 0.0, dac), dac)        # swapped pads


def write_sweep(path, scale, v, tails):
    cols = [scale, v] + [tails[t] for t in TAPS]
    head = "v-sweep v(padp)-v(padn) " + " ".join(f"i(vam_{t})" for t in TAPS)
    path.write_text(head + "\n" + "\n".join(" ".join(f"{c[i]:.7e}" for c in cols) for i in range(len(scale))) + "\n")


def test_compression_sweep_read_downward_in_rising_order(tmp_path):
    # the deck sweeps from full scale down; the rows come back on a rising scale, each column with its point
    dac = blocks.parse_dac(dac_log(offset=0.0))
    rows = compression_rows(27.27, 200.0, dac)
    for s, (state, scale, v, tails) in enumerate(rows):
        write_sweep(tmp_path / f"dc_{s}.txt", scale[::-1], v[::-1], {t: tails[t][::-1] for t in TAPS})
    back = blocks.read_compression(tmp_path)
    for (state, scale, v, tails), (state2, scale2, v2, tails2) in zip(rows, back):
        assert state2 == state
        assert np.allclose(scale2, scale, rtol=1e-6)
        assert np.allclose(v2, v, rtol=1e-6) and all(np.allclose(tails2[t], tails[t], rtol=1e-6) for t in TAPS)
    r, _, _ = corner_run.compression_fit(back, dac)
    assert r == pytest.approx(27.27, rel=0.01)


def test_compression_sweep_with_a_repeated_or_missing_point_fails(tmp_path):
    dac = blocks.parse_dac(dac_log(offset=0.0))
    rows = compression_rows(27.27, 0.0, dac)
    for s, (state, scale, v, tails) in enumerate(rows):
        bad = scale.copy()
        bad[1] = bad[2]
        write_sweep(tmp_path / f"dc_{s}.txt", bad, v, tails)
    with pytest.raises(blocks.BlockError):
        blocks.read_compression(tmp_path)
    state, scale, v, tails = rows[0]
    write_sweep(tmp_path / "dc_0.txt", scale, v, tails)
    (tmp_path / "dc_1.txt").unlink()
    with pytest.raises(spice.SpiceError):
        blocks.read_compression(tmp_path)


def test_ac_pulse_error_against_a_transient(tmp_path):
    f = blocks.ac_frequencies()
    z = 20 * np.exp(-2j * np.pi * f * 1e-9)
    built = np.fft.irfft(corner.rect_pulse_spectrum(20e-12) * corner.spectrum_on_grid(z), corner.N_RECORD)
    t = corner_run.LINK_CHECK_T0 + np.arange(4000) * corner.DT

    def write(v):
        np.savetxt(tmp_path / "far.txt", np.column_stack((t, v)), header="time v(rxp)-v(rxn)", comments="")
    write(built[:4000] * 1e-3)
    assert corner_run.ac_pulse_error(z, tmp_path) < 1e-3
    write(2 * built[:4000] * 1e-3)                        # factor of 2
    assert corner_run.ac_pulse_error(z, tmp_path) == pytest.approx(0.5, rel=0.01)
    write(np.zeros(4000))
    with pytest.raises(corner.ModelError):
        corner_run.ac_pulse_error(z, tmp_path)
    (tmp_path / "far.txt").unlink()
    with pytest.raises(spice.SpiceError):
        corner_run.ac_pulse_error(z, tmp_path)
