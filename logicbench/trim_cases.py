"""cocotb cases for rtl/trim_loop.sv (toplevel trim_loop): the loop closed around the sense-path model."""
import os
import time
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, First, FallingEdge, ReadOnly, RisingEdge, Timer

from logicbench.runner import read_int
from model import sense

# cases that stand as rows of the sign-off configuration write their outcome here for the logic bench
REPORT_DIR = Path(os.environ.get("LOGIC_REPORT_DIR", Path(__file__).resolve().parents[1] / "build/logic"))

PS = 1e-12
WORD_PS = 1000               # clk_word period
MV = 1e-3
# loop's share of the UI error: quantisation at 0.5 ps steps (the specification's 1.5 ps holds with mismatch)
UI_BOUND_PS = 0.7
# averager 3 x 3 ns: 32 words = 10.7 tau leaves 1.6e-3 of a step; the largest step in a search (~38 ps of
# UI difference, 29 mV) then errs by <0.05 mV = 0.06 ps, and the votes 6 and 12 words later by far less
SETTLE_WORDS = 32
MAX_SWEEPS = 6
TRIM_WORD_BUDGET = 15000      # trim plus tap training within 20,000 words
CMP_WORDS = 3 * 6            # three comparator clocks of 6 words a decision on the full span
CMP_NARROW_WORDS = 7 * 6     # seven on the narrow span
CODE_LATENCY = 2             # the code path's stage registers: a probe's codes reach the pins 3 words after it


def word_limit(settle_words):
    """Words of one run at most: the first sweep 4 searches x 8 decisions on pair and differential and x 9 on
    common, each later one 5 narrow decisions and 8 (9) full ones (a narrow search that falls back to the full
    span), each decision the settle and the code path's latency, its comparator clocks (3 on the full span, 7 on
    the narrow) and the step word; four words a target (estimate, the stages, commit) and one a sweep; and a few
    to spare."""
    full = settle_words + CODE_LATENCY + CMP_WORDS + 1
    narrow = settle_words + CODE_LATENCY + CMP_NARROW_WORDS + 1
    first = 4 * (8 + 8 + 9) * full + 12 + 1
    later = 4 * (3 * 5 * narrow + (8 + 8 + 9) * full) + 12 + 1
    return first + (MAX_SWEEPS - 1) * later + 100


TT_STEP = 38 * PS / 127       # +-19 ps over the codes
SLOW_STEP = 0.5 * PS
FAST_STEP = 24 * PS / 127     # +-12 ps


def nonuniform_tables():
    """Monotonic, about 0.3 ps a code: +-25% ripple in the step, a 0.5 ps step at the MSB, phases 5% apart."""
    i = np.arange(sense.CODES - 1)
    step = 0.3 * PS * (1 + 0.25 * np.sin(2 * np.pi * i / 37))
    step[sense.CENTRE_CODE - 1] = 0.5 * PS
    row = np.concatenate([[0.0], np.cumsum(step)])
    row -= row[sense.CENTRE_CODE]
    return np.array([row * scale for scale in (1.0, 0.95, 1.05, 1.0)])


def errors_s(ph1=0.0, ph2=0.0, ph3=0.0, ph0=0.0):
    """Clock errors in ps of ph0..ph3 (ph0 0 unless given) -> s."""
    return np.array([ph0, ph1, ph2, ph3]) * PS


def dut_codes(dut):
    return tuple(read_int(c) for c in (dut.code0, dut.code1, dut.code2, dut.code3))


# target -> 4-bit frame in slot order (bit i = slot i): ph2-ph0 0110, common 1010, differential 1100 (s0 first)
TARGET_FRAMES = {0: 0b0110, 1: 0b0101, 2: 0b0011}


def pattern_words():
    """Every valid trim word -> (target, inverted): one frame repeated 5 times, the inverted its complement."""
    words = {}
    for target, frame in TARGET_FRAMES.items():
        for inverted in (0, 1):
            f = frame ^ 0xF if inverted else frame
            words[sum(f << 4 * n for n in range(5))] = (target, inverted)
    return words


FRAME_WORDS = pattern_words()
PATTERN = {v: w for w, v in FRAME_WORDS.items()}   # (target, inverted) -> word


async def reset(dut, max_sweeps=MAX_SWEEPS):
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.abort.value = 0
    dut.cmp_bit.value = 0
    dut.init_code0.value = 64
    dut.init_code.value = 64
    dut.settle_words.value = SETTLE_WORDS
    dut.max_sweeps.value = max_sweeps
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def drive_later(dut, bit):
    """The comparator's answer reaches cmp_bit 1.5 words after its clock rose, and holds."""
    await Timer(WORD_PS * 3 // 2, unit="ps")
    dut.cmp_bit.value = int(bit)


async def watch(trigger_of, changed):
    """Sets `changed` at every firing of trigger_of(); one waiting task a signal, kept for the whole run."""
    while True:
        await trigger_of()
        changed.set()


async def trim_run(dut, clocks, path, init_code=64, settle_words=SETTLE_WORDS, abort_word=None, init_code0=None,
                   max_sweeps=MAX_SWEEPS):
    """One trim from start to done against `path`; returns the outcome and the committed codes (code0..code3)
    per sweep. init_code starts ph1..ph3, init_code0 ph0 (init_code unless given).

    Event-driven: the harness wakes on a change of a code, swap or cmp_clk (or done) and steps the averager
    over the words since the last event. The pattern only changes with swap (every search toggles it), so the
    words in between carry the last pattern; each event checks that against pat_word.
    With abort_word, returns at the first event from that word on, busy still high, with "committed".
    """
    await reset(dut, max_sweeps)
    init_code0 = init_code if init_code0 is None else init_code0
    dut.init_code0.value = init_code0
    dut.init_code.value = init_code
    dut.settle_words.value = settle_words
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0
    await ReadOnly()
    assert read_int(dut.busy) and not read_int(dut.done), "start must raise busy and clear done at once"
    t_start = get_sim_time(unit="ps")        # word 0 is the first after the start edge
    dut_words = 0                            # words stepped into the averager so far
    cmp_clocks = 0
    change_word = 0                          # word of the last change of code, pattern or swap
    rise_word = None
    state = None                             # (codes, target, inverted, swap) since change_word
    sweep_trace = []                         # committed codes after each sweep
    committed = (init_code0,) + (init_code,) * 3
    limit = word_limit(settle_words)
    timeout = Timer(limit * WORD_PS, unit="ps")   # restarts at each event: catches a loop that stalls
    # standing watchers instead of a new First over six triggers at each event: that First's tasks cost
    # a third of the module's CPU time
    changed = Event()
    watchers = [cocotb.start_soon(watch(lambda s=signal: s.value_change, changed))
                for signal in (dut.code0, dut.code1, dut.code2, dut.code3, dut.swap, dut.cmp_clk)]
    watchers.append(cocotb.start_soon(watch(lambda: RisingEdge(dut.done), changed)))
    first = True
    while True:
        if not first:
            changed.clear()                  # changes in the step just handled are in its state
            fired = await First(changed.wait(), timeout)
            assert fired is not timeout, f"no event for {limit} words"
            await ReadOnly()
        first = False
        now_word = int(get_sim_time(unit="ps") - t_start) // WORD_PS
        assert now_word <= limit, f"no done after {limit} words"
        if state is not None:                # the words since the last event carried the last state
            codes, target, inverted, _ = state
            while dut_words < now_word:
                path.step_word(PATTERN[(target, inverted)], codes)
                dut_words += 1
        if read_int(dut.done):
            break
        assert read_int(dut.busy), "busy low before done"
        word = read_int(dut.pat_word)
        assert word in FRAME_WORDS, f"word {now_word}: {word:#07x} is not a trim pattern word"
        target, inverted = FRAME_WORDS[word]
        codes = dut_codes(dut)
        swap = read_int(dut.swap)
        now = (codes, target, inverted, swap)
        if state is not None and now[1:3] != state[1:3]:
            assert swap != state[3], f"word {now_word}: pattern changed without a swap change"
        if state is not None and target != state[1]:
            # a new target starts at delta 0 from the committed codes; the loop's own registers hold them (its
            # code outputs, registered, still show the last probe for a word)
            committed = tuple(read_int(getattr(dut, f"trim{k}")) for k in range(4))
            if state[1] == 2:
                sweep_trace.append(committed)
        if now != state:
            change_word = now_word
        state = now
        if abort_word is not None and now_word >= abort_word:
            for watcher in watchers:
                watcher.cancel()
            return {"committed": committed, "word": now_word, "trace": sweep_trace,
                    "sweeps": read_int(dut.sweeps)}
        cmp_clk = read_int(dut.cmp_clk)
        if cmp_clk and rise_word is None:
            # the first clock after a change waits settle_words; the later votes come 6 words apart
            assert now_word - change_word >= settle_words, \
                f"word {now_word}: decision {now_word - change_word} words after a change"
            cocotb.start_soon(drive_later(dut, path.decide(swap)))
            cmp_clocks += 1
            rise_word = now_word
        elif not cmp_clk and rise_word is not None:
            assert now_word - rise_word == 2, f"word {now_word}: cmp_clk high {now_word - rise_word} words, not 2"
            rise_word = None
    for watcher in watchers:
        watcher.cancel()
    words = now_word
    codes = dut_codes(dut)
    sweep_trace.append(codes)
    outcome = {"codes": codes, "sweeps": read_int(dut.sweeps), "fail": read_int(dut.fail),
               "noflip": read_int(dut.noflip), "converged": read_int(dut.converged), "words": words,
               "cmp_clocks": cmp_clocks, "ui_err_ps": clocks.ui_errors_ps(codes), "trace": sweep_trace}
    # done holds, and the codes with it, until the next start
    for _ in range(4):
        await FallingEdge(dut.clk)
        assert read_int(dut.done) and not read_int(dut.busy), "done must hold after the run"
        assert dut_codes(dut) == codes
    return outcome


def record(case, outcome):
    """Outcome of a case that is a sign-off row: trim_fail, worst |UI - 50 ps| and the codes per sweep."""
    REPORT_DIR.mkdir(parents=True, exist_ok=True)
    (REPORT_DIR / f"{case}.txt").write_text(
        f"fail={outcome['fail']} ui_error_ps={outcome['ui_err_ps'].max():.4f} "
        f"first_sweep_code1={outcome['trace'][0][1]} sweeps={outcome['sweeps']}\n")


def report(dut, name, clocks, outcome):
    untrimmed = clocks.ui_errors_ps((64,) * 4).max()
    dut._log.info(f"{name}: codes {outcome['codes']} sweeps {outcome['sweeps']} fail {outcome['fail']} "
                  f"noflip {outcome['noflip']} converged {outcome['converged']} worst |UI-50| {outcome['ui_err_ps'].max():.3f} ps "
                  f"(untrimmed {untrimmed:.2f} ps) words {outcome['words']} comparator clocks {outcome['cmp_clocks']} "
                  f"per sweep {outcome['trace']}")


async def trimmed_runs(dut, runs, case=None):
    """runs: (name, clocks, path); every run must end converged, with no fail and each |UI - 50 ps| within
    the bound.
    With case, the one run's outcome is also recorded for the logic bench's row of that name."""
    Clock(dut.clk, WORD_PS, unit="ps", impl="gpi").start()   # C clock: the Python one costs most of the run
    misses = []
    started = time.perf_counter()
    total_words = 0
    for name, clocks, path in runs:
        outcome = await trim_run(dut, clocks, path)
        report(dut, name, clocks, outcome)
        if case:
            record(case, outcome)
        total_words += outcome["words"]
        if outcome["fail"] or not outcome["converged"] or outcome["ui_err_ps"].max() > UI_BOUND_PS:
            misses.append(f"{name}: fail {outcome['fail']}, converged {outcome['converged']}, "
                          f"worst {outcome['ui_err_ps'].max():.3f} ps")
    dut._log.info(f"{len(runs)} runs, {total_words} words, {time.perf_counter() - started:.1f} s wall")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def outputs_known_in_reset(dut):
    """Every output is 0/1 while rst_n is low, before any clock edge, and holds idle values after it."""
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.abort.value = 0
    dut.cmp_bit.value = 0
    await Timer(1, unit="ps")
    outputs = ["cmp_clk", "code0", "code1", "code2", "code3", "pat_word", "swap", "busy", "done", "fail", "noflip",
               "converged", "sweeps"]
    for name in outputs:
        assert getattr(dut, name).value.is_resolvable, f"{name} is {getattr(dut, name).value} in reset"
    assert read_int(dut.busy) == 0 and read_int(dut.done) == 0 and dut_codes(dut) == (64,) * 4


@cocotb.test()
async def each_phase_5ps_early_and_late(dut):
    """Case 1: ph0, ph1, ph2, ph3 in turn 5 ps early and late, tt table, offset +2 mV: all within the bound."""
    tables = sense.linear_delay_tables(TT_STEP)
    runs = []
    for phase in (0, 1, 2, 3):
        for error_ps in (-5.0, 5.0):
            clocks = sense.PhaseClocks(tables, errors_s(**{f"ph{phase}": error_ps}))
            runs.append((f"ph{phase} {error_ps:+.0f} ps", clocks, sense.SensePath(clocks, offset_v=2 * MV)))
    await trimmed_runs(dut, runs)


@cocotb.test()
async def five_ps_patterns(dut):
    """Case 2: UI1/UI2/UI3/UI0 of 55/55/45/45 and 55/45/55/45 on the non-uniform table: within the bound."""
    tables = nonuniform_tables()
    runs = []
    for name, errors in (("55/55/45/45", errors_s(5, 10, 5)), ("55/45/55/45", errors_s(5, 0, 5))):
        clocks = sense.PhaseClocks(tables, errors)
        runs.append((name, clocks, sense.SensePath(clocks, offset_v=2 * MV)))
    await trimmed_runs(dut, runs)


def needing_codes(codes, offset_mv, step=TT_STEP, noise_mv=0.0, seed=1):
    """(name, clocks, path) on a linear table of `step`: ph0..ph3 need `codes` (any reals, inside 0..127 or not)
    to put every UI at 50 ps. Only the codes' differences matter: the loop keeps the sum of all four codes."""
    tables = sense.linear_delay_tables(step)
    errors = -(np.asarray(codes, dtype=float) - sense.CENTRE_CODE) * step
    clocks = sense.PhaseClocks(tables, errors)
    name = f"needs {'/'.join(f'{c:g}' for c in codes)}, offset {offset_mv:+g} mV" + (
        f", noise {noise_mv:g} mV seed {seed}" if noise_mv else "")
    return name, clocks, sense.SensePath(clocks, offset_v=offset_mv * MV, noise_v=noise_mv * MV, seed=seed)


@cocotb.test()
async def fast_corner_clamped_first_step(dut):
    """Case 3: +-12 ps table, ph1 126 codes above ph3 (needs 64/127/64/1: the differential's whole reach, ph1 at
    the range end), offset +2 mV. The differential searches on one side of the offset pass 127: ph1 stops there
    and ph3 goes on alone. Sweep 1 puts ph1 at 127; no fail (127 is the nearest code to the need), converged
    and within the bound."""
    name, clocks, path = needing_codes((64, 127, 64, 1), 2, FAST_STEP)
    Clock(dut.clk, WORD_PS, unit="ps", impl="gpi").start()   # C clock: the Python one costs most of the run
    started = time.perf_counter()
    outcome = await trim_run(dut, clocks, path)
    report(dut, f"fast, {name}", clocks, outcome)
    record("trim_clamp_case", outcome)
    dut._log.info(f"{outcome['words']} words, {time.perf_counter() - started:.1f} s wall")
    assert outcome["trace"][0][1] == 127, f"sweep 1 should put ph1 at 127, left {outcome['trace'][0][1]}"
    assert not outcome["fail"], "a phase at the range end nearest its need must not fail the trim"
    assert outcome["converged"], "the run must end on the stop rule"
    assert outcome["ui_err_ps"].max() <= UI_BOUND_PS, f"worst {outcome['ui_err_ps'].max():.3f} ps"


@cocotb.test()
async def slow_corner_small_errors(dut):
    """Case 4: 0.5 ps steps, ph1..ph3 late by 1.84, 2.20, 1.59 ps, residual bias 0.1 mV, offset 0 (no dither
    from the offset: the hard case for quantisation). The stop (a sweep with no move, or after the second one
    with no move over 2 LSB) must leave every UI within the bound."""
    clocks = sense.PhaseClocks(sense.linear_delay_tables(SLOW_STEP), errors_s(1.84, 2.20, 1.59))
    await trimmed_runs(dut, [("slow, 1.84/2.20/1.59 ps late", clocks, sense.SensePath(clocks, bias_v=0.1 * MV))],
                       case="trim_stop_case")


@cocotb.test()
async def noise_codes_near_range_end(dut):
    """Case 5: 0.5 mV rms per decision, offset +2 mV, tt table, true codes 76/1/52/64 (ph0..ph3; ph2 24 codes
    early against ph0, code0 + code2 the start's 128): a code 1 is not at a range end, so no fail, and within
    the bound. The offset puts two of each differential flip 2.2 steps lower, ph1 below code 0, where the
    search goes on through ph3."""
    tables = sense.linear_delay_tables(TT_STEP)
    clocks = sense.PhaseClocks(tables, sense.clock_errors_for_codes(tables, (76, 1, 52, 64)))
    path = sense.SensePath(clocks, offset_v=2 * MV, noise_v=0.5 * MV, seed=5)
    await trimmed_runs(dut, [("noise 0.5 mV, true codes 76/1/52/64", clocks, path)])


@cocotb.test()
async def pulse_width_distortion(dut):
    """Case 6: w = +1 ps and -1 ps with ph1 +5 ps and ph3 -5 ps: the inverted pattern cancels the w term."""
    tables = sense.linear_delay_tables(TT_STEP)
    clocks = sense.PhaseClocks(tables, errors_s(5, 0, -5))
    runs = [(f"w {w:+.0f} ps", clocks, sense.SensePath(clocks, pwd_s=w * PS, offset_v=2 * MV)) for w in (1, -1)]
    await trimmed_runs(dut, runs)


@cocotb.test()
async def error_beyond_range_fails(dut):
    """Case 7: ph2 40 ps late against ph0 on the +-19 ps table can't be trimmed: the pair moves each 20 ps, past
    the 19 ps either reaches (ph2 needs code -3, ph0 131): done with fail = 1."""
    clocks = sense.PhaseClocks(sense.linear_delay_tables(TT_STEP), errors_s(0, 40, 0))
    Clock(dut.clk, WORD_PS, unit="ps", impl="gpi").start()   # C clock: the Python one costs most of the run
    started = time.perf_counter()
    outcome = await trim_run(dut, clocks, sense.SensePath(clocks, offset_v=2 * MV))
    report(dut, "ph2 - ph0 +40 ps on +-19 ps", clocks, outcome)
    ends = [c for c in outcome["codes"] if c in (0, 127)]
    dut._log.info(f"sub-rules: noflip {outcome['noflip']}, codes at a range end {ends}; "
                  f"{outcome['words']} words, {time.perf_counter() - started:.1f} s wall")
    assert outcome["fail"] == 1, "an error beyond the trim range must set fail"
    assert outcome["noflip"] or ends, "fail must come from a sub-rule"


@cocotb.test()
async def offset_both_signs(dut):
    """Case 8: offset -2 mV then +2 mV with ph1 +5, ph2 -5, ph3 +5 ps: swapping cancels it either way."""
    tables = sense.linear_delay_tables(TT_STEP)
    clocks = sense.PhaseClocks(tables, errors_s(5, -5, 5))
    runs = [(f"offset {off:+.0f} mV", clocks, sense.SensePath(clocks, offset_v=off * MV)) for off in (-2, 2)]
    await trimmed_runs(dut, runs)


@cocotb.test()
async def range_end_just_inside(dut):
    """Case 9: two phases needing codes 126.4-126.6 apart (pair: ph2 against ph0, differential: ph1 against ph3,
    just inside the 127 either reaches), with the offset pushing two of the searches past that end (the partner
    goes on, so no search clips): no fail, converged and within the bound."""
    await trimmed_runs(dut, [needing_codes((64, 0.6, 64, 127), 2), needing_codes((64, 126.6, 64, 0), 0),
                             needing_codes((0.6, 64, 127, 64), -2), needing_codes((126.4, 64, 0, 64), 2)])


@cocotb.test()
async def range_end_just_outside_fails(dut):
    """Case 10: needs 3.4 codes (1 ps) past what the trim reaches, offset pushing two searches back inside:
    ph1 130.4 codes below ph3 (differential), ph0 130.4 above ph2 (pair), and ph1 and ph3 together 130.4 codes
    each above ph0 and ph2 (an I/Q skew past common's reach, every phase at a range end): done with fail = 1 in
    each."""
    Clock(dut.clk, WORD_PS, unit="ps", impl="gpi").start()   # C clock: the Python one costs most of the run
    missed = []
    for name, clocks, path in (needing_codes((64, -3.4, 64, 127), 2), needing_codes((130.4, 64, 0, 64), -2),
                               needing_codes((-1.7, 128.7, -1.7, 128.7), 2)):
        outcome = await trim_run(dut, clocks, path)
        report(dut, name, clocks, outcome)
        if not outcome["fail"]:
            missed.append(f"{name}: no fail at codes {outcome['codes']}, worst "
                          f"{outcome['ui_err_ps'].max():.3f} ps")
    assert not missed, "; ".join(missed)


@cocotb.test()
async def slow_table_offset_converges(dut):
    """Slow table (0.5 ps a code), UIs 55/55/45/45, offset +2 mV: converged within 15,000 words, no fail,
    within the bound."""
    clocks = sense.PhaseClocks(sense.linear_delay_tables(SLOW_STEP), errors_s(5, 10, 5))
    Clock(dut.clk, WORD_PS, unit="ps", impl="gpi").start()   # C clock: the Python one costs most of the run
    outcome = await trim_run(dut, clocks, sense.SensePath(clocks, offset_v=2 * MV))
    report(dut, "slow, 55/55/45/45, offset +2 mV", clocks, outcome)
    missed = []
    if outcome["fail"] or not outcome["converged"]:
        missed.append(f"fail {outcome['fail']}, converged {outcome['converged']}")
    if outcome["words"] > TRIM_WORD_BUDGET:
        missed.append(f"{outcome['words']} words, budget {TRIM_WORD_BUDGET}")
    if outcome["ui_err_ps"].max() > UI_BOUND_PS:
        missed.append(f"worst {outcome['ui_err_ps'].max():.3f} ps")
    assert not missed, "; ".join(missed)


@cocotb.test()
async def slow_table_noise_converges(dut):
    """Slow table, UIs 55/55/45/45, offset +2 mV, 0.3 mV rms per decision, equal tables and ph1..ph3 steps
    5% apart: still ends converged (a sweep after the second with no move over 2 LSB at most), within 15,000
    words and within the bound."""
    Clock(dut.clk, WORD_PS, unit="ps", impl="gpi").start()   # C clock: the Python one costs most of the run
    missed = []
    equal = sense.linear_delay_tables(SLOW_STEP)
    apart = equal * np.array([1.0, 0.95, 1.05, 1.0])[:, None]
    for name, tables, seed in (("equal", equal, 3), ("equal", equal, 4), ("5% apart", apart, 3),
                               ("5% apart", apart, 4)):
        clocks = sense.PhaseClocks(tables, errors_s(5, 10, 5))
        path = sense.SensePath(clocks, offset_v=2 * MV, noise_v=0.3 * MV, seed=seed)
        outcome = await trim_run(dut, clocks, path)
        report(dut, f"slow, steps {name}, noise 0.3 mV, seed {seed}", clocks, outcome)
        if outcome["fail"] or not outcome["converged"] or outcome["words"] > TRIM_WORD_BUDGET \
                or outcome["ui_err_ps"].max() > UI_BOUND_PS:
            missed.append(f"seed {seed}: fail {outcome['fail']}, converged {outcome['converged']}, "
                          f"{outcome['words']} words, worst {outcome['ui_err_ps'].max():.3f} ps")
    assert not missed, "; ".join(missed)


async def rising_checked(dut, held, sweeps, words, codes_from=0):
    """`words` rising edges with the loop stopped: busy low, pattern zero, cmp_clk and swap low, the codes
    `held` from edge codes_from on (the code outputs are registered: a word behind), sweeps and flags as they
    were. Returns the faults seen."""
    faults = []
    for n in range(words):
        await RisingEdge(dut.clk)
        await ReadOnly()
        codes = dut_codes(dut) if n >= codes_from else held
        found = {"busy": read_int(dut.busy), "pat_word": read_int(dut.pat_word), "cmp_clk": read_int(dut.cmp_clk),
                 "swap": read_int(dut.swap), "done": read_int(dut.done), "fail": read_int(dut.fail),
                 "noflip": read_int(dut.noflip), "converged": read_int(dut.converged), "sweeps": read_int(dut.sweeps)}
        wanted = {"busy": 0, "pat_word": 0, "cmp_clk": 0, "swap": 0, "done": 0, "fail": 0, "noflip": 0, "converged": 0,
                  "sweeps": sweeps}
        if codes != held or found != wanted:
            faults.append(f"edge {n}: codes {codes} (held {held}), {found}")
        await FallingEdge(dut.clk)
    return faults


@cocotb.test()
async def abort_holds_codes(dut):
    """abort high during a search (sweep 1 in the common target, ph0 started apart from ph1..ph3; sweep 2): from
    the next edge busy low, pattern zero, cmp_clk low, from the edge after it the committed codes held (init codes where none was
    committed), sweeps and flags held; a start while abort is high is ignored, and the loop stays stopped when
    abort falls."""
    tables = sense.linear_delay_tables(TT_STEP)
    clocks = sense.PhaseClocks(tables, errors_s(5, -5, 5))
    Clock(dut.clk, WORD_PS, unit="ps", impl="gpi").start()   # C clock: the Python one costs most of the run
    faults = []
    for abort_word, init_code0, init_code, want_sweeps in ((2500, 66, 60, 0), (6000, 64, 64, 1)):
        state = await trim_run(dut, clocks, sense.SensePath(clocks, offset_v=2 * MV), init_code=init_code,
                               abort_word=abort_word, init_code0=init_code0)
        await FallingEdge(dut.clk)
        held = state["committed"]
        if want_sweeps == 0 and (held[1], held[3]) != (init_code, init_code):
            faults.append(f"sweep 1, common target: ph1 and ph3 should still be at {init_code}, are {held}")
        if want_sweeps == 0 and held[0] + held[2] != init_code0 + init_code:
            faults.append(f"sweep 1: the pair moved code0 + code2 from {init_code0 + init_code}: {held}")
        if read_int(dut.sweeps) != want_sweeps or not read_int(dut.busy):
            faults.append(f"abort at word {state['word']}: sweeps {read_int(dut.sweeps)}, busy {read_int(dut.busy)}")
        dut.abort.value = 1
        faults += await rising_checked(dut, held, want_sweeps, 50, codes_from=1)
        dut.start.value = 1                                 # ignored while abort is high
        faults += await rising_checked(dut, held, want_sweeps, 1)
        dut.start.value = 0
        faults += await rising_checked(dut, held, want_sweeps, 50)
        dut.abort.value = 0
        faults += await rising_checked(dut, held, want_sweeps, 50)
        dut._log.info(f"abort at word {state['word']} (init {init_code0}/{init_code}): codes held {held}, "
                      f"sweeps {want_sweeps}")
    assert not faults, "; ".join(faults[:4])


@cocotb.test()
async def noise_ends_on_small_move_rule(dut):
    """Slow table, ph1 5.25 ps late, ph2 10 and ph3 5 (ph1 + ph3 need half a code off the grid: the noise decides
    between two codes of common), offset +2 mV, 1 mV rms per decision: moves of a code or two go on sweep after
    sweep, and a sweep after the second with none over 2 LSB ends the run converged, within 15,000 words and
    within the bound. At least one seed must end on that rule (its last sweep moved a code). On the grid (5/10/5
    ps) every seed ends in two sweeps with no move, and the case tests nothing."""
    Clock(dut.clk, WORD_PS, unit="ps", impl="gpi").start()   # C clock: the Python one costs most of the run
    clocks = sense.PhaseClocks(sense.linear_delay_tables(SLOW_STEP), errors_s(5.25, 10, 5))
    missed = []
    on_rule = 0
    for seed in range(1, 7):
        path = sense.SensePath(clocks, offset_v=2 * MV, noise_v=1.0 * MV, seed=seed)
        outcome = await trim_run(dut, clocks, path)
        report(dut, f"slow, noise 1 mV, seed {seed}", clocks, outcome)
        # trace: the codes after each sweep, then the codes at done
        trace = outcome["trace"]
        last_move = max(abs(a - b) for a, b in zip(trace[-2], trace[-3])) if len(trace) >= 3 else 0
        on_rule += outcome["converged"] and outcome["sweeps"] >= 3 and 1 <= last_move <= 2
        if outcome["fail"] or not outcome["converged"] or outcome["words"] > TRIM_WORD_BUDGET \
                or outcome["ui_err_ps"].max() > UI_BOUND_PS:
            missed.append(f"seed {seed}: fail {outcome['fail']}, converged {outcome['converged']}, "
                          f"{outcome['words']} words, worst {outcome['ui_err_ps'].max():.3f} ps")
    dut._log.info(f"{on_rule} of 6 seeds ended on the 2 LSB rule")
    if not on_rule:
        missed.append("no seed ended on the 2 LSB rule: the case does not test it")
    assert not missed, "; ".join(missed)


@cocotb.test()
async def fast_ph2_12ps_late_shared(dut):
    """+-12 ps table, UIs 55/57/43/45 (55/55/45/45 with ph2 2 ps later: ph2 12 ps late against ph0), offset
    +2 mV. ph2 alone would need 12 ps, its whole reach; the pair moves ph0 and ph2 about 6 ps each. No fail,
    converged, within the bound, and code0 and code2 each within 8 ps of their start."""
    tables = sense.linear_delay_tables(FAST_STEP)
    clocks = sense.PhaseClocks(tables, errors_s(5, 12, 5))
    Clock(dut.clk, WORD_PS, unit="ps", impl="gpi").start()   # C clock: the Python one costs most of the run
    outcome = await trim_run(dut, clocks, sense.SensePath(clocks, offset_v=2 * MV))
    report(dut, "fast, 55/57/43/45, offset +2 mV", clocks, outcome)
    moves_ps = [(tables[k][outcome["codes"][k]] - tables[k][sense.CENTRE_CODE]) / PS for k in (0, 2)]
    dut._log.info(f"ph0 moved {moves_ps[0]:+.2f} ps, ph2 {moves_ps[1]:+.2f} ps")
    missed = []
    if outcome["fail"] or not outcome["converged"]:
        missed.append(f"fail {outcome['fail']}, converged {outcome['converged']}")
    if outcome["ui_err_ps"].max() > UI_BOUND_PS:
        missed.append(f"worst {outcome['ui_err_ps'].max():.3f} ps")
    if max(abs(m) for m in moves_ps) > 8.0:
        missed.append(f"ph0 moved {moves_ps[0]:+.2f} ps, ph2 {moves_ps[1]:+.2f} ps: over 8 ps")
    assert not missed, "; ".join(missed)


@cocotb.test()
async def iq_skew_within_range(dut):
    """+-12 ps table (fast), ph1 and ph3 together 10.5 and 20 ps late and early against ph0 and ph2, offset +-2 mV:
    common moves all four phases half the skew each (10 ps at 20 ps, inside each phase's 12 ps), so no fail,
    converged and within the bound. With common on ph1 and ph3 alone a skew past one phase's reach failed."""
    runs = []
    for skew_ps, offset_mv in ((10.5, 2), (-10.5, -2), (20, -2), (-20, 2)):
        clocks = sense.PhaseClocks(sense.linear_delay_tables(FAST_STEP), errors_s(skew_ps, 0, skew_ps))
        runs.append((f"fast, I/Q skew {skew_ps:+g} ps, offset {offset_mv:+d} mV", clocks,
                     sense.SensePath(clocks, offset_v=offset_mv * MV)))
    await trimmed_runs(dut, runs)


@cocotb.test()
async def no_false_fail_within_range(dut):
    """+-12 ps table (fast), clock errors that each phase's 10 ps (the specification's range) corrects about the
    best common delay, offset +-2 mV, and 1 mV rms per decision: ph2 20 ps late on ph0 with ph1 20 ps late on
    ph3; ph1 alone 20 ps late (the others move 10 ps, ph1 10 ps: the loop keeps the codes' sum, so the transfers
    at ph1's range end carry the rest); ph0 alone 20 ps early. No fail, converged and within the bound."""
    runs = []
    for errors, offset_mv, noise_mv in (((-10, 10, 10, -10), 2, 0), ((-10, 10, 10, -10), -2, 1.0),
                                        ((0, 20, 0, 0), 2, 0), ((0, 20, 0, 0), -2, 1.0), ((-20, 0, 0, 0), 2, 1.0)):
        ph0, ph1, ph2, ph3 = errors
        clocks = sense.PhaseClocks(sense.linear_delay_tables(FAST_STEP), errors_s(ph1, ph2, ph3, ph0=ph0))
        runs.append((f"fast, errors {'/'.join(map(str, errors))} ps, offset {offset_mv:+d} mV, noise {noise_mv:g} mV",
                     clocks, sense.SensePath(clocks, offset_v=offset_mv * MV, noise_v=noise_mv * MV, seed=7)))
    await trimmed_runs(dut, runs)


@cocotb.test()
async def unconverged_stop_fails(dut):
    """max_sweeps 1 with UIs 55/55/45/45: sweep 1 moves the codes, so the cap ends the run still moving: done with
    converged 0 and fail 1; the same run with the cap at 6 ends converged, no fail."""
    clocks = sense.PhaseClocks(sense.linear_delay_tables(TT_STEP), errors_s(5, 10, 5))
    Clock(dut.clk, WORD_PS, unit="ps", impl="gpi").start()   # C clock: the Python one costs most of the run
    missed = []
    for cap, want_fail in ((1, 1), (MAX_SWEEPS, 0)):
        outcome = await trim_run(dut, clocks, sense.SensePath(clocks, offset_v=2 * MV), max_sweeps=cap)
        report(dut, f"max_sweeps {cap}", clocks, outcome)
        if outcome["fail"] != want_fail or outcome["converged"] != 1 - want_fail:
            missed.append(f"max_sweeps {cap}: fail {outcome['fail']}, converged {outcome['converged']}, "
                          f"want fail {want_fail}")
    assert not missed, "; ".join(missed)
