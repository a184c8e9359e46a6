"""Known answers for the channel checks (txslice/channel.py) and the generated ladders' structure."""
import re
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from benches import channel as channel_bench
from channels import fit_channels, fitted_constants, make_channels
from txslice import channel, measure, spice

ROOT = Path(__file__).resolve().parent.parent

F = np.arange(1, 3001) * 10e6
DELAY_ONLY = channel.Target(conductor_np=0.0, dc_corner=1e6, dielectric_np=0.0,
                            diel_low=1e8, diel_high=1e12, delay=5e-9)


def test_pure_delay_has_no_magnitude_error_and_its_delay_as_group_delay():
    h = np.exp(-2j * np.pi * F * 5e-9)
    assert channel.magnitude_error_db(F, h, DELAY_ONLY) < 1e-9
    assert np.allclose(channel.group_delay(F, h), 5e-9, rtol=1e-9)
    assert channel.group_delay_error_ps(F, h, DELAY_ONLY) < 1e-6


def test_targets_lose_their_specified_loss_at_10_ghz():
    for name, loss in (("short", 5.0), ("long", 14.0)):
        h = channel.TARGETS[name].s21(np.array([10e9]))
        assert -20 * np.log10(abs(h[0])) == pytest.approx(loss, abs=1e-9)


def test_target_with_twice_the_loss_fails_and_sign_of_delay_counts():
    t = channel.TARGETS["long"]
    doubled = replace(t, conductor_np=2 * t.conductor_np, dielectric_np=2 * t.dielectric_np)
    err = channel.magnitude_error_db(F, doubled.s21(F), t)
    assert err == pytest.approx(-20 * np.log10(abs(t.s21(np.array([30e9]))[0])), rel=1e-6)
    assert err > channel.MAG_TOL_DB
    late = t.s21(F) * np.exp(-2j * np.pi * F * 20e-12)
    early = t.s21(F) * np.exp(2j * np.pi * F * 20e-12)
    assert channel.group_delay_error_ps(F, late, t) == pytest.approx(20, abs=1e-3)
    assert channel.group_delay_error_ps(F, early, t) == pytest.approx(20, abs=1e-3)


def test_target_is_causal():
    # a narrow pulse through the long target: nothing arrives before its delay
    pulse = channel.Pulse(amplitude=1.0, start=0.2e-9, edge=5e-12, flat=5e-12)
    t, v = channel.target_pulse(channel.TARGETS["long"], pulse, 12e-9)
    before = t < pulse.start + channel.TARGETS["long"].delay
    assert np.max(np.abs(v[before])) < 1e-4 * np.max(np.abs(v))
    assert np.max(np.abs(v[~before])) > 0.01


def test_target_pulse_of_a_pure_delay_is_the_halved_pulse_moved_by_the_delay():
    pulse = channel.Pulse()
    t, v = channel.target_pulse(DELAY_ONLY, pulse, 8e-9)
    centre = pulse.start + pulse.edge + pulse.flat / 2 + DELAY_ONLY.delay
    assert np.max(v) == pytest.approx(0.5, abs=1e-3)          # S21 = 2 Vout / Vsource
    (rise,), (fall,) = measure.crossings(t, v, 0.25, "rise"), measure.crossings(t, v, 0.25, "fall")
    assert (rise + fall) / 2 == pytest.approx(centre, abs=0.1e-12)
    assert fall - rise == pytest.approx(50e-12, abs=0.1e-12)
    triangle = channel.Pulse(start=100e-12, edge=25e-12, flat=0.0)
    t, v = channel.target_pulse(DELAY_ONLY, triangle, 8e-9)
    assert channel.pulse_peak_time(t, v) == pytest.approx(125e-12 + 5e-9, abs=0.1e-12)


def test_grid_must_be_linear_fine_and_cover_the_band():
    channel.check_grid(F)
    with pytest.raises(channel.ChannelError, match="not linear"):
        channel.check_grid(np.geomspace(10e6, 30e9, 200000))
    with pytest.raises(channel.ChannelError, match="exceeds"):
        channel.check_grid(np.arange(1, 1501) * 20e6)
    with pytest.raises(channel.ChannelError, match="cover"):
        channel.check_grid(np.arange(1, 2001) * 10e6)


def test_zin_deviation_both_ways():
    assert channel.zin_deviation_pct(F, np.full(F.size, 55 + 0j)) == pytest.approx(10)
    assert channel.zin_deviation_pct(F, np.full(F.size, 45 + 0j)) == pytest.approx(10)
    z = np.full(F.size, 50 + 0j)
    z[100] = 52 + 30j
    assert channel.zin_deviation_pct(F, z) == pytest.approx((abs(52 + 30j) / 50 - 1) * 100)


def test_pulse_error_in_percent_of_peak():
    t = np.linspace(0, 1e-9, 2001)
    v = np.exp(-((t - 0.5e-9) / 50e-12) ** 2)
    assert channel.pulse_error_pct(t, v, t, v) == 0.0
    assert channel.pulse_error_pct(t, 1.05 * v, t, v) == pytest.approx(5.0)
    assert channel.pulse_error_pct(t, 0.95 * v, t, v) == pytest.approx(5.0)
    with pytest.raises(channel.ChannelError, match="span"):
        channel.pulse_error_pct(t[:1000], v[:1000], t, v)


def test_missing_or_garbled_ac_output_raises(tmp_path):
    with pytest.raises(channel.ChannelError, match="missing"):
        channel.read_ac(tmp_path / "none.txt", ["sdd"])
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency re(sdd) im(sdd)\n 1e7 0.5 nan?\n 2e7 0.4 x\n")
    with pytest.raises(channel.ChannelError):
        channel.read_ac(bad, ["sdd"])
    wrong = tmp_path / "wrong.txt"
    wrong.write_text(" frequency re(zin) im(zin)\n 1e7 0.5 0.1\n 2e7 0.4 0.1\n")
    with pytest.raises(channel.ChannelError, match="columns"):
        channel.read_ac(wrong, ["sdd"])
    with pytest.raises(channel.ChannelError):
        channel.magnitude_error_db(F, np.full(F.size, np.nan + 0j), DELAY_ONLY)


def test_ngspice_t_line_reads_back_as_a_pure_delay(tmp_path):
    deck = """* 1 ns T line between 50 ohm ends
vs src 0 dc 0 ac 1
rs src a 50
t1 a 0 b 0 Z0=50 TD=1n rel=10
rl b 0 50
.control
ac lin 3000 10meg 30g
let s21 = 2*v(b)
let zin = 50*v(a)/(1-v(a))
""" + spice.wrdata_lines("ac.txt", ["re(s21)", "im(s21)", "re(zin)", "im(zin)"]) + """echo DONE
.endc
.end
"""
    spice.run(deck, tmp_path, "tline")
    freq, ac = channel.read_ac(tmp_path / "ac.txt", ["s21", "zin"])
    target = replace(DELAY_ONLY, delay=1e-9)
    assert channel.magnitude_error_db(freq, ac["s21"], target) < 1e-4
    assert channel.group_delay_error_ps(freq, ac["s21"], target) < 0.01
    assert channel.zin_deviation_pct(freq, ac["zin"]) < 1e-3


def test_generated_ladders_hold_a_nanosecond_and_say_they_are_generated():
    for name, d in fitted_constants.DESIGNS.items():
        assert d["cells"] * d["cell_delay"] * np.sqrt(d["l_scale"] * d["c_scale"]) >= 1e-9
        elements = make_channels.line_elements(d)
        nets = {p for _, _, pins, _ in elements for p in pins}
        assert "eq" not in nets
        assert all(v > 0 for kind, _, _, v in elements if kind in "RLC")
    for path in ("link_short.sp", "link_long.sp"):
        head = (ROOT / "channels" / path).read_text().splitlines()[:2]
        assert "Generated by channels/make_channels.py" in head[0]


def test_committed_netlists_are_the_generators_output(tmp_path):
    """channels/make_channels.py run into a temp folder writes every committed channels/*.sp, byte for byte."""
    out = subprocess.run([sys.executable, str(ROOT / "channels" / "make_channels.py"), "--out", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert out.returncode == 0, out.stderr
    committed = sorted(p.name for p in (ROOT / "channels").glob("*.sp"))
    written = sorted(p.name for p in tmp_path.glob("*.sp"))
    assert committed and written == committed
    stale = [name for name in committed if (tmp_path / name).read_text() != (ROOT / "channels" / name).read_text()]
    assert not stale, f"channels/{stale} differ from the generator's output: run channels/make_channels.py"


def test_committed_constants_are_the_writers_output(tmp_path):
    """fit_channels.write_constants of the committed values writes channels/fitted_constants.py byte for byte:
    the COUPLING layout (one breakout a channel) is the writer's."""
    out = tmp_path / "fitted_constants.py"
    fit_channels.write_constants(fitted_constants.DESIGNS, fitted_constants.COUPLING, out)
    assert out.read_text() == (ROOT / "channels/fitted_constants.py").read_text()


def test_long_breakout_is_unchanged_and_the_short_one_has_its_run():
    assert fitted_constants.COUPLING["long"] == {"cells": 16, "cell_delay": 3e-12, "k_c": {"a1": 0.05, "a2": 0.03},
                                                 "k_l": {"a1": 0.158941614, "a2": 0.139125204}}
    short = fitted_constants.COUPLING["short"]
    assert set(fitted_constants.COUPLING) == {"short", "long"}
    assert (short["cells"], short["cell_delay"], short["k_c"]) == (16, 3e-12, {"a1": 0.05, "a2": 0.03})
    # the short channel loses less at 10 GHz, so it needs less inductive excess; k_l > k_c as on a microstrip
    for a in ("a1", "a2"):
        assert short["k_c"][a] < short["k_l"][a] < fitted_constants.COUPLING["long"]["k_l"][a]


def subckt_ports(path):
    text = path.read_text()
    return {m.group(1): m.group(2).split() for m in re.finditer(r"(?m)^\.subckt (\S+) (.*)$", text)}


def test_links_have_the_same_ports_on_both_channels():
    for name in ("short", "long"):
        ports = subckt_ports(ROOT / f"channels/link_{name}.sp")
        assert ports[f"link_{name}"] == "txp txn rxp rxn agg1p agg1n agg2p agg2n vt".split()
        assert ports[f"link_{name}_victim"] == "txp txn rxp rxn a1cp a1cn a2cp a2cn vt".split()
        assert ports[f"channel_{name}"] == "inp inn outp outn".split()
        assert ports[f"padded_line_{name}"] == ports[f"line_{name}"] == ["in", "out"]
        head = (ROOT / f"channels/link_{name}.sp").read_text().splitlines()[1]
        assert "two FEXT aggressors, -30 dB at 10 GHz each" in head


def locked_limits(row):
    specs = tomllib.loads((ROOT / "signoff/tx_slice.limits.toml").read_text())["spec"]
    (spec,) = [s for s in specs if s["name"] == row]
    return spec["min"], spec["max"]


@pytest.mark.parametrize("name, rows", [("short", ("channel_fext_short_strongest", "channel_fext_short_weakest")),
                                        ("long", ("channel_fext_strongest", "channel_fext_weakest"))])
def test_generated_link_fext_at_10_ghz_is_within_its_limits(tmp_path, name, rows):
    """ngspice on the committed link_{name}: FEXT of each aggressor at 10 GHz, every other port 50 ohm, within the
    locked limits and within 0.05 dB of the -30 dB the breakout is fitted to."""
    fext = {}
    for k in (1, 2):
        deck = channel.fext_deck(ROOT / f"channels/link_{name}.sp", k, "lin 3 9.99g 10.01g",
                                 ["re(fext)", "im(fext)"])
        assert f" 0 link_{name}\n" in deck
        spice.run(deck, tmp_path / f"fext{k}", "fext")
        fext[k] = channel_bench.read_fext(tmp_path / f"fext{k}")[2]
    for row, value in zip(rows, (max(fext.values()), min(fext.values()))):
        low, high = locked_limits(row)
        assert low <= value <= high, (row, value)
    assert all(abs(v + 30) < 0.05 for v in fext.values()), fext


def test_fext_deck_names_the_link_and_refuses_a_third_aggressor():
    deck = channel.fext_deck(ROOT / "channels/link_short.sp", 2, "lin 3 9.99g 10.01g", ["mag(fext)"])
    assert "rap srcp agg2p 50" in deck and "rqp agg1p 0 50" in deck
    assert deck.rstrip().splitlines()[0].startswith("* link_short:")
    assert "agg2n 0 link_short\n" in deck
    other = channel.fext_deck(ROOT / "channels/link_short.sp", 1, "lin 3 9.99g 10.01g", ["mag(fext)"],
                              link="link_x")
    assert "agg2n 0 link_x\n" in other
    with pytest.raises(channel.ChannelError, match="aggressor"):
        channel.fext_deck(ROOT / "channels/link_short.sp", 3, "lin 3 9.99g 10.01g", ["mag(fext)"])


def write_fext(path, freq, fext):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" frequency re(fext) im(fext)\n"
                    + "".join(f" {f:.6e} {z.real:.9e} {z.imag:.9e}\n" for f, z in zip(freq, fext)))


def test_fext_reading_known_answer_and_bad_input(tmp_path):
    freq = np.array([9.99e9, 10e9, 10.01e9])
    write_fext(tmp_path / "good/ac.txt", freq, 10 ** (-30 / 20) * np.exp(1j * np.array([0.1, 0.7, 1.3])))
    assert channel_bench.read_fext(tmp_path / "good")[2] == pytest.approx(-30.0, abs=1e-6)
    with pytest.raises(channel.ChannelError, match="missing"):
        channel_bench.read_fext(tmp_path / "none")
    (tmp_path / "garbled").mkdir()
    (tmp_path / "garbled/ac.txt").write_text(" frequency re(fext) im(fext)\n 9.99e9 0.03 x\n 1e10 0.03\n")
    with pytest.raises(channel.ChannelError):
        channel_bench.read_fext(tmp_path / "garbled")
    (tmp_path / "wrong").mkdir()
    (tmp_path / "wrong/ac.txt").write_text(" frequency re(sdd) im(sdd)\n 9.99e9 0.03 0\n 1e10 0.03 0\n")
    with pytest.raises(channel.ChannelError, match="columns"):
        channel_bench.read_fext(tmp_path / "wrong")
    write_fext(tmp_path / "below/ac.txt", freq - 1e9, np.full(3, 0.03 + 0j))      # does not reach 10 GHz
    with pytest.raises(measure.MeasureError, match="outside"):
        channel_bench.read_fext(tmp_path / "below")
    write_fext(tmp_path / "zero/ac.txt", freq, np.zeros(3, complex))
    with pytest.raises(measure.MeasureError):
        channel_bench.read_fext(tmp_path / "zero")
