Logic of the transmitter slice
==============================

SystemVerilog in ``rtl/``, one module a file, one clock: ``clk_word`` (1 GHz, 20 % duty from div5). Reset
``rst_n`` asserts asynchronously and releases synchronously (two-flop reset synchroniser in ``tx_logic``).
Every output is a flop, a constant or ``slice_rst_n`` after reset: no output is unknown. ``slice_rst_n``, the
serializer's reset (tx_slice ``rst_n``), is ``rst_n_async`` itself, asserted and released with it: div5, which
makes ``clk_word``, is among the flops it clears, so its release cannot wait for ``clk_word``. ``idle_n`` is low in
RESET and on the POWER register's bits; ``dac_en`` is high from DAC_ON on unless POWER[1].

::

   cmp_out ──2FF──┐                   ┌────────────────── tx_regs (bus) ───────────────────┐
   tcal_out ─2FF──┤                   │  config ──►                           ◄── status   │
   fb_toggle ─2FF─┤   ┌───────────┐   │                                                    │
   fb_n..fb_seen ─┴──►│ train_seq │───┴────┬────────────┬─────────────┬────────────────────┘
                      │ RESET ... │ start/ │            │             │
                      │ MISSION   │ done   ▼            ▼             ▼
                      └───────────┘     term_cal     trim_loop      ss_lms ──► tap codes ──► idac switches
                                          │  │         │  │
         termcal replica ◄── rep_code_n ──┘  │         │  └──► trim codes ph0..ph3 ──► clkpre caps
        pads' terminations ◄── term_code_n ──┘         │
                 prbs_gen ──┐                          │
                 pat_word ──┤► word mux ───────────────┴──► word[19:0] ──► ser5
                            ┘                                 chk_word ──► prbs_chk

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - module
     - function
   * - ``prbs_gen``
     - PRBS7, 15 or 31, 20 bits a cycle; ``word[i]`` is bit 20n+i of ``txslice.measure.prbs(order, n, seed)``
       (bit 0 first in time, the same sequence as the benches')
   * - ``prbs_chk``
     - self-synchronising checker: loads its register from the received bits, locks after a whole word
       matches (a non-zero register only), then counts bit errors (saturating 16 bits, two words behind)
   * - ``tx_regs``
     - 32 x 16-bit registers (map below); write on ``reg_we``, read ``reg_rdata`` one cycle after ``reg_addr``
   * - ``term_cal``
     - termination calibration: two 5-bit SAR searches of termcal's replica code (below)
   * - ``trim_loop``
     - phase trim of ph0..ph3 (below)
   * - ``ss_lms``
     - sign-sign LMS of pre, post1 and post2 (below)
   * - ``train_seq``
     - RESET -> DAC_ON -> AUTOZERO -> TERMCAL -> TRIM -> ADAPT -> MISSION, each with a time-out; FAIL latches a
       cause
   * - ``tx_logic``
     - top: synchronisers, registers, sequencer, word mux (PRBS or trim frames), code mux

Termination calibration (``term_cal``)
--------------------------------------

termcal (``circuits/termcal.sp``) drives zq from a 1/8-scale replica of a pad's termination (a fixed leg and five
binary legs from VDD, ``rep_code_n`` active low); the bench puts an external 2 kohm +-1% resistor from zq to
ground. Its own comparator (azpre + StrongARM, auto-zeroed in AUTOZERO on the shared ``sense_az``) sets
``tcal_out`` = 1 when v(zq) > ref with swap low: the replica's resistance is too low, the code too high. The
reference sits at 50 ohm less half an LSB of conductance, so the largest code reading 0 is the rounded code.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - step
     - rule
   * - decision
     - settle ``settle_words`` after any change of code or swap; 3 comparator clocks as the trim's (``cmp_clk``
       2 words high in 6, read 4 words after it falls), majority; too high = majority ^ swap
   * - search
     - SAR from 16: set the bit under test, clear it if too high, 5 decisions; first straight (swap 0), then
       swapped (swap 1)
   * - result
     - code = (straight + swapped + 1) >> 1: the offset moves the two flips the same distance opposite ways
   * - fail
     - valid with done: a search ended at 0 or 31 (``noflip``: its five decisions alike, so no flip was seen;
       a stuck comparator, or no code reaches 50 ohm)
   * - abort
     - level, from ``tx_logic`` in FAIL (a TERMCAL time-out): from the next edge busy, ``cmp_clk`` and swap low,
       code and flags held; a start is ignored while it is high
   * - timing
     - the majority is registered before its step (STEP), the midpoint's 6-bit add has its own word (COMMIT),
       ``rep_code`` is a flop and ``tx_logic`` registers it again (the settle counts that word)

A run is 10 x (``settle_words`` + 20) + 1 words: 521 at 32, 2,751 at 255 (``TERM_TIMEOUT``: 4,000). On the
corners' tables (``tests/cases/termcal_tables.json``, transistor DC runs) the rounded codes are 14 / 27 / 4 / 3 at
tt / slow / slow_lowr / fast; with a +-2 mV offset the midpoint reads 15 / 28 / 4 / 3 (each search's code is the
floor of its flip, and an odd sum rounds up), within the 1 LSB the cases allow (``term_cases``).

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - pin
     - function
   * - ``term_code_n[4:0]``
     - both pads' termination code, active low, its own flops: ``term_init`` (TERM) from reset, the calibrated
       code from the word ``term_cal`` commits it (the last of TERMCAL, so TRIM starts on it) until the next
       ``train_start``; ``term_init`` with ``skip_term``; held in FAIL through register writes
   * - ``rep_code_n[4:0]``
     - the replica's code, active low: the probe in TERMCAL, all ones (every leg off) in every other state
   * - ``tcal_en``, ``tcal_en_n``
     - termcal's replica, reference and comparator on: AUTOZERO and TERMCAL only (no divider current in mission)
   * - ``tcal_out``
     - termcal's comparator, asynchronous: a two-flop synchroniser
   * - ``sense_swap``, ``cmp_clk``
     - shared by both comparators: ``trim_loop``'s in TRIM, ``term_cal``'s in TERMCAL

Phase trim (``trim_loop``)
--------------------------

Boundary b_k ends slot k and is set by ph(k) alone; each phase takes a 7-bit code (a larger code delays the
phase). UI_k = b_k - b_k-1, UI_0 = b_0 + 200 ps - b_3. Only the intervals matter, so no phase is the reference:
every target moves a pair against each other or together, and the four codes' common delay stays where the start
codes put it. The main tap alone sends one 4-bit
pattern in every frame of every word (5 frames a word, ``pat_word`` bit i = slot i % 4, bit 0 first in time),
so every transition has the same history and the mux's ISI adds no pattern-dependent bias. The averaged pad
voltage is V_ppd x reading / 400 ps; the inverted pattern reads the negative, and a pulse-width distortion
adds the same sign to both.

.. list-table::
   :header-rows: 1
   :widths: 22 14 10 34 20

   * - target (sweep order)
     - pattern s0..s3
     - inverted
     - reading
     - probe (delta d from the committed codes)
   * - ph2 against ph0, pair
     - 0110
     - 1001
     - (UI1+UI2) - (UI3+UI0) = 2(b2 - b0) - 200 ps
     - code2 + ceil(d/2), code0 - floor(d/2); rises with d
   * - ph1 and ph3 against ph0 and ph2, common
     - 1010
     - 0101
     - (UI0+UI2) - (UI1+UI3) = 2(b0 + b2 - b1 - b3) + 200 ps
     - code0 and code2 each - round(d/4), code1 + code3 + (d - 2 round(d/4)) split as ceil/floor; falls with d
   * - ph1 against ph3, differential
     - 1100
     - 0011
     - (UI0+UI1) - (UI2+UI3) = 2(b1 - b3) + 200 ps
     - code1 + ceil(d/2), code3 - floor(d/2); rises with d

All three read zero when every UI is 50 ps. Every target probes in half codes of its difference (an odd d moves
one phase alone): common then sets (code1 + code3) - (code0 + code2) to one code and keeps the sum of all four,
so an I/Q skew (ph1 and ph3 late on ph0 and ph2) moves each phase half of it: a 20 ps skew at fast's +-12 ps
reach moves each phase 10 ps, where moving ph1 and ph3 alone failed past about 10.5 ps. Common moves ph0 and
ph2 together in whole codes each, so code0 + code2 keeps its parity. Pair and differential read code2 - code0
and code1 - code3 to one code and set the even d nearest the crossing, which keeps code0 + code2 and
code1 + code3. The pair thus
keeps b0 + b2, so 1010's reading does not move with it, and 1100 sees neither b0 nor b2: each target leaves
the others' readings alone; common keeps both differences. A relative error of ph2 against ph0 needs half of
it from each (10 ps late: 5 ps each). Whole steps on the differential would keep code1 + code3 at the parity of the start codes and read
code1 - code3 to two codes (static model of the ph0-fixed loop, 300 random +-6 ps sets at 0.5 ps a code, no
offset: worst 0.82 ps, 5% over 0.7 ps; half codes: 0.66 ps, none over). The pair costs little there
(``python3 dev/trim_static.py``, another draw of 300: ph0 fixed and pair both 0.671 ps worst, none over 0.7,
mean 0.368 / 0.375 ps; both with common on ph1 and ph3 alone). A phase of the pair or the differential past 0
or 127 stops there and its partner takes the excess the other way; on common a pair's sum stops where one of
its codes would pass 0 or 127 with its difference kept, and the other pair takes the excess. Each reading so
stays linear in d until every phase it moves has stopped: b2 - b0 and b1 - b3 reach 127 codes either way, the
common difference 254.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - step
     - rule
   * - decision
     - settle ``settle_words`` after any change of code, pattern or swap; then 3 comparator clocks on the full
       span, 7 on the narrow, majority; ``d = cmp ^ swap ^ inverted`` (and ^ 1 on the common target) is 0 below
       the flip and 1 above
   * - search
     - binary search of the lowest d with decision 1. Sweep 1: d = -127..127 on pair and differential (8
       decisions), -255..255 on common (9); a flip at either end of that span is no flip (the search clipped).
       Later sweeps: d = -15..+16 (5 decisions), and a flip on either end repeats the search over the full span
   * - one target
     - four searches (normal/inverted pattern x straight/swapped inputs); new d = the nearest to the four
       flips' mean less 1/2 (a flip is the first d above the crossing; offset cancels in each pair, pulse-width
       distortion between the pairs); a tie rounds up on common; pair and differential take the nearest
       even d. A clipped search (a need within the offset of the reach's end) takes its pattern partner's flip
       moved by two offsets, the offset (flip differences over straight and swapped) measured on the last
       target with no clip: the mean stays the crossing. The estimate has its own word (state ESTIMATE)
   * - sweep
     - pair, then common, then differential; with linear equal tables one sweep lands every code
   * - stop
     - converged (``converged`` high at done): a sweep that moves no code, or from the third sweep on one that
       moves none by more than 2 LSB (comparator noise); a move is the code at the sweep's end against its
       start (targets that undo each other within a sweep, as with a phase beyond its range, are a fixed
       point). ``max_sweeps`` (6) caps the run with ``converged`` low
   * - trim_fail
     - valid with done: from the last sweep, a target whose estimate its phases cannot reach once every
       partner has taken what it can, or a clip the offset cannot undo (both searches of a pattern clipped, or
       no offset measured yet); and a run that met ``max_sweeps`` still moving. ``noflip`` (status) reads a
       clip in the last sweep
   * - abort
     - level, from ``tx_logic`` in FAIL (a trim time-out): from the next edge busy, ``pat_word``, swap and
       ``cmp_clk`` low, from the edge after it the codes the committed ones (the start codes where none was committed), sweeps, done,
       fail, noflip and converged held; a start is ignored while it is high, and the loop stays idle after
   * - timing
     - a decision, a search's end, a target's estimate, its commit and a sweep's end each take their own word
       (states STEP, ESTIMATE, TARGET, SWEEP), so no path runs from the comparator to the codes in one 1 ns
       cycle. The probe-to-codes arithmetic runs in three stages, two registers and the code outputs' (in one
       it read -740 ps of setup slack at slow, the flow bench on the four-phase common), so a code reaches the
       switches three words after the loop sets its probe; the settle counts those words, and TARGET waits two
       words for the estimate's codes before it commits them

Words at 32 settle words: a full-span decision 53 (the code path's 2 stage words and the settle, 18 for three
comparator clocks, the step word), a narrow one 77 (42 for seven); sweep 1 4 x (8 + 8 + 9) decisions = 5,413
words, each later sweep 3 x 4 x 5 narrow decisions = 4,693 (a search that falls back adds its full span): two
sweeps 10,106 words, three 14,799, as the logic bench's cases read them. 32 is the register default (rcavg settles to 1e-3 in 28 ns at slow; 4 words of
pad latency). Seven votes near the crossing: at the sense path's decision noise (1.40 mV rms at slow, 1.64 at
slow_lowr: its .noise run, schematic) three left the model's trim residual at up to 1.0 ps over 30 runs of
the logic bench's tables, seven at 0.5 ps (development runs on the logic, linear tables).

Tap adaptation (``ss_lms``)
---------------------------

The far end samples each bit at its cursor, adapts its target level, and takes the error sign e_k (1: y_k above
target x d_k) of every bit. Its receiver correlates the signs with its decisions as it goes: every transfer (at
most one every 4 words, the toggle handshake's rate) carries, over the bits decided since the last (bits 0..18 of
each word: n = 76 at 4 words), how many e_k agree with d_k+1, d_k-1 and d_k-2, and which signs of e_k and d_k it
saw (feedback bus, below). Side taps are cross-wired (negative weight), so, with S_j the sum of e_k d_k-j over a
window's bits (2 x agreements - n, transfer by transfer),

   code_pre   += sign(S_pre)     code_post1 += sign(S_post1)     code_post2 += sign(S_post2)

Adapting, a window counts whole transfers after ``blank_words`` (16) words of an update (loop latency) until it
holds 256 bits, and closes then, but not before ``update_words`` (32) words: 4 transfers (304 bits) at the 4-word
rate, 3 (342) at 6 words. A code moves when its \|S\| reaches 32 (1.8 sigma of 304 random signs): near its
balance a tap steps on 7% of windows, and at a correlation of 0.3 a bit, a start far off, on every one. Votes
come from the registered sums, and the settle check takes the word after each update.

Main rises by one an update, adapting, while post1 sits at 28 or below and the sum of the codes after the update
plus 2 for main leaves room for a whole update of side steps (4 units) under the cap; it steps down by one, not
below ``main_min``, when post1 sits at 31 with its vote up, or when the update's side up-steps meet the cap
(their equalisation goes before main's swing). On the long channel main reaches its top code 63 (6.3 mA) in
the first three updates; the side taps' top codes likewise sit 3% above the specification's 1.5 and 3 mA (31 x
50 and 31 x 100 uA).

Balanced: every code within 1 LSB of its value at the window's start for ``settle_updates`` (16) updates that
saw both signs of e_k and both values of d_k (a stuck error sign never balances). A tap pushed against a rail or
the cap during that window sets its ``rail`` bit.

Balance is not convergence: the vote is rare under a weak correlation, and feedback with no correlation at all
stands still long enough to read balanced. At the optimum real feedback looks like noise too, every correlation
near zero (E[e_k d_k] included: the far end's target loop holds it there); what noise lacks is a restoring
force. A balance therefore starts the settle test at the balanced codes, from the raw sums S:

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - leg
     - bits
     - pass
   * - centre
     - 8,192
     - every tap steps 1 LSB the way of its sum's sign through the update path (rails, cap and main's step as
       in adapting) and the leg runs again, until the tap reverses: its balance then lies between its last two
       codes, and it keeps the one whose \|S\| read smaller (a step back when the code it left read the
       smaller). A tap held by a rail or the cap, or whose sum is exactly zero, is done too. Six legs without
       every tap done end the test and the loop adapts on from there
   * - below, above
     - 512 each
     - per side tap (pre, post1, post2; the others held): S_below - S_above >= 80 with the tap 12 LSB below and
       12 above its balanced code (within 0..31 and the cap). A side a rail or the cap keeps within 6 LSB is
       replaced by the other side measured twice, whose sum must point back by 80. The tap then returns to its
       balanced code.

Settled when every leg passes, at the balanced codes; adaptation then stops. A probe miss goes back to adapting
from the balanced codes with a new balance window. Each leg counts its bits after ``blank_words``, as an update
window does. On the long channel of the slow_lowr corner model a training takes 2,632-3,626 words over the four
feedback phases and two data seeds (model bench at slow_lowr, balance case), each centre leg about 450 words.

The centre's resolution: pre's and post2's correlations on the long channel at slow_lowr change by 0.033 and
0.038 a bit a LSB near the balance (post1 0.063; the balance case's slopes); at 1 LSB off the sum over 8,192
bits is then about 270-310 against a sigma of 91, so at worst (a balance on a code) a reversal keeps the
neighbour 1 LSB further off about 2% of the time. The model
bench's balance case holds every side code within 1 LSB of its balance (where the far end's correlations, read
over 2,048 words with the codes held, are zero by the measured slopes) over 4 feedback phases x 2 data seeds.
Uncorrelated feedback passes a tap's probe with 0.6% (S_below - S_above is the sum of 1,024 random signs), all
three taps 2e-7 a test, and ADAPT times out. Error signs flipped at random scale every correlation by
1 - 2 x share: the legs then read noisier, and the loop adapts on or times out rather than settle elsewhere.

When ``run`` falls before the loop settled (ADAPT's time-out: FAIL), the codes go back to the last balanced
codes: those of the last balance or centre leg, never a probe's code (a loop that never balanced holds where it
stands).

The training trace at slow, each code against words on both channels with the probes at the end, is
doc/plots/model_training_slow.png (``python3 benches/corner_model.py --corner slow --plot``).

Code cap: 2 main + 2 post1 + pre + post2 <= 213 (the summed tap current in 50 uA units, 10.65 mA). Past it,
at slow with full-scale codes, the output switch and the main DAC's cascode go triode and \|Zout\| at the pad
falls to 98 ohm at 1 GHz; at 213 it stays at 242 ohm or more (make outstage CORNER=slow on e21eaf4). An update
whose side steps together would pass the cap drops all its up-steps (its down-steps still go), steps main down
a code (not below ``main_min``) and sets the ``rail`` bit of each tap it held back. A MAIN or SIDE write that
would pass it is refused and the register keeps its value, so the start codes are inside the cap: lower MAIN
before raising SIDE. The trained codes (long channel at slow 10/63/29/0: 194, model bench at slow) sit inside.

Feedback bus
~~~~~~~~~~~~

The far end sends one transfer of counts over every bit k it decided since the last transfer (bits 0..18 of each
word: bit 19's d_k+1 is in the next word). The bus is asynchronous to ``clk_word``; its data are stable before
``fb_toggle`` changes.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - pin
     - function
   * - ``fb_toggle``
     - changes once a transfer; a two-flop synchroniser and an edge flop
   * - ``fb_n[6:0]``
     - n, the bits the transfer counted
   * - ``fb_pre[6:0]``
     - of them, the bits whose error sign e_k (1: y_k above target x d_k) agrees with d_k+1
   * - ``fb_post1[6:0]``
     - the bits whose e_k agrees with d_k-1
   * - ``fb_post2[6:0]``
     - the bits whose e_k agrees with d_k-2
   * - ``fb_seen[3:0]``
     - {d_k = 1, d_k = 0, e_k = 1, e_k = 0} seen among them (the settle rule's both signs)

A transfer adds 2 x agreements - n to its tap's sum S = sum e_k d_k-j. At most one transfer every 4 words, and
n = 76 then (4 x 19 bits); the 7-bit counts hold at most 6 words a transfer (114 bits).

No acknowledge: the whole bus is taken into registers 3 words after ``fb_toggle`` changes (two synchroniser flops
and the edge flop), so the far end must send at most one transfer every 4 words. A toggle edge within 3 words of
the one before counts in ``FB_LOST`` (8 bits, saturating at 255, bit 8 set while nonzero, cleared by
``train_start``): its predecessor's data may have been overwritten before it was taken. Two toggles within one
word cancel in the synchroniser and are not seen at all. The flow bounds each bus input to 300 ps from its pin to
its flop (``flow/tx_logic.sdc``), well inside the 2 words or more from the toggle's change to the capture.

Register writes during training
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Until ADAPT the side taps are off and the main DAC takes TRIM_MAIN (63, full scale: the trim's patterns swing
the pads at 300 mVppd or more), so a TRIM_MAIN write in DAC_ON, AUTOZERO, TERMCAL or TRIM reaches the main DAC
the word after it (mid-trim too: the trim's readings then change amplitude, not sign); a MAIN write there changes
only the register, ADAPT's start code. From ADAPT on, and in MISSION after an adaptation, the codes are the
loop's: MAIN and SIDE writes change only the registers, which the next training starts from. With
``skip_adapt`` the registers (MAIN, SIDE) drive the DACs in MISSION. The code cap leaves TRIM_MAIN out: with the
side taps off, 2 x 63 = 126. FAIL holds every code through writes (below). (top_cases
register_writes_during_training.)

Sequencer (``train_seq``)
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - state
     - action
     - leaves
   * - RESET
     - DACs off, codes at their register values
     - on ``train_start``
   * - DAC_ON
     - DACs on, main alone at TRIM_MAIN
     - after ``dac_words``
   * - AUTOZERO
     - sense path and termcal on (``tcal_en``), ``sense_az`` high: both comparators auto-zero
     - after ``az_words``
   * - TERMCAL (7)
     - ``term_cal`` runs on termcal's replica; sense path kept on (it holds its auto-zero for TRIM)
     - done (fail: cause 4), or ``term_timeout`` words (cause 5); skipped by ``skip_term``
   * - TRIM
     - ``trim_loop`` runs; side taps off
     - done (fail: cause 1), or ``trim_timeout`` words (cause 2); skipped by ``skip_trim``
   * - ADAPT
     - PRBS on the word, ``ss_lms`` runs
     - settled, or ``adapt_timeout`` words (20,000, the specification's limit: cause 3); skipped by ``skip_adapt``
   * - MISSION
     - PRBS (or the checker's loop) on the word, codes frozen, sense off
     - reset, or ``train_start`` again
   * - FAIL
     - every code output (trim0..3, ``term_code_n``) held as it was when the failure latched, through register
       writes; after an adaptation the tap codes follow ``ss_lms``, which goes back to its last balanced codes
       (never a probe's) and holds them; replica and termcal off; ``fail`` and cause latched, PRBS on the word; ``trim_loop`` and
       ``term_cal`` aborted (stopped, codes and flags held)
     - reset, or ``train_start`` again

Registers (``tx_regs``)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 8 18 14 60

   * - addr
     - name
     - reset
     - bits
   * - 0x00
     - CTRL
     - 0x0010
     - [0] train_start (self-clearing), [1] skip_trim, [2] skip_adapt, [3] chk_clear (self-clearing),
       [5:4] prbs order (0: 7, 1: 15, 2: 31), [6] skip_term
   * - 0x01
     - SEED_LO
     - 0x01d3
     - PRBS seed [15:0]
   * - 0x02
     - SEED_HI
     - 0x0000
     - PRBS seed [30:16]
   * - 0x03
     - MAIN
     - 60
     - [5:0] main code (6.0 mA); refused past the code cap
   * - 0x04
     - SIDE
     - 0
     - [4:0] pre, [9:5] post1, [14:10] post2: start codes of the adaptation; refused past the code cap
   * - 0x05
     - TRIM_REF
     - 0x4040
     - [6:0] start code of ph0, [14:8] start code of ph1..ph3: the codes until a trim runs, and with skip_trim;
       ph0's trimmed code is on the trim0 pins (no register reads it back)
   * - 0x06
     - DAC_WORDS
     - 256
     - words in DAC_ON
   * - 0x07
     - AZ_WORDS
     - 256
     - words in AUTOZERO
   * - 0x08
     - SETTLE
     - 0x0630
     - [7:0] settle_words (32), [10:8] max_sweeps (6)
   * - 0x09
     - TRIM_TIMEOUT
     - 60000
     - words
   * - 0x0a
     - ADAPT_TIMEOUT
     - 20000
     - words in ADAPT: the specification's 20,000-word limit on tap training; a training not settled by then
       ends in FAIL, cause 3
   * - 0x0b
     - LMS
     - 0x1020
     - [7:0] update_words (32: shortest window), [12:8] settle_updates (16)
   * - 0x0c
     - LMS2
     - 0x2810
     - [7:0] blank_words (16), [13:8] main_min (40)
   * - 0x0d
     - TERM
     - 15
     - [4:0] term_init: the pads' termination code until a TERMCAL succeeds, and with skip_term
   * - 0x0e
     - TERM_TIMEOUT
     - 4000
     - words in TERMCAL (a run is 521 at settle 32, 2,751 at 255)
   * - 0x0f
     - TRIM_MAIN
     - 63
     - [5:0] main code in DAC_ON, AUTOZERO, TERMCAL and TRIM (side taps off); outside the code cap
   * - 0x10
     - STATUS
     - (ro)
     - [2:0] state, [3] fail, [5:4] cause 1..3 (0 with fail set: a termination cause, TERM_OUT), [6] trim_noflip
       (a search with no flip in its whole span),
       [7] settled, [10:8] rail (pre, post1, post2: at a rail or held at the cap), [11] chk_locked,
       [14:12] sweeps, [15] trim_converged (the trim ended on its stop rule, not on max_sweeps)
   * - 0x11
     - TRIM_OUT
     - (ro)
     - [6:0] ph1 code, [14:8] ph2 code
   * - 0x12
     - TRIM_OUT3
     - (ro)
     - [6:0] ph3 code
   * - 0x13
     - CODES
     - (ro)
     - [5:0] main code in use
   * - 0x14
     - SIDE_OUT
     - (ro)
     - [4:0] pre, [9:5] post1, [14:10] post2 in use
   * - 0x15
     - TRAIN_WORDS
     - (ro)
     - words from the start of ADAPT until settled (the settle test included)
   * - 0x16
     - CHK_ERRORS
     - (ro)
     - checker bit errors since lock
   * - 0x17
     - FB_LOST
     - (ro)
     - [7:0] feedback transfers within 3 words of the one before since ``train_start`` (saturating), [8] any
   * - 0x18
     - TERM_OUT
     - (ro)
     - [4:0] termination code on the pads, [5] term_fail, [6] term_noflip, [7] TERMCAL ran since
       ``train_start``, [10:8] cause (1: trim_fail, 2: trim time-out, 3: adaptation time-out, 4: term_fail,
       5: TERMCAL time-out)
   * - 0x19
     - POWER
     - 0x0000
     - [0] electrical idle (``idle_n`` low: tapalign stopped with both inputs of every mux low, the pads at common
       mode with no data),
       [1] power-down (``dac_en`` and ``idle_n`` low); on clearing [1] ``idle_n`` stays low for ``DAC_WORDS``
       words while the DACs settle. The state and every code are kept; a power-down during training leaves its
       loops without a signal (their time-outs then latch FAIL)
