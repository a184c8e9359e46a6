"""cocotb cases for rtl/term_cal.sv (toplevel term_cal): the search closed around the replica comparator model on
the corners' tables from the transistor DC runs (tests/cases/termcal_tables.json)."""
import json
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from logicbench.runner import read_int
from model.termcal import CODES, ReplicaComparator

ROOT = Path(__file__).resolve().parents[1]
TABLES = json.loads((ROOT / "tests/cases/termcal_tables.json").read_text())["corners"]
WORD_PS = 1000               # clk_word period
MV = 1e-3
SETTLE_WORDS = 32            # the register default
OFFSET_BOUND_V = 2 * MV      # the sense path's comparator offset after auto-zero; termcal's is the same circuit
NOISE_V = 0.3 * MV           # rms per decision, as the trim cases' noisy runs
CMP_CLOCKS = 2 * 5 * 3       # two searches of 5 bits, 3 votes a bit
HOLD_WORDS = 2000


def run_words(settle_words):
    """Words from the start edge to done: 10 decisions of settle + 1, three 6-word clocks and the step word, and
    the word that commits the midpoint."""
    return 10 * (settle_words + 1 + 18 + 1) + 1


def reference_search(too_high, trials=None):
    """The 5-bit SAR the logic runs, on too_high(code) -> 0/1: the largest code not too high, where the reading
    rises with the code. trials, a list, gets the codes tried."""
    code = 0
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        if trials is not None:
            trials.append(trial)
        if not too_high(trial):
            code = trial
    return code


def reference_codes(comparator):
    """(straight, swapped, midpoint) of a noise-free comparator, as the logic must find them."""
    straight = reference_search(lambda c: comparator.decide(c, 0))
    swapped = reference_search(lambda c: 1 - comparator.decide(c, 1))
    return straight, swapped, (straight + swapped + 1) >> 1


def rounded_code(table_v):
    """The code a noise-free, offset-free straight search gives: the largest code reading 0 (the reference sits
    half an LSB of conductance past 50 ohm, so that code is the rounded one)."""
    return reference_codes(ReplicaComparator(table_v, 0.0))[0]


class StuckComparator:
    """A comparator that never flips."""

    def __init__(self, level):
        self.level = level

    def decide(self, code, swap):
        return self.level


async def reset(dut, settle_words=SETTLE_WORDS):
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.abort.value = 0
    dut.cmp_bit.value = 0
    dut.settle_words.value = settle_words
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def answer(dut, bit):
    """The comparator's bit: unresolved (the other value, stricter than the last decision it really holds) until
    1.5 words after its clock rose, then the answer, held to the next clock."""
    await Timer(WORD_PS // 2, unit="ps")
    dut.cmp_bit.value = 1 - int(bit)
    await Timer(WORD_PS, unit="ps")
    dut.cmp_bit.value = int(bit)


async def term_run(dut, comparator, settle_words=SETTLE_WORDS, abort_word=None):
    """One run from start to done against `comparator`; the clocking checked at every word (settle after a code or
    swap change, cmp_clk 2 words high, 30 clocks). Returns the outcome; with abort_word, stops at that word with the
    run still going and returns what it saw so far."""
    dut.settle_words.value = settle_words
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0
    await ReadOnly()
    assert read_int(dut.busy) and not read_int(dut.done), "start must raise busy and clear done at once"
    last = (read_int(dut.rep_code), read_int(dut.swap))
    change_word, rise_word, clocks, word = 0, None, 0, 0
    probes = [last]
    limit = run_words(settle_words) + 10
    while True:
        await RisingEdge(dut.clk)
        word += 1
        await ReadOnly()
        assert word <= limit, f"no done after {limit} words"
        if abort_word is not None and word >= abort_word:
            return {"word": word, "clocks": clocks, "probes": probes}
        if read_int(dut.done):
            break
        assert read_int(dut.busy), f"word {word}: busy low before done"
        now = (read_int(dut.rep_code), read_int(dut.swap))
        if now != last:
            change_word, last = word, now
            probes.append(now)
        cmp_clk = read_int(dut.cmp_clk)
        if cmp_clk and rise_word is None:
            assert word - change_word >= settle_words, \
                f"word {word}: decision {word - change_word} words after a code or swap change"
            cocotb.start_soon(answer(dut, comparator.decide(*now)))
            clocks += 1
            rise_word = word
        elif not cmp_clk and rise_word is not None:
            assert word - rise_word == 2, f"word {word}: cmp_clk high {word - rise_word} words, not 2"
            rise_word = None
    outcome = {"code": read_int(dut.code), "fail": read_int(dut.fail), "noflip": read_int(dut.noflip),
               "words": word, "clocks": clocks, "probes": probes}
    assert clocks == CMP_CLOCKS, f"{clocks} comparator clocks, want {CMP_CLOCKS}"
    for _ in range(4):                    # done holds, and the code with it, until the next start
        await FallingEdge(dut.clk)
        assert read_int(dut.done) and not read_int(dut.busy) and read_int(dut.code) == outcome["code"]
        assert not read_int(dut.cmp_clk) and not read_int(dut.swap)
    return outcome


def start_clock(dut):
    Clock(dut.clk, WORD_PS, unit="ps", impl="gpi").start()   # C clock: the Python one costs most of the run


@cocotb.test()
async def outputs_known_in_reset(dut):
    """Every output is 0/1 while rst_n is low, before any clock edge: idle, code 15, replica code 0."""
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.abort.value = 0
    dut.cmp_bit.value = 0
    dut.settle_words.value = SETTLE_WORDS
    await Timer(1, unit="ps")
    for name in ("cmp_clk", "rep_code", "code", "swap", "busy", "done", "fail", "noflip"):
        assert getattr(dut, name).value.is_resolvable, f"{name} is {getattr(dut, name).value} in reset"
    assert read_int(dut.busy) == 0 and read_int(dut.done) == 0 and read_int(dut.code) == 15
    assert read_int(dut.rep_code) == 0


@cocotb.test()
async def matches_reference_search(dut):
    """Noise-free, offsets 0 and +-2 mV, each corner's table, back to back with no reset between runs: the straight
    and swapped results and the midpoint exactly the reference search's, no fail, 521 words (10 x (32 + 20) + 1),
    and the straight search's probes the reference's trials (16, then each bit kept or cleared, the next set)."""
    start_clock(dut)
    await reset(dut)
    misses = []
    for corner, table in TABLES.items():
        for offset_mv in (0.0, 2.0, -2.0):
            comparator = ReplicaComparator(table, offset_mv * MV)
            straight, swapped, wanted = reference_codes(comparator)
            outcome = await term_run(dut, comparator)
            probes = [code for code, swap in outcome["probes"] if swap == 0]
            dut._log.info(f"{corner}, offset {offset_mv:+.0f} mV: code {outcome['code']} (reference {straight} / "
                          f"{swapped} -> {wanted}), {outcome['words']} words, straight probes {probes}")
            if (outcome["code"], outcome["fail"], outcome["words"]) != (wanted, 0, run_words(SETTLE_WORDS)):
                misses.append(f"{corner} {offset_mv:+.0f} mV: code {outcome['code']} want {wanted}, fail "
                              f"{outcome['fail']}, {outcome['words']} words")
            trials = []
            reference_search(lambda c: comparator.decide(c, 0), trials)
            if probes != trials:
                misses.append(f"{corner} {offset_mv:+.0f} mV: straight probes {probes}, the SAR's {trials}")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def converges_at_each_corner(dut):
    """Each corner's table, comparator offset +2 and -2 mV, 0.3 mV rms of noise a decision (fixed seeds): no fail,
    and the committed code within 1 of the noise-free, offset-free straight search's code (the rounded one)."""
    start_clock(dut)
    await reset(dut)
    misses = []
    for seed, (corner, table) in enumerate(TABLES.items(), start=1):
        for offset_v in (OFFSET_BOUND_V, -OFFSET_BOUND_V):
            comparator = ReplicaComparator(table, offset_v, noise_v=NOISE_V, seed=seed)
            outcome = await term_run(dut, comparator)
            wanted = rounded_code(table)
            dut._log.info(f"{corner}, offset {offset_v / MV:+.0f} mV, noise {NOISE_V / MV:.1f} mV, seed {seed}: "
                          f"code {outcome['code']} (rounded {wanted}), fail {outcome['fail']}")
            if outcome["fail"] or abs(outcome["code"] - wanted) > 1:
                misses.append(f"{corner} {offset_v / MV:+.0f} mV: code {outcome['code']}, rounded {wanted}, "
                              f"fail {outcome['fail']}")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def other_settle_lengths(dut):
    """settle_words 0, 8 and 255 on the tt table, +2 mV: the same code as at 32, words 10 x (settle + 20) + 1
    (2,751 at 255, under the 4,000-word TERM_TIMEOUT default)."""
    start_clock(dut)
    await reset(dut)
    comparator = ReplicaComparator(TABLES["tt"], OFFSET_BOUND_V)
    wanted = reference_codes(comparator)[2]
    misses = []
    for settle_words in (0, 8, 255):
        outcome = await term_run(dut, comparator, settle_words=settle_words)
        if (outcome["code"], outcome["fail"], outcome["words"]) != (wanted, 0, run_words(settle_words)):
            misses.append(f"settle {settle_words}: code {outcome['code']} want {wanted}, fail {outcome['fail']}, "
                          f"{outcome['words']} words want {run_words(settle_words)}")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def stuck_comparator_fails(dut):
    """A comparator stuck at 0 and one stuck at 1: each search runs to a range end (straight 31 / swapped 0, and
    the other way round), fail and noflip set."""
    start_clock(dut)
    await reset(dut)
    misses = []
    for level in (0, 1):
        outcome = await term_run(dut, StuckComparator(level))
        ends = (read_int(dut.straight), read_int(dut.swapped))
        dut._log.info(f"stuck at {level}: searches {ends}, code {outcome['code']}, fail {outcome['fail']}, "
                      f"noflip {outcome['noflip']}")
        if not (outcome["fail"] and outcome["noflip"]) or ends != ((31, 0) if level == 0 else (0, 31)):
            misses.append(f"stuck at {level}: searches {ends}, fail {outcome['fail']}, noflip {outcome['noflip']}")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def holds_code_after_fail(dut):
    """A good run commits its code; a stuck one after it flags fail and commits its own. Then 2,000 words with the
    comparator toggling every word: code, replica code, done, fail and noflip held, busy, cmp_clk and swap low."""
    start_clock(dut)
    await reset(dut)
    await term_run(dut, ReplicaComparator(TABLES["fast"], OFFSET_BOUND_V))
    outcome = await term_run(dut, StuckComparator(1))
    assert outcome["fail"], "a stuck comparator must fail"
    held = {name: read_int(getattr(dut, name)) for name in ("code", "rep_code", "done", "fail", "noflip")}
    faults = []
    for n in range(HOLD_WORDS):
        await FallingEdge(dut.clk)
        dut.cmp_bit.value = n & 1
        now = {name: read_int(getattr(dut, name)) for name in held}
        idle = {name: read_int(getattr(dut, name)) for name in ("busy", "cmp_clk", "swap")}
        if now != held or any(idle.values()):
            faults.append(f"word {n}: {now} (held {held}), {idle}")
    assert not faults, "; ".join(faults[:4])


@cocotb.test()
async def abort_stops_and_holds(dut):
    """abort high in the swapped search: from the next edge busy, cmp_clk and swap low, the code committed by the run
    before held, done, fail and noflip low; a start while abort is high is ignored, and it stays idle after."""
    start_clock(dut)
    await reset(dut)
    comparator = ReplicaComparator(TABLES["slow"], -OFFSET_BOUND_V)
    first = await term_run(dut, comparator)
    await term_run(dut, comparator, abort_word=400)
    assert read_int(dut.swap), "abort at word 400 should fall in the swapped search"
    await FallingEdge(dut.clk)
    dut.abort.value = 1
    faults = []
    for n in range(150):
        if n == 50:
            dut.start.value = 1
        await RisingEdge(dut.clk)
        await ReadOnly()
        found = {name: read_int(getattr(dut, name)) for name in ("busy", "cmp_clk", "swap", "done", "fail", "noflip")}
        if any(found.values()) or read_int(dut.code) != first["code"]:
            faults.append(f"edge {n}: {found}, code {read_int(dut.code)} (held {first['code']})")
        await FallingEdge(dut.clk)
        dut.start.value = 0
        if n == 100:
            dut.abort.value = 0
    assert not faults, "; ".join(faults[:4])
