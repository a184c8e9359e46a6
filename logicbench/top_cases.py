"""cocotb cases on the whole logic (toplevel tx_logic): reset, register-driven mission, and training
closed around the termination's replica, sense-path and link models (model/)."""
import json
import os
import numpy as np
import re
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from logicbench.runner import drive_bus, read_int
from model import farend
from txslice.measure import prbs

ROOT = Path(__file__).resolve().parents[1]
REPORT_DIR = Path(os.environ.get("LOGIC_REPORT_DIR", ROOT / "build/logic"))
STATES = {0: "RESET", 1: "DAC_ON", 2: "AUTOZERO", 3: "TRIM", 4: "ADAPT", 5: "MISSION", 6: "FAIL", 7: "TERMCAL"}
# register addresses (doc/logic.rst)
CTRL, SEED_LO, MAIN, SIDE, TRIM_REF, DAC_WORDS, AZ_WORDS = 0x00, 0x01, 0x03, 0x04, 0x05, 0x06, 0x07
TERM, TERM_TIMEOUT, TRIM_MAIN = 0x0d, 0x0e, 0x0f
STATUS, TRIM_OUT, TRIM_OUT3, CODES, SIDE_OUT, TRAIN_WORDS, CHK_ERRORS = 0x10, 0x11, 0x12, 0x13, 0x14, 0x15, 0x16
TERM_OUT, POWER = 0x18, 0x19
SKIP_TERM = 1 << 6            # CTRL bit
INPUTS = {"reg_we": 0, "reg_addr": 0, "reg_wdata": 0, "cmp_out": 0, "fb_toggle": 0, "fb_n": 0, "fb_pre": 0,
          "fb_post1": 0, "fb_post2": 0, "fb_seen": 0, "chk_valid": 0, "chk_word": 0, "tcal_out": 0}
TERM_TABLES = json.loads((ROOT / "tests/cases/termcal_tables.json").read_text())["corners"]


def output_ports():
    """Names of every output of tx_logic, read from its port list so that none is missed."""
    text = (ROOT / "rtl/tx_logic.sv").read_text()
    header = text[text.index("module tx_logic"):text.index(");")]
    names = []
    for line in header.splitlines():
        line = line.split("//")[0]
        match = re.match(r"\s*output\s+logic\s*(\[[^\]]+\])?\s*(.*)", line)
        if match:
            names += [n.strip() for n in match.group(2).split(",") if n.strip()]
    if not names:
        raise RuntimeError("no output found in tx_logic's port list")
    return names


def unknown_outputs(dut, names):
    return {name for name in names if not getattr(dut, name).value.is_resolvable}


def value(dut, name):
    return read_int(getattr(dut, name))


CODE_WIDTHS = {"code_main": 6, "code_pre": 5, "code_post1": 5, "code_post2": 5}


def assert_complements(dut):
    """Each DAC code's complement output (its bit switches' pull-downs) is the code inverted."""
    for name, width in CODE_WIDTHS.items():
        code, comp = value(dut, name), value(dut, f"{name}_n")
        assert comp == ~code & (1 << width) - 1, f"{name}_n {comp:#x} is not {name} {code:#x} inverted"


async def write_reg(dut, addr, data):
    await FallingEdge(dut.clk_word)
    dut.reg_we.value = 1
    dut.reg_addr.value = addr
    dut.reg_wdata.value = data
    await FallingEdge(dut.clk_word)
    dut.reg_we.value = 0


async def read_reg(dut, addr):
    await FallingEdge(dut.clk_word)
    dut.reg_addr.value = addr
    await FallingEdge(dut.clk_word)      # reg_rdata is registered: valid after one rising edge
    return value(dut, "reg_rdata")


async def powered_up(dut):
    """Clock on, inputs idle, reset for 4 cycles and released at a falling edge."""
    for name, level in INPUTS.items():
        getattr(dut, name).value = level
    dut.rst_n_async.value = 0
    Clock(dut.clk_word, 1000, unit="ps", impl="gpi").start()   # C clock: the Python one costs a share of every word
    for _ in range(4):
        await FallingEdge(dut.clk_word)
    dut.rst_n_async.value = 1
    for _ in range(3):                  # two-flop reset release
        await FallingEdge(dut.clk_word)


async def wait_state(dut, wanted, limit_words):
    """Words until state is one of `wanted`; fails past limit_words."""
    for n in range(limit_words):
        await FallingEdge(dut.clk_word)
        if value(dut, "state") in wanted:
            return n
    raise AssertionError(f"state {STATES[value(dut, 'state')]} after {limit_words} words, "
                         f"wanted {[STATES[s] for s in wanted]}")


def reference_words(order, count, seed):
    bits = prbs(order, 20 * count, seed=seed)
    return [sum(int(b) << i for i, b in enumerate(bits[20 * n:20 * (n + 1)])) for n in range(count)]


@cocotb.test()
async def reset_no_unknown_output(dut):
    """Every output known from the moment reset asserts (inputs still undriven), and through release."""
    names = output_ports()
    seen = set()
    dut.rst_n_async.value = 0
    await Timer(1, unit="ps")
    seen |= unknown_outputs(dut, names)
    Clock(dut.clk_word, 1000, unit="ps", impl="gpi").start()
    for _ in range(8):                  # clock running, every other input still X
        await FallingEdge(dut.clk_word)
        seen |= unknown_outputs(dut, names)
    for name, level in INPUTS.items():
        getattr(dut, name).value = level
    await FallingEdge(dut.clk_word)
    dut.rst_n_async.value = 1
    for _ in range(200):
        await FallingEdge(dut.clk_word)
        seen |= unknown_outputs(dut, names)
    REPORT_DIR.mkdir(parents=True, exist_ok=True)
    (REPORT_DIR / "reset_unknown_outputs.txt").write_text(f"{len(seen)}\n")
    dut._log.info("outputs checked: %d, unknown: %s", len(names), sorted(seen) or "none")
    assert not seen, f"outputs unknown in or after reset: {sorted(seen)}"
    assert value(dut, "state") == 0 and value(dut, "dac_en") == 0, "reset must leave RESET with the DACs off"


@cocotb.test()
async def idle_power_down_and_reset(dut):
    """POWER's idle bit holds idle_n low with the DACs on; its power-down bit takes dac_en low too, and on release
    the pads stay idle for DAC_WORDS words; reset takes slice_rst_n with rst_n_async at once and leaves RESET idle."""
    await powered_up(dut)
    assert value(dut, "idle_n") == 0 and value(dut, "dac_en") == 0 and value(dut, "slice_rst_n") == 1, \
        "RESET: idle with the DACs off, the serializer out of reset"
    await write_reg(dut, DAC_WORDS, 12)
    await write_reg(dut, AZ_WORDS, 8)
    await write_reg(dut, CTRL, SKIP_TERM | 0x10 | 0b111)
    await wait_state(dut, {5}, 60)
    assert value(dut, "idle_n") == 1 and value(dut, "dac_en") == 1, "MISSION: pads driven"
    await write_reg(dut, POWER, 1)
    assert await read_reg(dut, POWER) == 1
    assert value(dut, "idle_n") == 0 and value(dut, "dac_en") == 1, "idle: mux windows shut, the DACs on"
    await write_reg(dut, POWER, 0)
    await FallingEdge(dut.clk_word)
    assert value(dut, "idle_n") == 1, "idle released the next word"
    await write_reg(dut, POWER, 2)
    await FallingEdge(dut.clk_word)
    assert value(dut, "idle_n") == 0 and value(dut, "dac_en") == 0, "power-down: DACs off, pads idle"
    await write_reg(dut, POWER, 0)
    await FallingEdge(dut.clk_word)
    assert value(dut, "dac_en") == 1, "DACs on the word after the power-down bit clears"
    idle_words = 0
    while value(dut, "idle_n") == 0:
        idle_words += 1
        assert idle_words < 40, "pads still idle 40 words after a power-down"
        await FallingEdge(dut.clk_word)
    assert 12 <= idle_words <= 14, f"idle {idle_words} words after the power-down, want DAC_WORDS (12) and the register"
    assert value(dut, "state") == 5, "a power-down leaves the state as it was"
    dut.rst_n_async.value = 0
    await Timer(1, unit="ps")
    assert value(dut, "slice_rst_n") == 0 and value(dut, "idle_n") == 0 and value(dut, "dac_en") == 0, \
        "reset asserts the serializer's reset, idle and the DACs off at once"
    await FallingEdge(dut.clk_word)
    dut.rst_n_async.value = 1
    await Timer(1, unit="ps")
    assert value(dut, "slice_rst_n") == 1, "the serializer's reset releases with rst_n_async"
    for _ in range(3):
        await FallingEdge(dut.clk_word)
    assert value(dut, "state") == 0 and value(dut, "idle_n") == 0 and await read_reg(dut, POWER) == 0


@cocotb.test()
async def mission_from_registers(dut):
    """Training skipped: codes from the registers, PRBS15 from its seed on the word, checker locks with 0
    errors on the looped-back words and counts exactly the bits flipped."""
    await powered_up(dut)
    await write_reg(dut, DAC_WORDS, 8)
    await write_reg(dut, AZ_WORDS, 8)
    await write_reg(dut, SIDE, 10 | 29 << 5 | 2 << 10)       # the lane's hand-set codes
    # PRBS15, skip trim and adaptation, start; skip TERMCAL too: this case is the register path (its own cases
    # run the termination, and no replica drives tcal_out here)
    await write_reg(dut, CTRL, SKIP_TERM | 0x10 | 0b111)
    words = []
    await wait_state(dut, {1}, 4)
    assert value(dut, "dac_en") == 1, "DACs on from DAC_ON"
    await wait_state(dut, {2}, 20)
    assert value(dut, "sense_az") == 1 and value(dut, "sense_en") == 1, "auto-zero in AUTOZERO"
    await wait_state(dut, {5}, 20)
    for _ in range(40):
        await FallingEdge(dut.clk_word)
        words.append(value(dut, "word"))
    codes = [value(dut, n) for n in ("code_main", "code_pre", "code_post1", "code_post2")]
    assert codes == [60, 10, 29, 2], f"codes {codes}, want the registers' 60/10/29/2"
    trims = [value(dut, f"trim{k}") for k in range(4)]
    assert trims == [64] * 4, f"trim codes {trims}, want the centre 64 (no trim run)"
    assert value(dut, "sense_en") == 0, "sense path off in MISSION"
    # the word stream is PRBS15 from seed 0x1d3, restarted at the training start
    reference = reference_words(15, 200, 0x1d3)
    offsets = [k for k in range(len(reference) - len(words)) if reference[k:k + len(words)] == words]
    assert offsets, "the mission words are not the PRBS15 sequence of the seed register"
    # loop the words back into the checker: lock, no error; then 1 + 3 flipped bits
    dut.chk_valid.value = 1
    flips = {10: 1 << 4, 14: (1 << 0) | (1 << 9) | (1 << 19)}
    for n in range(30):
        await RisingEdge(dut.clk_word)
        await Timer(100, unit="ps")
        dut.chk_word.value = value(dut, "word") ^ flips.get(n, 0)
    await FallingEdge(dut.clk_word)
    dut.chk_valid.value = 0
    status = await read_reg(dut, STATUS)
    errors = await read_reg(dut, CHK_ERRORS)
    assert status >> 11 & 1, "checker not locked on the looped-back PRBS"
    assert errors == 4, f"checker counted {errors} bit errors, 4 were flipped"


def side_word(pre, post1, post2):
    return pre | post1 << 5 | post2 << 10


@cocotb.test()
async def code_cap_refuses_writes(dut):
    """A MAIN or SIDE write that would take 2 main + 2 post1 + pre + post2 past 213 is refused and the
    register keeps its value; a write to exactly 213 is taken; the DACs get the registers' codes."""
    await powered_up(dut)
    steps = [(SIDE, side_word(31, 31, 31), False),     # 120 + 62 + 62 = 244
             (SIDE, side_word(31, 16, 30), True),      # 120 + 32 + 61 = 213, at the cap
             (SIDE, side_word(31, 16, 31), False),     # 214
             (MAIN, 61, False),                        # 122 + 93 = 215
             (MAIN, 59, True),                         # 211
             (SIDE, side_word(31, 17, 30), True),      # 118 + 34 + 61 = 213
             (MAIN, 63, False)]                        # 221
    held = {MAIN: 60, SIDE: 0}
    wrong = []
    for addr, data, taken in steps:
        await write_reg(dut, addr, data)
        if taken:
            held[addr] = data
        got = {a: await read_reg(dut, a) for a in (MAIN, SIDE)}
        if got != held:
            wrong.append(f"write {data:#06x} to {addr:#04x}: registers {got}, want {held}")
    assert not wrong, "; ".join(wrong)
    await write_reg(dut, DAC_WORDS, 8)
    await write_reg(dut, AZ_WORDS, 8)
    # skip trim and adaptation: codes from registers; skip TERMCAL, which this case is not about
    await write_reg(dut, CTRL, SKIP_TERM | 0x10 | 0b111)
    await wait_state(dut, {5}, 40)
    await FallingEdge(dut.clk_word)
    codes = [value(dut, n) for n in ("code_main", "code_pre", "code_post1", "code_post2")]
    assert codes == [59, 31, 17, 30], f"codes {codes} in MISSION, want the registers' 59/31/17/30 (sum 213)"
    assert_complements(dut)


# ---- training closed around the models: sense path for TRIM, link and far end for ADAPT ----

PS = 1e-12
MV = 1e-3
TT_TRIM_STEP = 38 * PS / 127          # clkpre at tt: about +-19 ps over the codes
PAD_LATENCY_WORDS = 3                 # output register, ser5 and tapalign: the pad sees a word this much later
TRIM_UI_BOUND_PS = 0.7                # the loop's share of the UI error (quantisation at 0.5 ps steps)
TRAIN_WORDS_LIMIT = 20000             # the specification's limit for training on either channel
ADAPT_TIMEOUT_WORDS = 20000           # ADAPT_TIMEOUT's reset value: that limit
MAX_WORDS = 120000                    # harness bound: a default trim run is ~10-15k words, adaptation ~20k
EYE_SHARE_OF_BEST = 0.9               # trained eye against the eye at the best peak-distortion codes (model)
TERM_OFFSET_V = 1.5 * MV              # termcal's comparator offset in the training cases, inside the 2 mV bound
TRANSFER_BITS = 76                    # bits a far-end transfer counts at its 4-word rate (4 x 19)


def replica_model(offset_v=TERM_OFFSET_V):
    """termcal's comparator on the tt replica table (noise-free: the calibrated code is then a known answer)."""
    from model.termcal import ReplicaComparator
    return ReplicaComparator(TERM_TABLES["tt"], offset_v)


def term_code_now(dut):
    """The pads' termination code (legs on) from its active-low pins."""
    return ~value(dut, "term_code_n") & 31


class SliceModel:
    """The slice and its surroundings as the logic sees them, a word at a time: termcal's replica comparator,
    the pad's trim frames through the sense-path model, and the data through the link model and the far end.
    `feedback` False stops the far end's transfers (no more toggles)."""

    def __init__(self, clocks, sense_path, channel_name, stuck_err=None, noise_seed=None):
        from model import corner, link
        self.clocks = clocks
        self.sense = sense_path
        self.replica = replica_model()          # termcal's comparator
        responses = os.environ.get("LINK_RESPONSES")
        if not responses:
            raise RuntimeError("LINK_RESPONSES is not set: the bench characterises the channels first")
        self.channel = link.load_channel(responses, channel_name)
        self.link = corner.BlockLink(link.kernels(self.channel), MAX_WORDS, from_rest=True)
        self.far_end = farend.FarEnd(stuck_err=stuck_err)
        # noise_seed: the far end's counts replaced by random ones (feedback with no correlation)
        self.noise = None if noise_seed is None else np.random.default_rng(noise_seed)
        self.feedback = True
        self.words = [0] * PAD_LATENCY_WORDS
        self.toggle = 0
        self.last_cmp_clk = 0
        self.term_words = 0
        self.trim_words = 0
        self.adapt_words = 0

    def step(self, dut):
        """One word: read the logic's outputs, move the models on, drive the logic's inputs."""
        self.words.append(value(dut, "word"))
        word = self.words.pop(0)
        self.term_words += value(dut, "state") == 7
        self.trim_words += value(dut, "state") == 3
        self.adapt_words += value(dut, "state") == 4
        codes = {"main": value(dut, "code_main"), "pre": value(dut, "code_pre"),
                 "post1": value(dut, "code_post1"), "post2": value(dut, "code_post2")}
        trims = tuple(value(dut, f"trim{k}") for k in range(4))
        if value(dut, "dac_en"):
            self.sense.step_word(word, trims)
        cmp_clk = value(dut, "cmp_clk")
        if cmp_clk and not self.last_cmp_clk:
            # one clock pin for both comparators: termcal's answers while it is on (TERMCAL), the sense path's
            # otherwise (its model draws its noise only where the trim reads it)
            if value(dut, "tcal_en"):
                dut.tcal_out.value = self.replica.decide(~value(dut, "rep_code_n") & 31, value(dut, "sense_swap"))
            else:
                dut.cmp_out.value = int(self.sense.decide(value(dut, "sense_swap")))
        self.last_cmp_clk = cmp_clk
        bits = [(word >> i) & 1 for i in range(20)]
        feedback = self.far_end.word(self.link.word(bits, codes))
        if feedback is not None and value(dut, "state") == 4 and self.feedback:
            if self.noise is not None:
                feedback = farend.random_transfer(self.noise, feedback.n)
            drive_bus(dut, feedback)
            self.toggle ^= 1
            dut.fb_toggle.value = self.toggle     # data and toggle together: the logic takes data 2 flops later


async def train(dut, model, limit_words=MAX_WORDS):
    """Run words until MISSION or FAIL; returns (final state, words)."""
    for n in range(limit_words):
        await FallingEdge(dut.clk_word)
        model.step(dut)
        if value(dut, "state") in (5, 6):
            return value(dut, "state"), n
    raise AssertionError(f"neither MISSION nor FAIL after {limit_words} words")


async def read_outcome(dut):
    """Status and codes from the registers; ph0's code, which no register reads back, from the trim0 pins."""
    status = await read_reg(dut, STATUS)
    trim_a = await read_reg(dut, TRIM_OUT)
    trim_b = await read_reg(dut, TRIM_OUT3)
    side = await read_reg(dut, SIDE_OUT)
    return {"state": status & 7, "fail": status >> 3 & 1, "cause": status >> 4 & 3,
            "noflip": status >> 6 & 1, "settled": status >> 7 & 1, "rail": status >> 8 & 7,
            "sweeps": status >> 12 & 7, "converged": status >> 15 & 1,
            "trims": (value(dut, "trim0"), trim_a & 0x7f, trim_a >> 8 & 0x7f, trim_b & 0x7f),
            "codes": {"main": await read_reg(dut, CODES), "pre": side & 31, "post1": side >> 5 & 31,
                      "post2": side >> 10 & 31},
            "train_words": await read_reg(dut, TRAIN_WORDS)}


def trim_model(errors_ps, offset_mv=1.5, noise_mv=0.3, seed=7):
    from model import sense
    """Sense model on the tt table; errors_ps: clock errors of ph1..ph3, ph0 none."""
    clocks = sense.PhaseClocks(sense.linear_delay_tables(TT_TRIM_STEP), np.array([0.0, *errors_ps]) * PS)
    return clocks, sense.SensePath(clocks, v_ppd=0.3, offset_v=offset_mv * MV, noise_v=noise_mv * MV, seed=seed)


async def full_training(dut, channel_name):
    """RESET -> ... -> MISSION on one channel, 5 ps spacing errors on the bench clocks."""
    await powered_up(dut)
    clocks, path = trim_model((5.0, -5.0, 5.0))                 # UIs 55/45/55/45 before trim
    model = SliceModel(clocks, path, channel_name)
    await write_reg(dut, CTRL, 0x10 | 0b001)                     # PRBS15, train
    state, words = await train(dut, model)
    outcome = await read_outcome(dut)
    ui_err = clocks.ui_errors_ps(outcome["trims"])
    from model import link
    eye_v = link.eye_height(model.channel, outcome["codes"])
    best, _ = link.best_codes(model.channel, outcome["codes"]["main"])
    best_eye_v = link.eye_height(model.channel, best)
    dut._log.info(f"{channel_name}: state {STATES[state]} after {words} words, trims {outcome['trims']} "
                  f"(sweeps {outcome['sweeps']}, converged {outcome['converged']}, {model.trim_words} words in TRIM, "
                  f"termination code {term_code_now(dut)} after {model.term_words} words in TERMCAL, "
                  f"worst |UI-50| {ui_err.max():.3f} ps, untrimmed "
                  f"{clocks.ui_errors_ps((64,) * 4).max():.2f} ps), codes {outcome['codes']} "
                  f"(best peak-distortion codes {best}), train words {outcome['train_words']}, "
                  f"rail {outcome['rail']:03b}, model eye {eye_v * 1e3:.1f} mV (best codes {best_eye_v * 1e3:.1f} mV)")
    REPORT_DIR.mkdir(parents=True, exist_ok=True)
    (REPORT_DIR / f"train_{channel_name}.txt").write_text(
        " ".join(f"{k}={v}" for k, v in outcome["codes"].items())
        + f" train_words={outcome['train_words']} trims={','.join(map(str, outcome['trims']))}"
        + f" eye_mv={eye_v * 1e3:.2f}\n")
    assert state == 5 and not outcome["fail"], f"training ended in {STATES[state]}, cause {outcome['cause']}"
    assert outcome["converged"], "the trim ended on max_sweeps, not on its stop rule"
    assert ui_err.max() <= TRIM_UI_BOUND_PS, f"trimmed UI error {ui_err.max():.3f} ps"
    assert outcome["train_words"] <= TRAIN_WORDS_LIMIT, f"{outcome['train_words']} words to settle"
    sequence_words = model.term_words + model.trim_words + outcome["train_words"]
    assert sequence_words <= TRAIN_WORDS_LIMIT, \
        f"termination {model.term_words} + trim {model.trim_words} + adaptation {outcome['train_words']} words, " \
        f"over {TRAIN_WORDS_LIMIT}"
    # within 10% of the eye at the best peak-distortion codes: taps run to a rail give an open but poorer eye
    assert eye_v >= EYE_SHARE_OF_BEST * best_eye_v > 0, \
        f"model eye {eye_v * 1e3:.1f} mV at the trained codes, {best_eye_v * 1e3:.1f} mV at the best"
    assert_complements(dut)


@cocotb.test()
async def training_long_channel(dut):
    """The whole sequence on the long channel with both aggressors: trims within the loop's budget,
    taps settled within 20,000 words, eye open on the model at the trained codes."""
    await full_training(dut, "long")


@cocotb.test()
async def training_short_channel(dut):
    """The whole sequence on the short channel, its own taps."""
    await full_training(dut, "short")


CODE_OUTPUTS = ("code_main", "code_pre", "code_post1", "code_post2", "trim0", "trim1", "trim2", "trim3",
                "term_code_n")
REPLICA_OFF = {"rep_code_n": 31, "tcal_en": 0, "tcal_en_n": 1}   # every replica leg off, termcal's comparator off
FROZEN_WORDS = 5000           # a trim search step is ~51 words (settle 32): a loop still running moves a code within this


async def codes_frozen(dut, words=FROZEN_WORDS):
    """In FAIL: every code output holds for `words` words, through writes of MAIN, SIDE, TRIM_REF, TERM and
    TRIM_MAIN, and the replica stays off. Returns a list of the changes seen (empty when frozen)."""
    held = {name: value(dut, name) for name in CODE_OUTPUTS}
    changes = []
    await write_reg(dut, MAIN, 45)
    await write_reg(dut, SIDE, 7 | 9 << 5 | 3 << 10)
    await write_reg(dut, TRIM_REF, 0x2050)
    await write_reg(dut, TERM, 27)
    await write_reg(dut, TRIM_MAIN, 33)
    for n in range(words):
        await FallingEdge(dut.clk_word)
        moved = {name: value(dut, name) for name in CODE_OUTPUTS if value(dut, name) != held[name]}
        if moved:
            changes.append((n, moved))
            held.update(moved)
        replica = {name: value(dut, name) for name in REPLICA_OFF}
        if replica != REPLICA_OFF:
            changes.append((n, replica))
    assert value(dut, "state") == 6, f"left FAIL for {STATES[value(dut, 'state')]}"
    if changes:
        dut._log.info(f"codes moved {len(changes)} times in FAIL, first {changes[:3]}")
    return changes


@cocotb.test()
async def calibration_cannot_succeed(dut):
    """ph2 40 ps late against ph0 on a +-19 ps trim (20 ps each for the pair): FAIL with cause 1 (trim_fail),
    codes frozen, sense off."""
    await powered_up(dut)
    clocks, path = trim_model((0.0, 40.0, 0.0))
    model = SliceModel(clocks, path, "long")
    await write_reg(dut, CTRL, 0x10 | 0b001)
    state, words = await train(dut, model)
    outcome = await read_outcome(dut)
    dut._log.info(f"state {STATES[state]} after {words} words, cause {outcome['cause']}, trims {outcome['trims']}")
    assert state == 6 and outcome["fail"] and outcome["cause"] == 1, \
        f"ended in {STATES[state]} with cause {outcome['cause']}: an out-of-range phase must fail as trim_fail"
    assert value(dut, "sense_en") == 0 and value(dut, "fail") == 1
    changes = await codes_frozen(dut)
    assert not changes, f"codes moved {len(changes)} times in FAIL: {changes[:3]}"


def assert_adapt_timeout(model, state, outcome):
    """FAIL with cause 3, unsettled, after ADAPT_TIMEOUT_WORDS words in ADAPT (the reset time-out)."""
    assert state == 6 and outcome["cause"] == 3 and not outcome["settled"], \
        f"ended in {STATES[state]}, cause {outcome['cause']}, settled {outcome['settled']}"
    assert abs(model.adapt_words - ADAPT_TIMEOUT_WORDS) <= 2, \
        f"{model.adapt_words} words in ADAPT, time-out {ADAPT_TIMEOUT_WORDS}"


@cocotb.test()
async def stuck_error_sign_times_out(dut):
    """Error sign stuck at 1 from the far end: adaptation never settles, FAIL with cause 3 at 20,000 words,
    so a time-out can never read as trained."""
    await powered_up(dut)
    clocks, path = trim_model((0.0, 0.0, 0.0))
    model = SliceModel(clocks, path, "long", stuck_err=1)
    await write_reg(dut, CTRL, 0x10 | 0b011)                     # skip trim, train
    state, words = await train(dut, model)
    outcome = await read_outcome(dut)
    dut._log.info(f"state {STATES[state]} after {words} words ({model.adapt_words} in ADAPT), cause "
                  f"{outcome['cause']}, codes {outcome['codes']}, rail {outcome['rail']:03b}")
    assert_adapt_timeout(model, state, outcome)


@cocotb.test()
async def noise_feedback_times_out(dut):
    """Random counts from the far end (each binomial(n, 1/2), every sign seen: no correlation with the codes):
    adaptation never settles, FAIL with cause 3 at the ADAPT time-out (20,000 words), the codes frozen there."""
    await powered_up(dut)
    clocks, path = trim_model((0.0, 0.0, 0.0))
    model = SliceModel(clocks, path, "long", noise_seed=3)
    await write_reg(dut, CTRL, 0x10 | 0b011)                     # skip trim, train
    state, words = await train(dut, model)
    outcome = await read_outcome(dut)
    dut._log.info(f"state {STATES[state]} after {words} words ({model.adapt_words} in ADAPT), cause "
                  f"{outcome['cause']}, codes {outcome['codes']}, train_words {outcome['train_words']}")
    assert_adapt_timeout(model, state, outcome)
    changes = await codes_frozen(dut)
    assert not changes, f"codes moved {len(changes)} times in FAIL: {changes[:3]}"


ADAPT_TIMEOUT = 0x0a
TAPS = ("main", "pre", "post1", "post2")
STOP_TO_TIMEOUT_WORDS = 2000  # ADAPT's time-out this long after the feedback stops, the probe code then held


def balanced_codes(dut):
    """ss_lms's last balanced codes (what it falls back to when run falls unsettled)."""
    return dict(zip(TAPS, (value(dut.lms, f"bal_{tap}") for tap in TAPS)))


@cocotb.test()
async def adapt_timeout_holds_balanced_codes(dut):
    """The sequence (TERMCAL and TRIM skipped) on the ideal long channel, the far end's feedback stopping (no more
    toggles) as the settle test begins its probe of pre: the probe code reaches the pins and its leg never ends,
    ADAPT times out (ADAPT_TIMEOUT set 2,000 words past the stop), FAIL with cause 3, and the codes at the pins
    are the balanced codes the loop held before the probe (those on the pins in the word before pre jumped), not
    the probe code; they hold there in FAIL."""
    await powered_up(dut)
    clocks, path = trim_model((0.0, 0.0, 0.0))
    model = SliceModel(clocks, path, "long")
    await write_reg(dut, DAC_WORDS, 8)
    await write_reg(dut, AZ_WORDS, 8)
    await write_reg(dut, CTRL, SKIP_TERM | 0x10 | 0b011)         # skip TERMCAL and trim, train
    before, balanced, probe_pre = None, None, None
    for n in range(TRAIN_WORDS_LIMIT):
        await FallingEdge(dut.clk_word)
        pins = dict(zip(TAPS, codes_now(dut)))
        model.step(dut)
        state = value(dut, "state")
        assert state not in (5, 6), f"state {STATES[state]} before the probe of pre"
        if model.feedback and value(dut.lms, "phase") == 2 and value(dut.lms, "probe_tap") == 0:
            model.feedback = False                               # the far end goes quiet
            balanced = balanced_codes(dut)
            stop_words = model.adapt_words
        if not model.feedback:
            if pins["pre"] != balanced["pre"]:                   # the probe code on the pins
                probe_pre = pins["pre"]
                break
            before = pins
    assert balanced is not None and probe_pre is not None, \
        f"no probe of pre within {TRAIN_WORDS_LIMIT} words (phase {value(dut.lms, 'phase')})"
    dut._log.info(f"feedback stopped {stop_words} words into ADAPT, at the probe of pre; balanced codes "
                  f"{balanced}, on the pins before the jump {before}, probe pre {probe_pre}")
    assert before == balanced, f"pins {before} before the probe, ss_lms's balanced codes {balanced}"
    assert abs(probe_pre - balanced["pre"]) >= 6, f"probe pre {probe_pre} against balanced {balanced['pre']}"
    await write_reg(dut, ADAPT_TIMEOUT, model.adapt_words + STOP_TO_TIMEOUT_WORDS)
    state, _ = await train(dut, model)
    outcome = await read_outcome(dut)
    pins = dict(zip(TAPS, codes_now(dut)))
    dut._log.info(f"state {STATES[state]} after {model.adapt_words} words in ADAPT ({model.adapt_words - stop_words} "
                  f"after the stop), cause {outcome['cause']}, codes on the pins {pins}, CODES/SIDE_OUT "
                  f"{outcome['codes']}")
    assert state == 6 and outcome["cause"] == 3 and not outcome["settled"], \
        f"ended in {STATES[state]}, cause {outcome['cause']}, settled {outcome['settled']}"
    assert model.adapt_words - stop_words >= STOP_TO_TIMEOUT_WORDS - 4, "the time-out came before the stop"
    assert pins == balanced and outcome["codes"] == balanced, \
        f"codes on the pins {pins} (registers {outcome['codes']}) after the time-out, balanced {balanced}, " \
        f"probe pre {probe_pre}"
    assert_complements(dut)
    changes = await codes_frozen(dut, 1000)
    assert not changes, f"codes moved {len(changes)} times in FAIL after the time-out: {changes[:3]}"


TRIM_INIT = 64                # TRIM_REF's reset start code of ph0 and of ph1..ph3
LOOP_OUTPUTS = ("busy", "done", "cmp_clk", "swap", "pat_word", "code0", "code1", "code2", "code3", "sweeps")


async def loop_stopped(dut, words=FROZEN_WORDS):
    """In FAIL after a trim time-out: the trim loop idle (busy low, no trim frame, comparator clock or swap), its
    outputs still, the slice's trim codes at the loop's committed ones, STATUS read every 500 words the same.
    Returns (committed codes, STATUS, misses)."""
    misses = []
    committed = tuple(value(dut.trim, f"trim{k}") for k in range(4))
    status = await read_reg(dut, STATUS)
    held = {name: value(dut.trim, name) for name in LOOP_OUTPUTS}
    for n in range(words):
        await FallingEdge(dut.clk_word)
        loop = {name: value(dut.trim, name) for name in LOOP_OUTPUTS}
        if loop["busy"] or loop["pat_word"] or loop["cmp_clk"] or loop["swap"]:
            misses.append(f"word {n}: loop still running {loop}")
        if value(dut, "cmp_clk") or value(dut, "sense_swap"):
            misses.append(f"word {n}: comparator clock or swap at the slice")
        if loop != held:
            misses.append(f"word {n}: loop outputs moved {held} -> {loop}")
            held = loop
        trims = tuple(value(dut, f"trim{k}") for k in range(4))
        if trims != committed:
            misses.append(f"word {n}: trim codes {trims}, committed {committed}")
        if n % 500 == 499:
            now = await read_reg(dut, STATUS)
            if now != status:
                misses.append(f"word {n}: STATUS {status:#06x} -> {now:#06x}")
                status = now
        if len(misses) > 10:
            break
    return committed, status, misses


async def trim_timeout_case(dut, timeout_words):
    """A TRIM time-out after timeout_words, the loop mid-search: FAIL with cause 2, the loop stopped, the trim
    codes at its committed ones and every code frozen through register writes; returns the committed codes."""
    await powered_up(dut)
    clocks, path = trim_model((5.0, -5.0, 5.0))
    model = SliceModel(clocks, path, "long")
    await write_reg(dut, 0x09, timeout_words)                    # TRIM_TIMEOUT, words
    await write_reg(dut, CTRL, 0x10 | 0b001)
    state, _ = await train(dut, model)
    outcome = await read_outcome(dut)
    assert state == 6 and outcome["cause"] == 2, f"ended in {STATES[state]}, cause {outcome['cause']}"
    committed, status, misses = await loop_stopped(dut)
    dut._log.info(f"time-out at {timeout_words} words: committed {committed}, STATUS {status:#06x}, "
                  f"misses {misses[:3]}")
    assert not misses, "; ".join(misses[:5])
    changes = await codes_frozen(dut)
    assert not changes, f"codes moved {len(changes)} times in FAIL after the time-out: {changes[:3]}"
    await write_reg(dut, CTRL, 0x10 | 0b111)                     # start again, nothing to train
    await wait_state(dut, {1}, 4)
    assert value(dut, "fail") == 0, "a new start must clear the latched failure"
    return committed


@cocotb.test()
async def trim_timeout_fails(dut):
    """A TRIM time-out mid-search, before any target committed: FAIL with cause 2, the loop stopped (busy low, no
    trim frame, comparator clock or swap), trim codes at trim_init, STATUS still for 5,000 words and every code
    frozen through register writes; a new start clears the flag."""
    committed = await trim_timeout_case(dut, 1000)
    assert committed == (TRIM_INIT,) * 4, f"committed {committed} before the first target ended"


@cocotb.test()
async def trim_timeout_after_commits(dut):
    """The same with the time-out in the common target's searches, the ph0/ph2 pair committed (the first target):
    ph0 and ph2 hold their committed codes (moved, their sum kept), ph1 and ph3 trim_init (the common probe left
    the switches)."""
    committed = await trim_timeout_case(dut, 2700)
    assert committed[2] != TRIM_INIT and committed[0] + committed[2] == 2 * TRIM_INIT \
        and (committed[1], committed[3]) == (TRIM_INIT,) * 2, \
        f"committed {committed}: ph0 and ph2 should have moved from {TRIM_INIT}, their sum kept, ph1 and ph3 not yet"


FB_LOST = 0x17


FB_TAKEN = {"fb_n": "fb_n_q", "fb_pre": "fb_pre_q", "fb_post1": "fb_post1_q", "fb_post2": "fb_post2_q",
            "fb_seen": "fb_seen_q"}       # the bus ports and tx_logic's registers that take them


async def toggles(dut, count, spacing_words, rng):
    """count feedback transfers, one every spacing_words words, each with new bus data (random counts) set with
    its toggle, as the far end sends. Returns the transfers (at 4 words apart or more) that tx_logic's bus
    registers did not hold whole 4 words after their toggle."""
    missed = []
    for _ in range(count):
        transfer = farend.random_transfer(rng, TRANSFER_BITS)
        drive_bus(dut, transfer)
        dut.fb_toggle.value = 1 - int(dut.fb_toggle.value)
        for _ in range(spacing_words):
            await FallingEdge(dut.clk_word)
        taken = {port: value(dut, reg) for port, reg in FB_TAKEN.items()}
        if spacing_words >= 4 and taken != transfer.bus():
            missed.append((transfer.bus(), taken))
    return missed


@cocotb.test()
async def fast_feedback_counts_lost_samples(dut):
    """Feedback at the handshake's rate (every 4 words) loses nothing; every transfer within 3 words of the one
    before counts in FB_LOST (its predecessor's data can be overwritten before the logic takes it), the flag
    bit with it; the count saturates at 255 and train_start clears it."""
    await powered_up(dut)
    rng = np.random.default_rng(5)
    missed = await toggles(dut, 20, 4, rng)
    assert not missed, f"transfers every 4 words not taken whole: {missed[:3]}"
    assert await read_reg(dut, FB_LOST) == 0, "transfers every 4 words counted as lost"
    await toggles(dut, 10, 3, rng)
    await toggles(dut, 10, 2, rng)
    await toggles(dut, 1, 6, rng)            # the last fast transfer's edge reaches the counter
    got = await read_reg(dut, FB_LOST)
    assert got == (1 << 8 | 20), f"FB_LOST {got:#06x}: 20 transfers within 3 words, want 0x0114"
    await toggles(dut, 300, 2, rng)
    await toggles(dut, 1, 6, rng)
    got = await read_reg(dut, FB_LOST)
    assert got == (1 << 8 | 255), f"FB_LOST {got:#06x}: the count saturates at 255"
    await write_reg(dut, CTRL, 0x10 | 0b111)
    await FallingEdge(dut.clk_word)
    assert await read_reg(dut, FB_LOST) == 0, "train_start clears the lost-sample count"


def codes_now(dut):
    return [value(dut, n) for n in ("code_main", "code_pre", "code_post1", "code_post2")]


@cocotb.test()
async def register_writes_during_training(dut):
    """Before ADAPT the main DAC takes TRIM_MAIN straight from its register (side taps off), so a TRIM_MAIN write in
    DAC_ON or TRIM reaches the main DAC a word later, and a MAIN write there changes only the register (ADAPT's start
    code); from ADAPT on the codes are the loop's and a MAIN or SIDE write changes only the register (the next
    training's start codes). TERMCAL skipped: this case is the register path (its own cases run the termination,
    and no replica drives tcal_out here)."""
    await powered_up(dut)
    await write_reg(dut, DAC_WORDS, 200)
    await write_reg(dut, AZ_WORDS, 8)
    await write_reg(dut, CTRL, SKIP_TERM | 0x10 | 0b001)         # train, with trim
    await wait_state(dut, {1}, 4)
    await FallingEdge(dut.clk_word)
    assert codes_now(dut) == [63, 0, 0, 0], f"codes {codes_now(dut)} in DAC_ON: want TRIM_MAIN's reset 63 alone"
    await write_reg(dut, TRIM_MAIN, 50)
    await FallingEdge(dut.clk_word)
    assert codes_now(dut) == [50, 0, 0, 0], \
        f"codes {codes_now(dut)} in DAC_ON after TRIM_MAIN 50: the write reaches the DAC"
    await write_reg(dut, MAIN, 45)
    for _ in range(4):
        await FallingEdge(dut.clk_word)
        assert codes_now(dut) == [50, 0, 0, 0], f"codes {codes_now(dut)} in DAC_ON after MAIN 45: ADAPT's start only"
    await wait_state(dut, {3}, 400)
    await write_reg(dut, TRIM_MAIN, 52)
    await FallingEdge(dut.clk_word)
    assert value(dut, "state") == 3 and codes_now(dut) == [52, 0, 0, 0], \
        f"codes {codes_now(dut)} in TRIM after TRIM_MAIN 52: the write reaches the main DAC mid-trim"
    # restart without the trim: ADAPT from MAIN 52 and SIDE 3/20/2, no feedback so the loop holds its start
    await write_reg(dut, MAIN, 52)
    await write_reg(dut, SIDE, side_word(3, 20, 2))
    await write_reg(dut, CTRL, SKIP_TERM | 0x10 | 0b011)
    await wait_state(dut, {4}, 400)
    await FallingEdge(dut.clk_word)
    assert codes_now(dut) == [52, 3, 20, 2], f"codes {codes_now(dut)} entering ADAPT, want the registers' 52/3/20/2"
    await write_reg(dut, MAIN, 45)
    await write_reg(dut, SIDE, side_word(7, 9, 5))
    await write_reg(dut, TRIM_MAIN, 40)
    for _ in range(100):
        await FallingEdge(dut.clk_word)
        assert codes_now(dut) == [52, 3, 20, 2], f"codes {codes_now(dut)} in ADAPT after MAIN/SIDE/TRIM_MAIN writes"
    assert await read_reg(dut, MAIN) == 45 and await read_reg(dut, SIDE) == side_word(7, 9, 5), \
        "the writes in ADAPT must still reach the registers"
    assert await read_reg(dut, TRIM_MAIN) == 40, "TRIM_MAIN must read back its write"


# ---- termination calibration: term_cal in the sequence, its code on the pads

TERM_INIT = 12                # a TERM register start code apart from the reset 15 and from every corner's result


async def read_term_out(dut):
    word = await read_reg(dut, TERM_OUT)
    return {"code": word & 31, "fail": word >> 5 & 1, "noflip": word >> 6 & 1, "ran": word >> 7 & 1,
            "cause": word >> 8 & 7}


def replica_faults(dut, state):
    """The replica's pins against the state on the pins (both registered from the sequencer): legs on only in
    TERMCAL, termcal's comparator on only in AUTOZERO and TERMCAL, tcal_en_n its complement."""
    found = {name: value(dut, name) for name in ("rep_code_n", "tcal_en", "tcal_en_n")}
    faults = []
    if state != 7 and found["rep_code_n"] != 31:
        faults.append(f"replica legs {found['rep_code_n']:05b} on in {STATES[state]}")
    if found["tcal_en"] != (state in (2, 7)) or found["tcal_en_n"] != 1 - found["tcal_en"]:
        faults.append(f"tcal_en {found['tcal_en']} / tcal_en_n {found['tcal_en_n']} in {STATES[state]}")
    return faults


@cocotb.test()
async def termcal_code_on_pads_through_mission(dut):
    """The sequence through TERMCAL and TRIM (adaptation skipped) on the tt replica table, offset +1.5 mV, TERM 12:
    the pads at 12 until term_cal commits, then the calibrated code (the reference search's midpoint) from the
    last word of TERMCAL, before TRIM's first, through TRIM and 1,000 words of MISSION, a TERM write there too;
    replica legs on only in TERMCAL, termcal's comparator only in AUTOZERO and TERMCAL; TERM_OUT reads the code,
    TERMCAL run and no fail."""
    from logicbench.term_cases import reference_codes, rounded_code
    await powered_up(dut)
    clocks, path = trim_model((5.0, -5.0, 5.0))
    model = SliceModel(clocks, path, "long")
    straight, swapped, wanted = reference_codes(model.replica)
    assert wanted != TERM_INIT and abs(wanted - rounded_code(TERM_TABLES["tt"])) <= 1
    await write_reg(dut, TERM, TERM_INIT)
    await write_reg(dut, CTRL, 0x10 | 0b101)                     # PRBS15, skip adaptation, train
    faults, states, changes = [], [], []
    last_code = term_code_now(dut)
    mission_words = 0
    for n in range(MAX_WORDS):
        await FallingEdge(dut.clk_word)
        model.step(dut)
        state, code = value(dut, "state"), term_code_now(dut)
        if not states or states[-1] != state:
            states.append(state)
            if state == 3 and code != wanted:
                faults.append(f"word {n}: TRIM's first word with the pads at {code}, calibrated {wanted}")
        if code != last_code:
            changes.append((n, STATES[state], code))
            last_code = code
        faults += replica_faults(dut, state)
        if state in (6, 4):
            break
        if state == 5:
            mission_words += 1
            if mission_words == 500:
                await write_reg(dut, TERM, 20)                  # TERM is the start code: the pads keep theirs
            if mission_words >= 1000:
                break
    term_out = await read_term_out(dut)
    dut._log.info(f"states {[STATES[s] for s in states]}, pad code changes {changes}, calibrated {wanted} "
                  f"(searches {straight} / {swapped}, rounded {rounded_code(TERM_TABLES['tt'])}), "
                  f"{model.term_words} words in TERMCAL, TERM_OUT {term_out}")
    assert [s for s in states if s != 0] == [1, 2, 7, 3, 5], f"states {[STATES[s] for s in states]}"
    assert len(changes) == 1 and changes[0][1:] == ("TERMCAL", wanted), \
        f"pad code changes {changes}: want one, in TERMCAL, from {TERM_INIT} to {wanted}"
    assert term_out == {"code": wanted, "fail": 0, "noflip": 0, "ran": 1, "cause": 0}, f"TERM_OUT {term_out}"
    assert not faults, "; ".join(faults[:5])


@cocotb.test()
async def termcal_stuck_comparator_fails(dut):
    """tcal_out stuck at 0, then at 1: each search runs to a range end, FAIL with cause 4 (term_fail; STATUS's
    2-bit cause field reads 0, TERM_OUT the whole cause), noflip, the pads' code frozen at TERM's 12 through
    register writes and the replica off; a new start clears the failure."""
    await powered_up(dut)
    await write_reg(dut, DAC_WORDS, 8)
    await write_reg(dut, AZ_WORDS, 8)
    for level in (0, 1):
        dut.tcal_out.value = level
        await write_reg(dut, TERM, TERM_INIT)
        await write_reg(dut, CTRL, 0x10 | 0b001)
        await wait_state(dut, {1}, 4)
        assert value(dut, "fail") == 0, "a new start must clear the latched failure"
        words = await wait_state(dut, {6}, 1000)
        term_out = await read_term_out(dut)
        status = await read_reg(dut, STATUS)
        dut._log.info(f"stuck at {level}: FAIL after {words} words, TERM_OUT {term_out}, STATUS {status:#06x}, "
                      f"searches {value(dut.term, 'straight')} / {value(dut.term, 'swapped')}")
        assert term_out == {"code": TERM_INIT, "fail": 1, "noflip": 1, "ran": 1, "cause": 4}, f"TERM_OUT {term_out}"
        assert status & 7 == 6 and status >> 3 & 1 and status >> 4 & 3 == 0, f"STATUS {status:#06x}"
        assert term_code_now(dut) == TERM_INIT
        changes = await codes_frozen(dut)
        assert not changes, f"stuck at {level}: codes moved or the replica came on in FAIL: {changes[:3]}"


@cocotb.test()
async def termcal_timeout_fails(dut):
    """TERM_TIMEOUT 300 words, under the search's 521: FAIL with cause 5 at 300 words of TERMCAL, term_fail low (the
    search never ended), term_cal stopped (busy, comparator clock and swap low), the pads at TERM's 12 and frozen."""
    await powered_up(dut)
    replica = replica_model()
    await write_reg(dut, DAC_WORDS, 8)
    await write_reg(dut, AZ_WORDS, 8)
    await write_reg(dut, TERM, TERM_INIT)
    await write_reg(dut, TERM_TIMEOUT, 300)
    await write_reg(dut, CTRL, 0x10 | 0b001)
    last_clk, term_words = 0, 0
    for _ in range(2000):
        await FallingEdge(dut.clk_word)
        cmp_clk = value(dut, "cmp_clk")
        if cmp_clk and not last_clk and value(dut, "tcal_en"):
            dut.tcal_out.value = replica.decide(~value(dut, "rep_code_n") & 31, value(dut, "sense_swap"))
        last_clk = cmp_clk
        term_words += value(dut, "state") == 7
        if value(dut, "state") == 6:
            break
    term_out = await read_term_out(dut)
    dut._log.info(f"{term_words} words in TERMCAL, TERM_OUT {term_out}")
    assert value(dut, "state") == 6 and term_out == {"code": TERM_INIT, "fail": 0, "noflip": 0, "ran": 1, "cause": 5}, \
        f"state {STATES[value(dut, 'state')]}, TERM_OUT {term_out}"
    assert abs(term_words - 300) <= 2, f"{term_words} words in TERMCAL, time-out 300"
    stopped = []
    for n in range(500):
        await FallingEdge(dut.clk_word)
        if value(dut.term, "busy") or value(dut, "cmp_clk") or value(dut, "sense_swap"):
            stopped.append(f"word {n}: term_cal busy {value(dut.term, 'busy')}, cmp_clk {value(dut, 'cmp_clk')}, "
                           f"swap {value(dut, 'sense_swap')}")
    assert not stopped, "; ".join(stopped[:4])
    changes = await codes_frozen(dut)
    assert not changes, f"codes moved or the replica came on in FAIL after the time-out: {changes[:3]}"
