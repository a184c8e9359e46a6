"""measure.launch_time: the start of bit 0's UI found from a differential NRZ waveform."""
import numpy as np
import pytest

from txslice import measure

UI = 50e-12


def nrz(bits, t0, edge=15e-12, pre_ui=30, taps=(0.0, 1.0, 0.0, 0.0)):
    """Differential waveform of bits starting at t0 (pre_ui UIs of zeros before), four-tap FIR levels."""
    b = 2.0 * np.concatenate((np.zeros(pre_ui), bits)) - 1
    pre, main, post1, post2 = taps
    levels = main * b - pre * np.roll(b, -1) - post1 * np.roll(b, 1) - post2 * np.roll(b, 2)
    t = np.arange(0, (b.size + 2) * UI, 0.5e-12)
    start = t0 - pre_ui * UI
    k = np.clip(((t - start) // UI).astype(int), 0, b.size - 1)
    v = levels[k]
    # linear edges centred on each boundary
    frac = (t - start) / UI - np.floor((t - start) / UI)
    prev = levels[np.clip(k - 1, 0, b.size - 1)]
    w = edge / UI / 2
    ramp = frac < w
    v = np.where(ramp, prev + (v - prev) * (0.5 + frac / (2 * w)), v)
    late = frac > 1 - w
    nxt = levels[np.clip(k + 1, 0, b.size - 1)]
    v = np.where(late, v + (nxt - v) * (frac - (1 - w)) / (2 * w), v)
    return t, 0.1 * v


BITS = measure.prbs(15, 400, seed=0x1d3)


@pytest.mark.parametrize("t0", [2.0e-9, 2.013e-9, 2.037e-9])
def test_known_start(t0):
    t, v = nrz(BITS, t0)
    found, errors, compared = measure.launch_time(t, v, BITS, t0 + 10 * UI, UI, 100)
    assert errors == 0 and compared >= 100
    assert found == pytest.approx(t0, abs=0.5e-12)


def test_equalised_waveform_keeps_its_start():
    t0 = 1.5e-9
    t, v = nrz(BITS, t0, taps=(0.1, 0.6, 0.25, 0.05))
    found, errors, _ = measure.launch_time(t, v, BITS, t0 + 5 * UI, UI, 100)
    assert errors == 0
    assert found == pytest.approx(t0, abs=1e-12)


def test_one_ui_later_is_seen():
    t, v = nrz(BITS, 2.0e-9)
    t2, v2 = nrz(BITS, 2.0e-9 + UI)
    a = measure.launch_time(t, v, BITS, 2.5e-9, UI, 100)[0]
    b = measure.launch_time(t2, v2, BITS, 2.5e-9, UI, 100)[0]
    assert b - a == pytest.approx(UI, abs=0.5e-12)


def test_inverted_waveform_shows_errors():
    t, v = nrz(BITS, 2.0e-9)
    _, errors, compared = measure.launch_time(t, -v, BITS, 2.5e-9, UI, 100)
    assert errors > compared // 4


def test_flat_or_garbled_input_fails():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(measure.MeasureError):
        measure.launch_time(t, np.full_like(t, 0.1), BITS, 0, UI, 10)
    v = np.sin(t * 1e10)
    v[500] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.launch_time(t, v, BITS, 0, UI, 10)
    with pytest.raises(measure.MeasureError):
        measure.launch_time(t, v[:-1], BITS, 0, UI, 10)
