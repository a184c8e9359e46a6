"""cocotb cases of ss_lms closed round the corner model's link (corner.BlockLink) on the ideal channels of
model/link.py and the far end of model/farend.py: training on the long and short channels, every feedback phase
and a sparser rate, a stuck error sign, post1 at its rail, training into the code cap, outputs known through
reset, uncorrelated feedback, flipped error signs, far starts.
The channel responses come from the npz named by LINK_RESPONSES (written by benches/characterise.py)."""
import os
import time

import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, Timer

from logicbench.runner import drive_bus
from model import corner, farend, link
from txslice import measure, slice as txslice_constants
from txslice.slice import LSB, WORD_BITS

WORD_PS = 1000
LIMIT_WORDS = 20_000          # the specification's limit on tap training
TIMEOUT_WORDS = 20_000        # ADAPT's time-out (doc/logic.rst): the limit; not settled by then is FAIL
DATA_PRBS = (15, 0x1d3)
START_CODES = {"pre": 0, "main": 60, "post1": 0, "post2": 0}
REGISTERS = {"update_words": 32, "blank_words": 16, "settle_updates": 16, "main_min": 40}   # reset values
CODE_BOUND_LSB = 2            # per tap, trained against best peak-distortion codes (see check_codes)
EYE_LOSS_BOUND = 0.10         # trained eye within 10% of the eye at the best peak-distortion codes
LONG_EYE_LOSS_BOUND = 0.05    # long channel: its optimum is flat (post2 3 and 5 within 1%), so bound the eye
SPARSE_FEEDBACK_WORDS = 6     # a sample every 6 words: slower than the handshake's 4, and not a divisor of 32
SHORT_EYE_LIMIT_V = 0.100     # the specification's short-channel eye height, model
OUTPUTS = ("code_main", "code_pre", "code_post1", "code_post2", "settled", "words", "rail")
CODE_CAP = txslice_constants.code_cap()   # 2 main + 2 post1 + pre + post2, 50 uA units, from the RTL


def load(name):
    path = os.environ.get("LINK_RESPONSES")
    assert path, "LINK_RESPONSES is not set: run benches/characterise.py and point it at the npz"
    return link.load_channel(path, name)


def codes_of(dut):
    return {"pre": int(dut.code_pre.value), "main": int(dut.code_main.value),
            "post1": int(dut.code_post1.value), "post2": int(dut.code_post2.value)}


def show(codes):
    return f"pre {codes['pre']} main {codes['main']} post1 {codes['post1']} post2 {codes['post2']}"


def drive_idle(dut):
    dut.start.value = 0
    dut.run.value = 0
    dut.fb_valid.value = 0
    drive_bus(dut, farend.QUIET)
    dut.init_main.value = START_CODES["main"]
    dut.init_pre.value = START_CODES["pre"]
    dut.init_post1.value = START_CODES["post1"]
    dut.init_post2.value = START_CODES["post2"]
    for name, value in REGISTERS.items():
        getattr(dut, name).value = value


async def reset(dut):
    drive_idle(dut)
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.clk, WORD_PS, unit="ps").start())
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def halt(dut):
    """Feedback off and adaptation stopped, one word for the outputs to settle."""
    dut.fb_valid.value = 0
    dut.run.value = 0
    await FallingEdge(dut.clk)


async def train(dut, channel, n_words=TIMEOUT_WORDS, stuck_err=None, main_min=REGISTERS["main_min"],
                feedback_words=farend.FEEDBACK_WORDS, feedback_phase=0, start=None, flip=0.0, flip_seed=1):
    """Start (from `start` codes, else START_CODES), then run the loop word by word: the codes in force go
    through the link model, the far end's feedback (every feedback_words words, first in word feedback_phase)
    is pulsed on fb_valid, a share `flip` of its error signs inverted at random. Stops when settled or after
    n_words. Returns a summary."""
    codes0 = start or START_CODES
    for tap in ("pre", "main", "post1", "post2"):
        getattr(dut, f"init_{tap}").value = codes0[tap]
    bits = measure.prbs(DATA_PRBS[0], n_words * WORD_BITS, DATA_PRBS[1]).reshape(n_words, WORD_BITS)
    line = corner.BlockLink(link.kernels(channel), n_words, from_rest=True)
    far = farend.FarEnd(feedback_words=feedback_words, phase=feedback_phase, flip=flip, flip_seed=flip_seed,
                        stuck_err=stuck_err)
    dut.main_min.value = main_min
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    dut.run.value = 1
    trace, lowest_main = [], 63
    wall = time.perf_counter()
    sent = 0
    for w in range(n_words):
        codes = codes_of(dut)
        lowest_main = min(lowest_main, codes["main"])
        if not trace or trace[-1][1] != codes:
            trace.append((w, codes))
        feedback = far.word(line.word(bits[w], codes))
        sent += 1
        if feedback is None:
            dut.fb_valid.value = 0
        else:
            dut.fb_valid.value = 1
            drive_bus(dut, feedback)
        await FallingEdge(dut.clk)
        if int(dut.settled.value):
            break
    await halt(dut)
    final = codes_of(dut)
    result = {"settled": bool(int(dut.settled.value)), "words": int(dut.words.value), "codes": final,
              "rail": int(dut.rail.value), "trace": trace, "lowest_main": min(lowest_main, final["main"]),
              "sent": sent, "wall_s": time.perf_counter() - wall}
    dut._log.info(f"{'settled' if result['settled'] else 'not settled'} after {result['words']} words "
                  f"({sent} words simulated, {result['wall_s']:.1f} s wall): {show(final)}, "
                  f"rail {result['rail']:03b} {{post2, post1, pre}}")
    for w, codes in trace[:: max(1, len(trace) // 12)]:
        dut._log.info(f"  word {w:6d}: {show(codes)}")
    return result


def check_codes(dut, channel, result):
    """Trained codes against the best peak-distortion codes of the same model at the trained main code."""
    trained = result["codes"]
    best, best_pd = link.best_codes(channel, trained["main"])
    zero_forcing = link.zero_forcing_codes(channel, trained["main"])
    eye_trained = link.eye_height(channel, trained)
    eye_best = link.eye_height(channel, best)
    dut._log.info(f"trained codes      {show(trained)}: model eye {eye_trained * 1e3:.1f} mV, "
                  f"peak-distortion eye {link.peak_distortion_eye(channel, trained) * 1e3:.1f} mV")
    dut._log.info(f"best peak-dist.    {show(best)}: model eye {eye_best * 1e3:.1f} mV, "
                  f"peak-distortion eye {best_pd * 1e3:.1f} mV")
    dut._log.info(f"zero-forcing       {show(zero_forcing)}")
    assert eye_trained > 0, f"eye closed at the trained codes: {eye_trained * 1e3:.1f} mV"
    # the settle rule lets a code sit 1 LSB from where the loop's votes balance, and that balance point may
    # lie 1 LSB from the peak-distortion optimum: 2 LSB a tap
    off = {tap: abs(trained[tap] - best[tap]) for tap in ("pre", "post1", "post2")}
    # a trained eye more than 10% below the best codes' would cost more than the code bound suggests
    eye_ok = eye_trained >= (1 - EYE_LOSS_BOUND) * eye_best
    assert all(d <= CODE_BOUND_LSB for d in off.values()) and eye_ok, (
        f"trained codes off the best by {off} LSB (bound {CODE_BOUND_LSB}); eye {eye_trained * 1e3:.1f} "
        f"against {eye_best * 1e3:.1f} mV (bound {EYE_LOSS_BOUND:.0%} below)")
    return eye_trained


@cocotb.test()
async def long_channel_trains(dut):
    """Long channel, both aggressors, from pre 0 post1 0 post2 0 main 60: settled within 20,000 words."""
    channel = load("long")
    await reset(dut)
    result = await train(dut, channel)
    assert result["settled"], f"not settled in {TIMEOUT_WORDS} words"
    assert result["words"] <= LIMIT_WORDS, f"settled after {result['words']} words, limit {LIMIT_WORDS}"
    check_codes(dut, channel, result)


@cocotb.test()
async def long_channel_trained_eye(dut):
    """Long channel as long_channel_trains, bounded on what the codes give: settled within 20,000 words and
    the model eye within 5% of the eye at the best peak-distortion codes."""
    channel = load("long")
    await reset(dut)
    result = await train(dut, channel)
    assert result["settled"], f"not settled in {TIMEOUT_WORDS} words"
    assert result["words"] <= LIMIT_WORDS, f"settled after {result['words']} words, limit {LIMIT_WORDS}"
    best, _ = link.best_codes(channel, result["codes"]["main"])
    eye_trained, eye_best = link.eye_height(channel, result["codes"]), link.eye_height(channel, best)
    dut._log.info(f"trained {show(result['codes'])}: model eye {eye_trained * 1e3:.1f} mV; best peak-dist. "
                  f"{show(best)}: {eye_best * 1e3:.1f} mV")
    assert eye_trained >= (1 - LONG_EYE_LOSS_BOUND) * eye_best > 0, (
        f"model eye {eye_trained * 1e3:.1f} mV at the trained codes, {eye_best * 1e3:.1f} mV at the best "
        f"(bound {LONG_EYE_LOSS_BOUND:.0%} below)")


@cocotb.test()
async def every_feedback_phase_trains(dut):
    """Long channel with the far end's feedback in each of the 4 word phases of its 4-word rate, then every
    6 words: each run settles within 20,000 words with a model eye within 10% of the best peak-distortion
    codes' (a window that gives one phase fewer samples must not settle it untrained)."""
    channel = load("long")
    runs = [(farend.FEEDBACK_WORDS, phase) for phase in range(farend.FEEDBACK_WORDS)]
    runs += [(SPARSE_FEEDBACK_WORDS, 0), (SPARSE_FEEDBACK_WORDS, 3)]
    await reset(dut)
    misses = []
    for rate, phase in runs:
        result = await train(dut, channel, feedback_words=rate, feedback_phase=phase)
        best, _ = link.best_codes(channel, result["codes"]["main"])
        eye_trained, eye_best = link.eye_height(channel, result["codes"]), link.eye_height(channel, best)
        line = (f"feedback every {rate} words, phase {phase}: {'settled' if result['settled'] else 'not settled'}"
                f" after {result['words']} words at {show(result['codes'])}, model eye {eye_trained * 1e3:.1f} mV"
                f" (best codes {eye_best * 1e3:.1f} mV)")
        dut._log.info(line)
        if not (result["settled"] and result["words"] <= LIMIT_WORDS
                and eye_trained >= (1 - EYE_LOSS_BOUND) * eye_best > 0):
            misses.append(line)
    assert not misses, "; ".join(misses)


@cocotb.test()
async def short_channel_trains(dut):
    """Short channel, its own codes: settled within 20,000 words, model eye at least 100 mV."""
    channel = load("short")
    await reset(dut)
    result = await train(dut, channel)
    assert result["settled"], f"not settled in {TIMEOUT_WORDS} words"
    assert result["words"] <= LIMIT_WORDS, f"settled after {result['words']} words, limit {LIMIT_WORDS}"
    eye = link.eye_height(channel, result["codes"])
    assert eye >= SHORT_EYE_LIMIT_V, f"short-channel model eye {eye * 1e3:.1f} mV, limit 100 mV"
    check_codes(dut, channel, result)


@cocotb.test()
async def stuck_error_sign_never_trains(dut):
    """The error sign stuck at 1 on the long channel: never settled, so ADAPT times out at its 20,000 words (FAIL):
    the training never reads as settled within the limit."""
    channel = load("long")
    await reset(dut)
    result = await train(dut, channel, stuck_err=1)
    assert not result["settled"], (f"a stuck error sign read as settled after {result['words']} words at "
                                   f"{show(result['codes'])}, rail {result['rail']:03b}")
    assert result["words"] == TIMEOUT_WORDS, f"words {result['words']}, expected {TIMEOUT_WORDS}"


def post1_hungry_channel(channel, gain=1.4):
    """The long channel with its post-cursor from one UI after the cursor scaled by gain: post1 then wants
    about 37 codes at main 60, past its 31."""
    victim = channel.victim.copy()
    victim[channel.cursor_index + link.OVERSAMPLE:] *= gain
    scaled = link.Channel(victim, channel.aggressors, channel.dt_s)
    assert scaled.cursor_index == channel.cursor_index
    return scaled


@cocotb.test()
async def post1_at_rail_steps_main(dut):
    """post1 wants more than 31: main steps down from 60 and never below main_min (40, then 56)."""
    channel = post1_hungry_channel(load("long"))
    wanted = link.zero_forcing_currents(channel, START_CODES["main"])["post1"] / LSB["post1"]
    dut._log.info(f"zero-forcing post1 at main 60: {wanted:.1f} codes")
    assert wanted > 31
    await reset(dut)
    free = await train(dut, channel, main_min=40)
    assert free["lowest_main"] < START_CODES["main"], "main never stepped down"
    assert free["lowest_main"] >= 40, f"main went to {free['lowest_main']}, below main_min 40"
    assert free["codes"]["post1"] >= 30, f"post1 left its rail: {free['codes']['post1']}"
    dut._log.info(f"main_min 40: model eye {link.eye_height(channel, free['codes']) * 1e3:.1f} mV")
    floor = await train(dut, channel, main_min=56)
    assert floor["lowest_main"] == 56, f"main stopped at {floor['lowest_main']}, main_min 56"
    # main at its floor and post1 still pushing at 31: a settled loop must flag post1 at its rail
    assert not floor["settled"] or floor["rail"] & 0b010, "settled with post1 held at 31 but its rail bit clear"
    dut._log.info(f"main_min 56: model eye {link.eye_height(channel, floor['codes']) * 1e3:.1f} mV")


def code_sum(codes):
    return 2 * codes["main"] + 2 * codes["post1"] + codes["pre"] + codes["post2"]


@cocotb.test()
async def training_into_the_code_cap(dut):
    """Feedback whose error sign agrees with d_k+1, d_k-1 and d_k-2 on every bit: every side tap votes up
    every window and they climb together from 0/60/0/0 (+4 a window), main first rising to 63 (3 windows);
    from 21/63/21/21 (sum 210) an update would pass 213, so its up-steps drop and main gives way a code. The
    side taps then climb on against main to their rails: 31/40/31/31 (sum 204), main at main_min 40. The sum
    never passes 213 on any word, the codes settle there, and every tap's rail bit reads the pushes."""
    await reset(dut)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    dut.run.value = 1
    highest, over = 0, []
    for w in range(TIMEOUT_WORDS):
        codes = codes_of(dut)
        highest = max(highest, code_sum(codes))
        if code_sum(codes) > CODE_CAP:
            over.append((w, codes))
        if w % farend.FEEDBACK_WORDS == 0:
            n = farend.FEEDBACK_WORDS * farend.COUNTED_BITS
            dut.fb_valid.value = 1                   # every sign seen: the settle rule can pass
            drive_bus(dut, farend.Feedback(n, n, n, n, 0b1111))
        else:
            dut.fb_valid.value = 0
        await FallingEdge(dut.clk)
        if int(dut.settled.value):
            break
    await halt(dut)
    final, rail = codes_of(dut), int(dut.rail.value)
    dut._log.info(f"{'settled' if int(dut.settled.value) else 'not settled'} after {int(dut.words.value)} words "
                  f"at {show(final)} (sum {code_sum(final)}, highest {highest}), rail {rail:03b}")
    assert not over, f"code sum past {CODE_CAP} on {len(over)} words, first {over[:3]}"
    assert int(dut.settled.value), f"not settled in {TIMEOUT_WORDS} words at the cap"
    assert final == {"pre": 31, "main": 40, "post1": 31, "post2": 31}, f"settled at {show(final)}"
    assert rail == 0b111, f"rail {rail:03b}: every tap's up-step was dropped at the cap"


def cap_hungry_channel(channel, gains=(1.6, 1.15, 2.3)):
    """The long channel with its pre-cursor, post1 and later post-cursors scaled by gains: zero forcing then
    wants 27/60/22/29 (sum 220), past the cap with post1 off its rail."""
    c, n = channel.cursor_index, link.OVERSAMPLE
    victim = channel.victim.copy()
    victim[:c - n // 2] *= gains[0]
    victim[c + n // 2:c + 3 * n // 2] *= gains[1]
    victim[c + 3 * n // 2:] *= gains[2]
    scaled = link.Channel(victim, channel.aggressors, channel.dt_s)
    assert scaled.cursor_index == c
    return scaled


@cocotb.test()
async def cap_hungry_channel_trains_at_the_cap(dut):
    """A channel whose zero-forcing codes pass the cap: the sum never passes 213 on any word; main gives way
    (below its start of 60) while the side taps' up-steps meet the cap, so the codes settle within 20,000 words
    within one update of the cap (sum 207 or more: 4 units of side steps and main's 2; a rail bit set), and the
    model eye is within 10% of the eye at the best peak-distortion codes at the same main."""
    channel = cap_hungry_channel(load("long"))
    wanted = link.zero_forcing_codes(channel, START_CODES["main"])
    dut._log.info(f"zero-forcing at main 60: {show(wanted)} (sum {code_sum(wanted)})")
    assert code_sum(wanted) > CODE_CAP
    await reset(dut)
    result = await train(dut, channel)
    over = [(w, codes) for w, codes in result["trace"] if code_sum(codes) > CODE_CAP]   # the trace holds every change
    final = result["codes"]
    best, _ = link.best_codes(channel, final["main"])
    eye_trained, eye_best = link.eye_height(channel, final), link.eye_height(channel, best)
    dut._log.info(f"trained {show(final)} (sum {code_sum(final)}): model eye {eye_trained * 1e3:.1f} mV; best "
                  f"peak-dist. {show(best)} (sum {code_sum(best)}): {eye_best * 1e3:.1f} mV")
    assert not over, f"code sum past {CODE_CAP} from word {over[0][0]}: {show(over[0][1])}"
    assert result["settled"] and result["words"] <= LIMIT_WORDS, f"settled {result['settled']} after {result['words']} words"
    assert final["main"] < START_CODES["main"], f"main did not give way at the cap: {show(final)}"
    assert code_sum(final) >= CODE_CAP - 6 and result["rail"], f"not held at the cap: {show(final)}, rail {result['rail']:03b}"
    assert eye_trained >= (1 - EYE_LOSS_BOUND) * eye_best > 0, (
        f"model eye {eye_trained * 1e3:.1f} mV, {eye_best * 1e3:.1f} mV at the best codes")


def unknown(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


@cocotb.test()
async def outputs_known_through_reset(dut):
    """Every output known while rst_n is low (inputs and clock still undriven) and each word after release."""
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    assert not unknown(dut), f"unknown in reset with inputs undriven: {unknown(dut)}"
    drive_idle(dut)
    cocotb.start_soon(Clock(dut.clk, WORD_PS, unit="ps").start())
    for _ in range(4):
        await FallingEdge(dut.clk)
        assert not unknown(dut), f"unknown in reset: {unknown(dut)}"
    dut.rst_n.value = 1
    rng = np.random.default_rng(7)
    for w in range(600):
        dut.start.value = int(w == 10)
        dut.run.value = int(w > 10)
        dut.fb_valid.value = int(w % 4 == 0)
        drive_bus(dut, farend.random_transfer(rng))
        await FallingEdge(dut.clk)
        assert not unknown(dut), f"unknown {w} words after release: {unknown(dut)}"
    # a second reset mid-run clears everything at once, without a clock edge
    await Timer(300, unit="ps")
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    assert not unknown(dut) and int(dut.words.value) == 0 and int(dut.code_main.value) == 0


def eye_against_best(channel, codes):
    """(model eye at the codes, model eye at the best peak-distortion codes at the same main code), V."""
    best, _ = link.best_codes(channel, codes["main"])
    return link.eye_height(channel, codes), link.eye_height(channel, best)


# (seed, start codes): from the reset start, and from mid-range where no code sits at a rail
NOISE_RUNS = ((5, START_CODES), (6, START_CODES), (7, {"pre": 15, "main": 60, "post1": 15, "post2": 15}))


@cocotb.test()
async def uncorrelated_feedback_never_settles(dut):
    """Error signs and decisions at random, independent of each other and of the codes, at the handshake's
    rate, three runs: the loop must never read settled, so ADAPT times out at 20,000 words (FAIL, cause 3)."""
    await reset(dut)
    settled = []
    for seed, start in NOISE_RUNS:
        rng = np.random.default_rng(seed)
        for tap in ("pre", "main", "post1", "post2"):
            getattr(dut, f"init_{tap}").value = start[tap]
        dut.start.value = 1
        await FallingEdge(dut.clk)
        dut.start.value = 0
        dut.run.value = 1
        for w in range(TIMEOUT_WORDS):
            dut.fb_valid.value = int(w % farend.FEEDBACK_WORDS == 0)
            drive_bus(dut, farend.random_transfer(rng))
            await FallingEdge(dut.clk)
            if int(dut.settled.value):
                break
        await halt(dut)
        words = int(dut.words.value)
        dut._log.info(f"seed {seed} from {show(start)}: {'settled' if int(dut.settled.value) else 'not settled'} "
                      f"after {words} words at {show(codes_of(dut))}")
        if int(dut.settled.value) or words != TIMEOUT_WORDS:
            settled.append(f"seed {seed}: settled {int(dut.settled.value)} after {words} words")
    assert not settled, f"uncorrelated feedback read as settled: {settled}"


async def flipped_signs_case(dut, share, seeds=(1,)):
    """Long channel, a share of the far end's error signs inverted (one run a seed of the flips): each run
    settled within 20,000 words with a model eye within 10% of the best codes' eye, or not settled in 20,000
    (ADAPT's time-out); never settled on a closed or poor eye."""
    channel = load("long")
    await reset(dut)
    misses = []
    for seed in seeds:
        result = await train(dut, channel, flip=share, flip_seed=seed)
        eye_trained, eye_best = eye_against_best(channel, result["codes"])
        line = (f"{share:.0%} error signs flipped, seed {seed}: {'settled' if result['settled'] else 'not settled'}"
                f" after {result['words']} words at {show(result['codes'])}, model eye {eye_trained * 1e3:.1f} mV"
                f" (best codes {eye_best * 1e3:.1f} mV)")
        dut._log.info(line)
        if result["settled"]:
            ok = result["words"] <= LIMIT_WORDS and eye_trained >= (1 - EYE_LOSS_BOUND) * eye_best > 0
        else:
            ok = result["words"] == TIMEOUT_WORDS
        if not ok:
            misses.append(line)
    assert not misses, "; ".join(misses)


@cocotb.test()
async def flipped_signs_10_percent(dut):
    """10% of the error signs flipped (long channel): settled near the best eye, or not settled."""
    await flipped_signs_case(dut, 0.10)


@cocotb.test()
async def flipped_signs_20_percent(dut):
    """20% of the error signs flipped (long channel), two seeds of the flips: each settled near the best eye, or
    not settled."""
    await flipped_signs_case(dut, 0.20, seeds=(1, 2))


@cocotb.test()
async def flipped_signs_30_percent(dut):
    """30% of the error signs flipped (long channel): settled near the best eye, or not settled."""
    await flipped_signs_case(dut, 0.30)


# far from each channel's optimum (long about 17/60/26/1, short 2/60/10/2) on every side tap, inside the cap
FAR_STARTS = {"long": {"pre": 31, "main": 60, "post1": 6, "post2": 20},      # sum 183
              "short": {"pre": 20, "main": 60, "post1": 30, "post2": 10}}    # sum 210


async def far_start_case(dut, name, eye_bound):
    channel = load(name)
    await reset(dut)
    result = await train(dut, channel, start=FAR_STARTS[name])
    eye_trained, eye_best = eye_against_best(channel, result["codes"])
    dut._log.info(f"{name} from {show(FAR_STARTS[name])}: {'settled' if result['settled'] else 'not settled'} "
                  f"after {result['words']} words at {show(result['codes'])}, model eye {eye_trained * 1e3:.1f} mV "
                  f"(best codes {eye_best * 1e3:.1f} mV)")
    assert result["settled"] and result["words"] <= LIMIT_WORDS, \
        f"settled {result['settled']} after {result['words']} words, limit {LIMIT_WORDS}"
    assert eye_trained >= (1 - eye_bound) * eye_best > 0, (
        f"model eye {eye_trained * 1e3:.1f} mV, {eye_best * 1e3:.1f} mV at the best codes (bound {eye_bound:.0%} below)")


@cocotb.test()
async def long_channel_far_start(dut):
    """Long channel from 31/60/6/20: settled within 20,000 words, model eye within 5% of the best codes'."""
    await far_start_case(dut, "long", LONG_EYE_LOSS_BOUND)


@cocotb.test()
async def short_channel_far_start(dut):
    """Short channel from 20/60/30/10: settled within 20,000 words, model eye within 10% of the best codes'."""
    await far_start_case(dut, "short", EYE_LOSS_BOUND)
