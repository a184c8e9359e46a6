# Channel models

The project's own RLGC ladder models of the two channels, their far-end crosstalk and pads. The netlists
are generated; edit the fit or the generator, never the `.sp` files.

| file | what |
|---|---|
| `fit_channels.py` | fits the ladders to the analytic targets of `txslice/channel.py`, trims each link's FEXT breakout on ngspice, writes `fitted_constants.py` and runs the generator; `--coupling-only [short] [long]` refits only the breakouts named (both if none), keeping the ladders |
| `fitted_constants.py` | element values (generated): `DESIGNS` (ladders) and `COUPLING` (breakouts), one entry a channel |
| `make_channels.py` | writes `link_short.sp` and `link_long.sp` from the constants |
| `link_short.sp` | `line_short`, `channel_short inp inn outp outn`, `padded_line_short in out` (one aggressor line with its near-end pad), `link_short_victim txp txn rxp rxn a1cp a1cn a2cp a2cn vt` (the victim's pads and channel and the far-end breakout, the aggressors entering it at their channels' far ends), `link_short txp txn rxp rxn agg1p agg1n agg2p agg2n vt` (four `padded_line_short` and `link_short_victim`) |
| `link_long.sp` | the same of the long channel, same ports: `line_long`, `channel_long`, `padded_line_long`, `link_long_victim`, `link_long` |

Include one file, not both `link_*.sp` and a copy of its channel. Bench models: unscaled, ground node 0.

## Targets (analytic, causal)

H(f) = exp(-a_c c(f) - a_d d(f) - j 2 pi f tau), c = sqrt(2 (f_dc + j f) / 10 GHz) (skin effect with a DC
floor), d = (j f / 10 GHz) ln((f_hi + j f) / (f_lo + j f)) (wideband Debye dielectric, Djordjevic and
Sarkar), each scaled to a real part of 1 at 10 GHz. Both exponents keep a non-negative real part over the
right half plane, so H is causal by construction.

| channel | what | conductor at 10 GHz | f_dc | dielectric at 10 GHz | f_lo, f_hi | tau |
|---|---|---|---|---|---|---|
| short | 10 cm board trace with package and breakout routing | 2.3 dB | 10 MHz | 2.7 dB | 0.1 GHz, 1 THz | 1.10 ns |
| long | board traces and 1 m of twinax | 8.0 dB | 1.5 MHz | 6.0 dB | 0.1 GHz, 1 THz | 5.70 ns |

## Ladder (one single-ended line; a channel is two, p and n, uncoupled)

```
 in                   section (12 ps) x 84                                     T line, rest of delay
 o--[R-L skin]--L--+--L--+---- ... ----+--[R-L skin]--L--+--L--+---- ... --+===================o out
                   |     |             |                 |     |           |  Z0=50 TD=... rel=10
                   C   C+[R-C diel]    C                 C   C+[R-C diel]   C
 every 12th section: lump = R_dc + low-frequency skin blocks, half in series, half as shunt duals
```

- Cells of 6 ps (L = 50 ohm x 6 ps, C = 6 ps / 50 ohm), 168 of them: 1.008 ns in the ladder. Each cell
  inductor couples to its neighbours (M1 = 0.1, M2 = -1/240 of the cell L), which cancels the lumped
  ladder's dispersion to sixth order; the end cells are trimmed so either end looks like 50 ohm.
- Station in every section: skin blocks (parallel R-L, corners about 7 and 27 GHz) in series, four
  dielectric branches (series R-C, corners about 0.23, 1.25, 6.9 and 46 GHz on the short channel) to ground. 12 ps between stations puts their Bragg
  band at 42 GHz.
- Lump every 144 ps: the DC resistance and the skin blocks of 2 MHz to 1.2 GHz, half in series and half as
  their Heaviside duals to ground (R' = Z0^2/R, C' = L/Z0^2). A dual pair adds loss without reflection, so
  the lumps need no Bragg-safe spacing, and the 1 ns ladder keeps 50 ohm below 1 GHz although it carries
  the R of the whole channel (series R alone gives |Zin| 21% off at 110 MHz on the long channel). The
  shunt G therefore holds a constant part (the duals) beside its dielectric part.
- A series R in the ladder loses more than the same R spread along a line (11% at 30 GHz: the cell current
  runs above the wave's); the skin fit is divided by that factor.
- The fit trims residues (within about 10%), cell impedance and end cells by least squares on the
  ladder's own response: loss, group delay, |Zin| and a bound on the pulse error.

## Pads and crosstalk

- `link_*`: 150 fF pad + ESD to ground at each end of every line (victim and aggressors).
- `link_short`, `link_long`: each aggressor has its own channel; after it, a 48 ps breakout (16 LC cells of
  3 ps) runs the victim between the two aggressors with mutual C (k_c) and mutual L (k_l > k_c, as on a
  microstrip), then 150 fF pads and 50 ohm per line to `vt`. The far-end wave, -(k_l - k_c)/2 times the
  run's delay times d/dt, rises with frequency and comes with the aggressor's own channel delay; each
  line's ground C is cut by its mutual C so a line beside quiet neighbours still sees 50 ohm.
  The victim's path is 48 ps longer than its channel.
- k_l is fitted for -30 dB at 10 GHz from each aggressor: secant steps on the Python model of the breakout
  behind the aggressor's channel, then a trim on ngspice's whole link (the model leaves out the round trips
  through the channels and pads). The short channel loses 9 dB less at 10 GHz, so it needs less:

| link | k_c (a1, a2) | k_l (a1, a2) | FEXT at 10 GHz, ngspice |
|---|---|---|---|
| `link_short` | 0.05, 0.03 | 0.0884, 0.0684 | -30.002, -30.002 dB |
| `link_long` | 0.05, 0.03 | 0.1589, 0.1391 | -30.005, -30.004 dB |

- The lane bench runs `link_long_victim` and drives each aggressor line into the breakout from a Thevenin
  source behind 50 ohm (txslice/aggressor.py): a line ending in `line_long`'s matched lossless T line is
  exactly twice its incident wave behind 50 ohm until a wave sent back returns (two line delays and twice
  the ladder's loss later), and the incident wave is the line's response into 50 ohm, from one .ac of
  `padded_line_long` (the subcircuit `link_long` itself uses) driven through the calibrated pad resistance
  R_term. Each aggressor's near-end source is a copy of the slice at the corner: the corner model's
  differential pad waveform x at the trained codes gives the Norton current i_d = x / Z_pad, with
  Z_pad = R_term || 150 fF || 50 ohm per pad, and each line is driven from vdd - R_term (I_total -+ i_d) / 2
  behind R_term (I_total the tap currents' sum). The four aggressor ladders then cost the lane nothing (a
  32 ns run of the whole link with ideal drivers, dev/lane_behavioural.py: 100.7 CPU-s with the aggressor
  channels, 30.9 with their Thevenin sources; eye 76.61 against 76.82 mV over 597 bits, widths 0.629 and
  0.628 UI).

## Size

Circuit equations from ngspice's `rusage all`.

| | nodes | circuit equations |
|---|---|---|
| one line, `line_short` / `line_long` (ladder and T line, 50 ohm ends) | 737 / 751 | 1108 / 1129 |
| `link_short` / `link_long` (victim, 2 aggressors, breakout; the FEXT deck of `txslice/channel.py`) | | 6827 / 6953 |
