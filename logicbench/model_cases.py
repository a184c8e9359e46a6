"""cocotb case of ss_lms trained on the corner's link model (model/corner.py): for each channel named in
MODEL_KERNELS (name=kernel npz, comma separated), ADAPT from its codes in MODEL_START_CODES (JSON, by channel;
pre 0, main 60, post1 0, post2 0 where not given) until settled; words, settled codes and the code trace go to
MODEL_REPORT_DIR/train_<name>.json. A channel listed in MODEL_CDR (JSON, by channel: phase, step,
update_words) names a kernel bank, and the far end samples where its tracking CDR (model/cdr.py) stands; after the
settle (its probes done) the CDR runs HOLD_WORDS more words with the settled codes held, and its lock and wander
are read over them."""
import json
import os
import time
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from logicbench.runner import drive_bus
from model import cdr, corner, farend
from txslice import measure
from txslice.slice import TAPS, WORD_BITS

WORD_PS = 1000
TIMEOUT_WORDS = 20_000        # ADAPT's time-out (doc/logic.rst): the limit; not settled by then is FAIL
HOLD_WORDS = 2048             # words with the codes held after the settle: the lock and wander the eyes read
START_CODES = corner.START_CODES
REGISTERS = {"update_words": 32, "blank_words": 16, "settle_updates": 16, "main_min": 40}   # reset values


def channels():
    """[(name, kernel file)] from MODEL_KERNELS; a missing or garbled list fails the case."""
    text = os.environ.get("MODEL_KERNELS", "")
    pairs = [item.partition("=") for item in text.split(",") if item]
    if not pairs or any(not name or not path for name, _, path in pairs):
        raise AssertionError(f"MODEL_KERNELS must list name=path pairs, got {text!r}")
    return [(name, Path(path)) for name, _, path in pairs]


def listed_for(variable, name, what):
    """The channel's entry in the JSON map held by the environment variable, None if unset or not listed;
    garbled JSON fails the case."""
    text = os.environ.get(variable, "")
    if not text:
        return None
    try:
        listed = json.loads(text)
    except ValueError as exc:
        raise AssertionError(f"{variable} is not JSON: {text!r}") from exc
    if not isinstance(listed, dict):
        raise AssertionError(f"{variable} must map channels to {what}, got {text!r}")
    if name in listed and listed[name] is None:
        raise AssertionError(f"{variable} lists {name} with no {what}")
    return listed.get(name)


def start_codes(name):
    """The channel's start codes from MODEL_START_CODES (START_CODES if unset or not listed); garbled fails."""
    listed = listed_for("MODEL_START_CODES", name, "codes")
    if listed is None:
        return dict(START_CODES)
    try:
        return corner.checked_codes(listed, ValueError)
    except ValueError as exc:
        raise AssertionError(f"MODEL_START_CODES for {name}: {exc}") from exc


def cdr_settings(name):
    """The channel's tracking CDR from MODEL_CDR ({phase, step, update_words}), or None if it is not listed;
    a garbled entry fails the case."""
    entry = listed_for("MODEL_CDR", name, "settings")
    if entry is None:
        return None
    keys = ("phase", "step", "update_words")
    if not isinstance(entry, dict) or set(entry) != set(keys) \
            or not all(isinstance(entry[k], int) and not isinstance(entry[k], bool) for k in keys):
        raise AssertionError(f"MODEL_CDR for {name} must give integer {keys}, got {entry!r}")
    return {k: entry[k] for k in keys}


def codes_of(dut):
    return {"pre": int(dut.code_pre.value), "main": int(dut.code_main.value),
            "post1": int(dut.code_post1.value), "post2": int(dut.code_post2.value)}


async def reset(dut, codes):
    dut.start.value = 0
    dut.run.value = 0
    dut.fb_valid.value = 0
    drive_bus(dut, farend.QUIET)
    for tap in TAPS:
        getattr(dut, f"init_{tap}").value = codes[tap]
    for name, value in REGISTERS.items():
        getattr(dut, name).value = value
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.clk, WORD_PS, unit="ps").start())
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


class Sampler:
    """The far end's samples of each word: at one instant (kernels), or where a tracking CDR stands (a kernel
    bank and the CDR's settings): data samples at its phase, edge samples half a UI later, the CDR updated
    from both."""

    def __init__(self, kern, settings=None):
        self.cdr = None
        if settings is None:
            self.line = corner.BlockLink(kern, TIMEOUT_WORDS + HOLD_WORDS)
            return
        self.bank = kern
        self.cdr = cdr.TrackingCdr(settings["phase"], settings["step"], settings["update_words"])
        self.line = corner.BlockLink(kern.at(settings["phase"]), TIMEOUT_WORDS + HOLD_WORDS)
        self._readers = {}

    def word(self, bits, codes):
        if self.cdr is None:
            return self.line.word(bits, codes)
        phase = self.cdr.phase
        if phase not in self._readers:
            self._readers[phase] = self.line.reader(self.bank.at(phase), self.bank.at(phase + corner.FINE // 2))
        data, edge = self.line.word_at(bits, codes, self._readers[phase])
        self.cdr.word(data, edge)
        return data

    def report(self, held=0):
        """The CDR's phase every 16 words and its last phase; its lock and rms wander (grid steps) over the last
        `held` words (the codes held), and the lock over the LOCK_WORDS before them (the settle's probes
        among them); {} without a CDR."""
        if self.cdr is None:
            return {}
        history = np.asarray(self.cdr.history, dtype=float)
        if not 0 < held < history.size - cdr.LOCK_WORDS:
            raise AssertionError(f"the CDR ran {history.size} words: too few for {held} held after the training")
        return {"phase_trace": self.cdr.history[::16], "phase_final": self.cdr.phase,
                "lock": float(history[-held:].mean()), "wander_rms": float(history[-held:].std()),
                "lock_before_hold": float(history[-held - cdr.LOCK_WORDS:-held].mean()), "held_words": held}


async def adapt(dut, kern, settings=None, phase=0, seed=corner.DATA_PRBS[1], flip=0.0, flip_seed=1, stop=None,
                timeout_after_stop=None):
    """Start, then one word a cycle: the codes in force through the link model (sampled at the tracking CDR's
    phase if settings are given), the far end's feedback (its first transfer in word `phase` of its period, the
    data a PRBS from `seed`, a share `flip` of its error signs inverted) pulsed on fb_valid, until settled or
    TIMEOUT_WORDS, when run falls (ADAPT's time-out); stop(dut) true ends the feedback for good (and run falls
    timeout_after_stop words later, if given). With a CDR, then HOLD_WORDS more with the codes the logic holds,
    the far end counting on with no flipped sign: its correlations there (hold_rho, each side tap's mean
    e_k d_k-j) say how far each code sits from its balance."""
    bits = measure.prbs(corner.DATA_PRBS[0], (TIMEOUT_WORDS + HOLD_WORDS) * WORD_BITS, seed)
    bits = bits.reshape(TIMEOUT_WORDS + HOLD_WORDS, WORD_BITS)
    line = Sampler(kern, settings)
    far = farend.FarEnd(phase=phase, flip=flip, flip_seed=flip_seed)
    stopped = None
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    dut.run.value = 1
    trace = []
    wall = time.perf_counter()
    for w in range(TIMEOUT_WORDS):
        if stopped is not None and timeout_after_stop is not None and w >= stopped + timeout_after_stop:
            break
        codes = codes_of(dut)
        if not trace or trace[-1][1] != codes:
            trace.append((w, codes))
        feedback = far.word(line.word(bits[w], codes))
        if stopped is None and stop is not None and stop(dut):
            stopped = w
        if feedback is None or stopped is not None:
            dut.fb_valid.value = 0
        else:
            dut.fb_valid.value = 1
            drive_bus(dut, feedback)
        await FallingEdge(dut.clk)
        if int(dut.settled.value):
            break
    before = codes_of(dut)
    balanced = {"main": int(dut.bal_main.value), "pre": int(dut.bal_pre.value), "post1": int(dut.bal_post1.value),
                "post2": int(dut.bal_post2.value)} if int(dut.have_bal.value) else before
    dut.fb_valid.value = 0
    dut.run.value = 0
    await FallingEdge(dut.clk)
    held, counts = 0, np.zeros(4)
    if settings is not None:
        # the far end's clock recovery runs on with the codes held: its lock and wander once the probes are done,
        # and the far end's counts there
        codes = codes_of(dut)
        far.flip = 0.0
        for k in range(HOLD_WORDS):
            feedback = far.word(line.word(bits[w + 1 + k], codes))
            if feedback is not None:
                counts += (feedback.n, feedback.pre, feedback.post1, feedback.post2)
        held = HOLD_WORDS
    rho = {tap: float((2 * c - counts[0]) / counts[0]) if counts[0] else None
           for tap, c in zip(("pre", "post1", "post2"), counts[1:])}
    return {"settled": bool(int(dut.settled.value)), "words": int(dut.words.value), "codes": codes_of(dut),
            "codes_before_run_fell": before, "balanced_codes": balanced, "feedback_stopped": stopped, "rail": int(dut.rail.value),
            "trace": trace, "wall_s": time.perf_counter() - wall, "target_mv": 1e3 * far.target_v,
            "hold_rho": rho, "hold_bits": int(counts[0]), **line.report(held)}


@cocotb.test()
async def trains_on_model(dut):
    """ss_lms through ADAPT on each listed channel's corner model: settles within the time-out."""
    report_dir = Path(os.environ.get("MODEL_REPORT_DIR", "."))
    report_dir.mkdir(parents=True, exist_ok=True)
    unsettled = []
    for name, path in channels():
        settings = cdr_settings(name)
        kern = corner.Kernels.load(path) if settings is None else corner.KernelBank.load(path)
        await reset(dut, start_codes(name))
        result = await adapt(dut, kern, settings)
        dut._log.info(f"{name}: {'settled' if result['settled'] else 'not settled'} after {result['words']} "
                      f"words ({result['wall_s']:.1f} s wall), codes {result['codes']}, rail {result['rail']:03b}")
        (report_dir / f"train_{name}.json").write_text(json.dumps(result))
        if not result["settled"]:
            unsettled.append(name)
    assert not unsettled, f"not settled within {TIMEOUT_WORDS} words: {unsettled}"
