"""The logic bench's channel characterisation (benches/characterise.py): .ac pulses against a closed form and a
transient, failed or garbled ngspice runs."""
import numpy as np
import pytest

from benches import blocks, characterise
from model import corner
from txslice import spice


def test_characterise_fails_when_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ROOT", tmp_path)      # no channels/ here: the include fails
    with pytest.raises(spice.SpiceError):
        characterise.short_victim(tmp_path / "run")
    with pytest.raises(spice.SpiceError):
        characterise.transient_response("short_victim", tmp_path / "tran", 1e-9)



def test_transient_decks_terminate_every_quiet_near_end_on_both_links():
    for link in ("short", "long"):
        deck = characterise.transient_deck(f"{link}_aggressor2", 1e-9)
        assert f"xlink txp txn rxp rxn a1p a1n a2p a2n 0 link_{link}\n" in deck
        assert all(f"rq{n} {n} 0 50.0\n" in deck for n in ("txp", "txn", "a1p", "a1n"))
        assert "rsp sp a2p 50.0\n" in deck and "rqa2p" not in deck
        victim = characterise.transient_deck(f"{link}_victim", 1e-9)
        assert all(f"rq{n} {n} 0 50.0\n" in victim for n in ("a1p", "a1n", "a2p", "a2n"))
    with pytest.raises(ValueError):
        characterise.transient_deck("short", 1e-9)

# characterisation: pulse responses from an .ac

def rc_pulse(t, r_ohm, tau, delay):
    """Closed form: the one-UI pulse with linear edges through r_ohm / (1 + s tau), delayed."""
    def ramp(t0):      # response to a unit-slope ramp starting at t0, per second of edge
        x = np.clip(t - delay - t0, 0, None)
        return (x - tau * (1 - np.exp(-x / tau))) / characterise.EDGE
    a = characterise.T_PULSE - characterise.EDGE / 2
    b = a + characterise.UI
    return r_ohm * (ramp(a) - ramp(a + characterise.EDGE) - ramp(b) + ramp(b + characterise.EDGE))


def test_pulse_from_ac_known_answer():
    f = blocks.ac_frequencies()
    r_ohm, tau, delay = 25.0, 30e-12, 1.0e-9
    built = characterise.pulse_from_ac(r_ohm * np.exp(-2j * np.pi * f * delay) / (1 + 2j * np.pi * f * tau), 3e-9)
    t = np.arange(built.size) * characterise.DT
    expected = rc_pulse(t, r_ohm, tau, delay)
    # where the fall starts: 25 ohm x (1 - tau/EDGE (e^-(UI-EDGE)/tau - e^-UI/tau)) = 18.03 V/A
    fall_s = delay + characterise.T_PULSE + characterise.UI - characterise.EDGE / 2
    assert built.size == 961
    assert rc_pulse(np.array([fall_s]), r_ohm, tau, delay)[0] == pytest.approx(18.03, abs=0.01)
    assert characterise.pulse_error(built, expected) < 0.002
    # the check sees a swapped sign, a factor of 2 and a pulse one UI late
    assert characterise.pulse_error(-built, expected) > 1.9
    assert characterise.pulse_error(2 * built, expected) > 0.9
    assert characterise.pulse_error(np.roll(built, 16), expected) > 0.3


def test_pulse_from_ac_rejects_bad_input():
    z = np.full(blocks.ac_frequencies().size, 25.0 + 0j)
    for bad in (z[:-1], np.where(np.arange(z.size) == 7, np.nan, z)):
        with pytest.raises(corner.ModelError):
            characterise.pulse_from_ac(bad, 3e-9)
    with pytest.raises(corner.ModelError):
        characterise.pulse_from_ac(z, 45e-9)                  # past the 40 ns record
    with pytest.raises(corner.ModelError):
        characterise.pulse_error(np.ones(10), np.ones(11))
    with pytest.raises(corner.ModelError):
        characterise.pulse_error(np.ones(10), np.zeros(10))


def test_garbled_or_missing_ac_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        characterise.read_transfer(tmp_path)
    f = blocks.ac_frequencies()
    (tmp_path / "ac.txt").write_text("frequency zr zi\n" + "".join(f"{x:.6e} 1 0\n" for x in f[:-3]))
    with pytest.raises(spice.SpiceError):
        characterise.read_transfer(tmp_path)                  # short of the grid
    (tmp_path / "ac.txt").write_text("frequency zr\n" + "".join(f"{x:.6e} 1\n" for x in f))
    with pytest.raises(spice.SpiceError):
        characterise.read_transfer(tmp_path)                  # a column missing


CHECK_STOP = 2.5e-9           # s: the short link's pulse peaks at 1.4 ns


def test_short_link_ac_pulse_matches_its_transient(tmp_path):
    """The production path (.ac of link_short, every near end 50 ohm, the victim through the breakout) against a
    0.25 ps-step transient of the Thevenin pulse: within 1% of the peak."""
    built = characterise.ac_response("short_victim", tmp_path / "ac", CHECK_STOP)
    reference = characterise.transient_response("short_victim", tmp_path / "tran", CHECK_STOP)
    assert 15 < reference.max() < 22                         # V/A: 25 ohm less the trace's loss
    assert characterise.pulse_error(built, reference) < 0.01
    assert characterise.pulse_error(-built, reference) > 1.9
    assert characterise.pulse_error(0.5 * built, reference) > 0.45
