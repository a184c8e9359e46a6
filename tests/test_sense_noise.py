"""Known-answer and bad-input tests of benches/sense_noise.py: the band integral, the auto-zero doubling, the
operating-point check and the reading of ngspice's output (no ngspice run)."""
import numpy as np
import pytest

from benches import sense_noise as sn
from benches.sense_noise import SenseNoiseError
from txslice import spice

FREQ = sn.frequency_grid(sn.F_START, sn.F_STOP, sn.POINTS_PER_DECADE)
VDD = 0.7


def single_pole(density, f_pole, freq=FREQ):
    """Power density (V^2/Hz) of white noise through one pole."""
    return density ** 2 / (1 + (freq / f_pole) ** 2)


@pytest.mark.parametrize("f_pole", [3e7, 1e9])
def test_band_power_single_pole_known_answer(f_pole):
    density = 20e-9                                         # V/rtHz
    rms = np.sqrt(sn.band_power(FREQ, single_pole(density, f_pole)))
    assert rms == pytest.approx(density * np.sqrt(np.pi / 2 * f_pole), rel=2e-3)   # sqrt 2 is 41% off


def test_band_power_is_kt_over_c_for_an_rc():
    k, temp, r, c = 1.380649e-23, 373.15, 36e3, 27.8e-15
    density_sq = 4 * k * temp * r / (1 + (2 * np.pi * FREQ * r * c) ** 2)
    assert np.sqrt(sn.band_power(FREQ, density_sq)) == pytest.approx(np.sqrt(k * temp / c), rel=2e-3)


def test_band_power_too_few_points_fails():
    coarse = sn.frequency_grid(1e3, 1e12, 2)
    spectrum = single_pole(20e-9, 1e8, coarse) * (1 + 50 * np.exp(-np.log(coarse / 1e8) ** 2 / 0.05))
    with pytest.raises(SenseNoiseError, match="every second point"):
        sn.band_power(coarse, spectrum)


def test_band_power_band_too_narrow_fails():
    with pytest.raises(SenseNoiseError, match="high decade"):
        sn.band_power(FREQ, single_pole(20e-9, 3e12))        # still flat at the band's top
    with pytest.raises(SenseNoiseError, match="low decade"):
        sn.band_power(FREQ, 1e-14 * (1e3 / FREQ) ** 2)       # all the power at the bottom


def test_band_power_garbled_inputs_fail():
    s = single_pole(20e-9, 1e8)
    for f, d in ((FREQ[::-1], s), (FREQ, np.where(FREQ > 1e6, np.nan, s)), (FREQ, -s), (FREQ[:-1], s[:-1]),
                 (FREQ, np.zeros_like(s))):
        with pytest.raises(SenseNoiseError):
            sn.band_power(f, d)


def test_parts_a_decision_and_the_auto_zero_offset():
    # a decision: the averager and one preamp sample; the auto-zero's sample of the preamp alone, held: an offset
    gain = 500.0
    averager = single_pole(0.5e-9 * gain, 5e7)               # passes the preamp like signal
    preamp = single_pole(20e-9 * gain, 1e9)
    one = np.sqrt(sn.band_power(FREQ, preamp)) / gain
    alone = np.sqrt(sn.band_power(FREQ, averager)) / gain
    total, avg, pre, az = sn.decision_noise(FREQ, averager + preamp, averager, gain)
    assert avg == pytest.approx(alone, rel=1e-9)
    assert pre == pytest.approx(one, rel=1e-6) and az == pytest.approx(one, rel=1e-6)
    assert total == pytest.approx(np.hypot(alone, one), rel=1e-6)
    total, avg, pre, az = sn.decision_noise(FREQ, averager, averager, gain)      # the averager alone: no offset
    assert total == pytest.approx(alone, rel=1e-9) and pre == 0.0 and az == 0.0
    total, avg, pre, az = sn.decision_noise(FREQ, preamp, np.zeros_like(preamp), gain)
    assert total == pytest.approx(one, rel=1e-6) and avg == 0.0 and az == pytest.approx(one, rel=1e-6)


def test_decision_noise_bad_parts_fail():
    s = single_pole(1e-6, 1e8)
    with pytest.raises(SenseNoiseError, match="exceeds"):
        sn.decision_noise(FREQ, s, 2 * s, 500.0)
    with pytest.raises(SenseNoiseError):
        sn.decision_noise(FREQ, s, s[:-1], 500.0)
    with pytest.raises(SenseNoiseError):
        sn.decision_noise(FREQ, s, 0.5 * s, 0.0)


def test_plateau_gain():
    gain = 500 / np.sqrt(1 + (FREQ / 1e7) ** 2) / np.sqrt(1 + (100 / FREQ) ** 2)
    assert sn.plateau_gain(FREQ, gain) == pytest.approx(500, rel=1e-3)
    with pytest.raises(SenseNoiseError, match="plateau"):
        sn.plateau_gain(FREQ, 500 / np.sqrt(1 + (FREQ / 3e5) ** 2))
    with pytest.raises(SenseNoiseError, match="decade"):
        sn.plateau_gain(FREQ[FREQ > 2e4], gain[FREQ > 2e4])


def amplify_op():
    nodes = {n: 0.0 for n in sn.LOW_CONTROLS}
    nodes.update({n: VDD for n in sn.HIGH_CONTROLS})
    nodes["xs.xpre.vb"] = 0.386
    nodes.update({f"xs.xpre.{n}": 0.386 for n in sn.GATE_NODES})
    nodes.update({n: 0.3862 for pair in sn.STAGE_OUTPUTS for n in pair})
    return nodes


def test_operating_point_check():
    sn.check_operating_point(amplify_op(), VDD)
    for node, value in (("az", VDD), ("xs.xpre.x", 0.0), ("xs.xpre.g3p", 0.375), ("xs.xpre.o2p", 0.40),
                        ("xs.prep", 0.30)):
        nodes = amplify_op()
        nodes[node] = value
        if node == "xs.prep":
            nodes["xs.pren"] = 0.30                          # balanced, but far from vb
        with pytest.raises(sn.OperatingPointError):
            sn.check_operating_point(nodes, VDD)
    nodes = amplify_op()
    del nodes["xs.xpre.o3n"]
    with pytest.raises(sn.OperatingPointError):
        sn.check_operating_point(nodes, VDD)


def test_averager_vectors_name_every_rcavg_resistor():
    names = sn.averager_vectors()
    assert names[:2] == ["onoise_rpp", "onoise_rpn"]
    assert sorted(names[2:]) == sorted(f"onoise_r.xs.xavg.r{s}{k}" for s in "pn" for k in (1, 2, 3))


def test_averager_resistors_missing_cell_fails(tmp_path):
    with pytest.raises(SenseNoiseError):
        sn.averager_resistors(tmp_path / "none.sp")
    (tmp_path / "x.sp").write_text(".subckt rcavg a b c d vss\nC1 a vss 1f\n.ends rcavg\n")
    with pytest.raises(SenseNoiseError, match="no resistors"):
        sn.averager_resistors(tmp_path / "x.sp")


def test_noise_deck_runs_sparse_in_the_amplify_phase(monkeypatch):
    deck = sn.noise_deck("tt", VDD, "noise.dat")
    assert "klu" not in deck.lower()
    assert f"noise v(xs.prep,xs.pren) vdm dec {sn.POINTS_PER_DECADE} 1000 1e+12 1" in deck
    assert "vaz azs 0 0" in deck and "vck cks 0 0" in deck and "vsw sws 0 0" in deck
    assert "xs padp padn en az swap clk_cmp cmp_out vdd 0 sense" in deck      # the StrongARM loads the preamp
    assert sum(line.startswith("lhold_") for line in deck.splitlines()) == 8
    monkeypatch.setattr(spice, "header", lambda corner=None: "* x\n.include m.pm\n.options klu\n")
    with pytest.raises(SenseNoiseError, match="KLU"):
        sn.noise_deck("tt", VDD, "noise.dat")


def write_spectrum(path, freq, columns, names=None):
    names = sn.spectrum_vectors() if names is None else names
    rows = np.column_stack([freq] + [columns[n] for n in names])
    path.write_text(" ".join(["frequency"] + names) + "\n"
                    + "\n".join(" ".join(f"{x:.7e}" for x in row) for row in rows) + "\n")


def synthetic_columns(gain=500.0):
    """Output densities (V/rtHz) of a preamp with a 1 GHz pole behind an averager with a 30 MHz pole."""
    h = gain / np.sqrt(1 + (FREQ / 1e9) ** 2)
    averager = np.sqrt(single_pole(0.4e-9, 3e7)) * h
    preamp = 20e-9 * h
    names = sn.averager_vectors()
    cols = {n: averager / np.sqrt(len(names)) for n in names}
    cols["onoise_spectrum"] = np.sqrt(averager ** 2 + preamp ** 2)
    cols["inoise_spectrum"] = cols["onoise_spectrum"] / (h / np.sqrt(1 + (FREQ / 3e7) ** 2))
    return cols, averager, preamp


def op_log(output_rms, nodes=None):
    nodes = amplify_op() if nodes is None else nodes
    return "\n".join([f"v({n}) = {v:.6e}" for n, v in nodes.items()] + [f"onoise_total = {output_rms:.7e}", "DONE"])


def test_read_spectrum_missing_truncated_garbled_fail(tmp_path):
    cols, _, _ = synthetic_columns()
    names = sn.spectrum_vectors()
    path = tmp_path / "noise.dat"
    with pytest.raises(SenseNoiseError, match="missing"):
        sn.read_spectrum(path, names, FREQ)
    write_spectrum(path, FREQ, cols)
    got = sn.read_spectrum(path, names, FREQ)
    assert np.allclose(got["onoise_spectrum"], cols["onoise_spectrum"], rtol=1e-6)
    lines = path.read_text().splitlines()
    for text in ("\n".join(lines[:-40]) + "\n",                             # rows missing
                 "\n".join(lines[:-1] + [lines[-1][:30]]) + "\n",            # last row cut
                 "\n".join(lines[:5] + [lines[5].replace("e", "x", 3)] + lines[6:]) + "\n",
                 "\n".join(lines[:5] + [lines[5].replace(lines[5].split()[1], "nan")] + lines[6:]) + "\n",
                 "\n".join([lines[0].replace("onoise_rpp", "onoise_rxx")] + lines[1:]) + "\n",
                 ""):
        path.write_text(text)
        with pytest.raises(SenseNoiseError):
            sn.read_spectrum(path, names, FREQ)
    write_spectrum(path, FREQ * 1.01, cols)
    with pytest.raises(SenseNoiseError, match="grid"):
        sn.read_spectrum(path, names, FREQ)


def test_read_log_values_missing_or_garbled_fail():
    assert sn.read_log_values("onoise_total = 6.98e-01\n", ["onoise_total"]) == {"onoise_total": 0.698}
    for log in ("", "onoise_total = \n", "onoise_total = abc\n", "onoise_total = nan\n"):
        with pytest.raises(SenseNoiseError):
            sn.read_log_values(log, ["onoise_total"])


def test_input_noise_from_canned_run(monkeypatch, tmp_path):
    """input_noise's plumbing on a canned run: the parts, the gain and ngspice's integral cross-check."""
    cols, averager, preamp = synthetic_columns()
    output = np.sqrt(sn.band_power(FREQ, cols["onoise_spectrum"] ** 2))
    decks = []

    def fake_run(deck, workdir, name):
        decks.append(deck)
        write_spectrum(workdir / "noise.dat", FREQ, cols)
        return op_log(output)
    monkeypatch.setattr(spice, "run", fake_run)
    noise = sn.input_noise("tt", tmp_path, VDD)
    assert len(decks) == 1 and sn.OPTION_SETS[0] in decks[0]
    assert noise.gain == pytest.approx(500, rel=1e-3)
    assert noise.averager_v == pytest.approx(np.sqrt(sn.band_power(FREQ, averager ** 2)) / noise.gain, rel=1e-4)
    assert noise.preamp_v == pytest.approx(np.sqrt(sn.band_power(FREQ, preamp ** 2)) / noise.gain, rel=1e-4)
    assert noise.az_offset_v == noise.preamp_v
    assert noise.total_v == pytest.approx(np.hypot(noise.averager_v, noise.preamp_v))
    assert noise.preamp_v == pytest.approx(20e-9 * np.sqrt(np.pi / 2 * 1e9), rel=3e-3)


def test_input_noise_retries_then_fails_on_a_wrong_operating_point(monkeypatch, tmp_path):
    cols, _, _ = synthetic_columns()
    bad = amplify_op()
    bad["xs.xpre.g3p"] = 0.375
    decks = []

    def fake_run(deck, workdir, name):
        decks.append(deck)
        write_spectrum(workdir / "noise.dat", FREQ, cols)
        return op_log(1.0, bad)
    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(sn.OperatingPointError):
        sn.input_noise("tt", tmp_path, VDD)
    assert [o in d for o, d in zip(sn.OPTION_SETS, decks)] == [True] * len(sn.OPTION_SETS)


def test_input_noise_ngspice_disagreement_fails(monkeypatch, tmp_path):
    cols, _, _ = synthetic_columns()
    output = np.sqrt(sn.band_power(FREQ, cols["onoise_spectrum"] ** 2))

    def fake_run(deck, workdir, name):
        write_spectrum(workdir / "noise.dat", FREQ, cols)
        return op_log(output / np.sqrt(2))
    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(SenseNoiseError, match="ngspice's own"):
        sn.input_noise("tt", tmp_path, VDD)
