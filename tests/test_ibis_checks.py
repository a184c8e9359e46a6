"""The IBIS-AMI model's check code and executable on known answers: one tap at a time through the library built
from synthetic tables, the peak-distortion eye and the pulse comparison against a factor of 2 and a swapped sign,
garbled inputs, and the buffer bench's figure code."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ibis import ami_check, generate, sources
from txslice.slice import CODE_MAX, TAPS, UI

ROOT = Path(__file__).resolve().parent.parent


# ---- the executable on known answers: one tap at a time with an ideal step ------------------------------

R_STEP = 25.0


def synthetic_data(corner="tt"):
    """One corner's tables: every tap's step an ideal step of R_STEP at its UI's start, DAC currents code x LSB."""
    dt = UI / 64
    t0 = -UI
    n = 5 * 64
    rel = t0 + np.arange(n) * dt
    step = np.where(rel >= 0, R_STEP, 0.0).tolist()
    return {"corner": corner, "codes": {"pre": 0, "main": 10, "post1": 0, "post2": 0}, "t0": t0, "dt": dt,
            "steps": {t: step for t in TAPS}, "dac": {t: (np.arange(CODE_MAX[t] + 1) * 1e-4).tolist() for t in TAPS},
            "commit": "test"}


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("synthetic")
    data = synthetic_data()
    (folder / "tables.c").write_text(generate.tables_source([data], "synthetic"))
    (folder / "tx_slice.ami").write_text(generate.ami_file([data], "synthetic"))
    return ami_check.build_library(folder / "tables.c", folder), ami_check.parse_ami(folder / "tx_slice.ami")


@pytest.mark.parametrize("tap, start_ui, sign", [("main", 2, 1), ("pre", 1, -1), ("post1", 3, -1), ("post2", 4, -1)])
def test_one_tap_on_a_delta_impulse_gives_its_pulse(synthetic, tap, start_ui, sign):
    library, config = synthetic
    dt = UI / 16
    delta = np.zeros(160)
    delta[0] = 1 / dt
    codes = {t: 0 for t in TAPS}
    codes[tap] = 10
    out, message = ami_check.run_init(library, config, "tt", delta, dt, **codes)
    assert not message.startswith(ami_check.ERROR_PREFIX), message
    pulse = ami_check.pulse_of(out, dt)
    t = np.arange(pulse.size) * dt
    expected = np.where((t >= start_ui * UI - 1e-15) & (t < (start_ui + 1) * UI - 1e-15), sign * 2 * 10e-4 * R_STEP, 0)
    assert np.allclose(pulse, expected, atol=1e-12)


def test_main_and_a_side_tap_add_with_their_signs(synthetic):
    library, config = synthetic
    dt = UI / 16
    delta = np.zeros(160)
    delta[0] = 1 / dt
    out, _ = ami_check.run_init(library, config, "tt", delta, dt, pre=5, main=20, post1=0, post2=0)
    pulse = ami_check.pulse_of(out, dt)
    # pre's -2 x 0.5 mA x 25 ohm a UI before main's +2 x 2 mA x 25 ohm
    assert pulse[16 + 8] == pytest.approx(-0.025) and pulse[32 + 8] == pytest.approx(0.1)


# ---- the check code ---------------------------------------------------------------------------------------

def pulse_with_isi(cursor=0.1, side=(0.02, -0.01), dt=UI / 16, at=40):
    p = np.zeros(200)
    p[at] = cursor
    p[at - 16] = side[0]
    p[at + 16] = side[1]
    return p, dt, at * dt


def test_pd_eye_known_answer():
    p, dt, t = pulse_with_isi()
    assert ami_check.pd_eye(p, dt, t) == pytest.approx(0.1 - 0.02 - 0.01)


def test_compare_catches_a_factor_of_two_and_a_swapped_sign():
    p, dt, t = pulse_with_isi()
    assert ami_check.compare(p, p, dt, t)[:2] == (0.0, 0.0)
    pulse_error, eye_error, _ = ami_check.compare(2 * p, p, dt, t)
    assert pulse_error == pytest.approx(100) and eye_error == pytest.approx(100)
    with pytest.raises(ami_check.CheckError):
        ami_check.compare(-p, p, dt, t)                 # a swapped sign has no positive cursor
    # a side tap's sign swapped: the eye reads the same, the pulse does not
    swapped, _, _ = pulse_with_isi(side=(-0.02, -0.01))
    assert ami_check.compare(swapped, p, dt, t)[0] == pytest.approx(40)


def test_garbled_inputs_fail(tmp_path):
    p, dt, t = pulse_with_isi()
    with pytest.raises(ami_check.CheckError):
        ami_check.pd_eye(np.where(np.arange(p.size) == 3, np.nan, p), dt, t)
    with pytest.raises(ami_check.CheckError):
        ami_check.pd_eye(p, dt, 1.0)                     # outside the pulse
    with pytest.raises(ami_check.CheckError):
        ami_check.compare(p[:-1], p, dt, t)
    with pytest.raises(ami_check.CheckError):
        ami_check.pulse_of(p, UI / 15.5)
    broken = tmp_path / "broken.ibs"
    broken.write_text("[IBIS Ver] 7.0\n[Component] x\n[Pulldown]\nnot a row\n[End]\n")
    with pytest.raises(ami_check.CheckError):
        ami_check.parse_ibs(broken)
    with pytest.raises(sources.SourceError):
        sources.load_corner(tmp_path)
    with pytest.raises(ami_check.CheckError):
        ami_check.build_library(tmp_path / "no_tables.c", tmp_path)


def test_bench_step_holds_no_corner_but_typ_min_max():
    assert ami_check.bench_figures(None, None, "slow_lowr", "/nonexistent") == {}


# ---- the buffer bench's figure code ------------------------------------------------------------------------

def buffer_bench():
    spec = importlib.util.spec_from_file_location("ibis_buffer", ROOT / "benches" / "ibis_buffer.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_buffer_windows_and_edge_times_of_a_ramp():
    bench = buffer_bench()
    t = np.arange(0, 1.2e-9, 0.5e-12)
    rise_at = bench.VT_T0 + 4 * UI
    fall_at = bench.VT_T0 + 12 * UI
    ramp = lambda x: np.clip(x / 20e-12, 0, 1)     # noqa: E731  20 ps 0-100%: 12 ps 20-80%
    v = 0.55 + 0.15 * (ramp(t - rise_at) - ramp(t - fall_at))
    times, rising, falling = bench.vt_windows(t, v)
    f = bench.figures({"vt": (times, rising, falling), "c_comp_f": 200e-15})
    assert f["rise_20_80_ps"] == pytest.approx(12, abs=0.1) and f["fall_20_80_ps"] == pytest.approx(12, abs=0.1)
    assert f["pad_high_v"] == pytest.approx(0.7) and f["pad_low_v"] == pytest.approx(0.55)
    with pytest.raises(bench.BufferError):
        bench.vt_windows(t, np.full(t.size, 0.7))          # no edge


def test_generator_refuses_bad_runs():
    over = synthetic_data()
    over["codes"] = {"pre": 31, "main": 63, "post1": 31, "post2": 31}
    with pytest.raises(sources.SourceError):
        generate.ami_file([over], "synthetic")
    short = synthetic_data()
    short["dac"]["main"] = short["dac"]["main"][:32]
    with pytest.raises(sources.SourceError):
        generate.tables_source([short], "synthetic")
    uneven = synthetic_data()
    uneven["steps"]["pre"] = uneven["steps"]["pre"][:-1]
    with pytest.raises(sources.SourceError):
        generate.tables_source([uneven], "synthetic")
