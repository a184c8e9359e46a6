# tetratapdriver: 20 Gb/s four-tap current-mode transmitter slice (ASAP7)

A 20 Gb/s NRZ transmitter slice, from a 20-bit parallel word at 1 GHz to the pad, on ASAP7 low-threshold
FinFETs at 0.7 V ±5% from 0 to 100 °C. Transistor flip-flops serialise the word 5:1 into four 5 GHz streams;
four pseudo-differential 4:1 CML muxes on four quarter-rate phases (two complementary quadrature pairs, each
phase with a 7-bit switched-cap trim) drive the current-steering pairs of a four-tap current-summing FIR
(pre, main, post1, post2) whose binary current DACs set 1.5, 6, 3 and 1.5 mA; the taps sum into 50 Ω loads
at the pad. It is a pre-layout design on the kit's predictive models, written as hand-written ngspice
subcircuits (`circuits/`), with the project's own channel models (`channels/`) and Python benches
(`benches/`). No compliance with any standard is claimed.

```
 word[19:0] @1 GHz      ser5 x4 (5:1, ph0)     tapalign (frame delays, retime on ph(k+3))
 ----------------> [div5]->[ser5]--s0..s3--> [tapalign] --d[tap][slot], db--+
                     ^ ph0                         ^ ph0..ph3                |
 ph0..ph3 @5 GHz ----+-----> clkpre x4 (7-bit trim) --ph(k), phb(k)--> cmlmux4 x4 (pre, main, post1, post2)
 (bench, 50 ohm)                                                             | outp/outn
                                   iref -> idac x4 --tail--> outsw x4 (side taps cross-wired)
                                                                             | padp/padn (summed drains)
                       term: 50 ohm to VDD each pad -- 150 fF pad -- channel -- 150 fF -- 50 ohm far end
                                                        ^ FEXT from two aggressor lanes (-30 dB at 10 GHz)
```

## Results

Every row of `signoff/tx_slice.limits.toml`. Source: *schematic* = transistor netlists in ngspice (pre-layout,
with junction areas and 0.15 fF wire loads), *model* = the Python link model, *channel model* = the RLGC ladders.
No figure here comes from an extracted layout: ASAP7 has no analog layout in this project.

RESULTS_TABLE

## Commands

On a fresh machine (Debian, with the kit under `$PDK_ROOT`):

    make lane CORNER=tt        # the whole lane at the typical corner: PRBS through the long channel
    make test                  # the project's tests (pytest)

Sign-off is the machine's `signoff` command, a tool this project needs (`signoff run signoff/tx_slice.toml`,
also `make signoff`). Its last line is the verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
everything that failed stands in `signoff/pending` with its reason. `.ci/run` installs the Python packages
(`requirements.txt`), runs `make test`, prints `signoff/pending`, then runs `signoff run` on each
configuration in `signoff/`.

CI_TIME

## Layout of the repository

| folder | what |
|---|---|
| `circuits/` | one subcircuit a file: dff, clkbuf, div5, ser5, tapalign, clkpre, cmlmux4, outsw, idac, term |
| `channels/` | generated RLGC ladder channels and links (generator beside them) |
| `benches/` | the benches signoff runs (lane, driver, channel) and block benches run by make |
| `txslice/` | ngspice runner, measurement code, stimulus, channel checks, plots |
| `dev/` | development decks (behavioural lane) |
| `tests/` | pytest tests; `tests/cases/` inputs the project wrote |
| `doc/` | datasheet, design review table, design notes, plots |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
