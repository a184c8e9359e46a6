"""cocotb cases for rtl/prbs_chk.sv, fed with words of txslice.measure.prbs (toplevel prbs_chk)."""
import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from txslice.measure import prbs

ORDERS = {0: 7, 1: 15, 2: 31}           # order_sel -> order
WORD_BITS = 20
# words a clean stream needs before lock: order bits to fill the register, then one whole matching word
LOCK_WORDS = {7: 2, 15: 2, 31: 3}
COUNT_LAG = 2                           # err_count runs two words behind the word (pipelined popcount and add)


def to_words(bits):
    bits = np.asarray(bits).reshape(-1, WORD_BITS)
    return [int(sum(int(b) << i for i, b in enumerate(row))) for row in bits]


def stream(order, count, seed, offset=0):
    """count words of prbs(order, ..., seed) starting at bit offset (any phase is a valid stream)."""
    return to_words(prbs(order, offset + WORD_BITS * count, seed=seed)[offset:])


def popcount(x):
    return bin(x).count("1")


def outputs(dut):
    locked, count = dut.locked.value, dut.err_count.value
    assert locked.is_resolvable and count.is_resolvable, f"locked {locked}, err_count {count} (X or Z)"
    return int(locked), count.to_unsigned()


async def start(dut, order_sel):
    """Clock on (once per case), then reset."""
    Clock(dut.clk, 1000, unit="ps", impl="gpi").start()   # C clock: the Python one costs a share of every word
    await reset(dut, order_sel)


async def reset(dut, order_sel):
    """rst_n low for 3 cycles, released at a falling edge; inputs idle."""
    dut.rst_n.value = 0
    dut.order_sel.value = order_sel
    dut.clear.value = 0
    dut.valid.value = 0
    dut.word.value = 0
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def flush(dut):
    """valid low for COUNT_LAG edges, so that err_count includes every word sent."""
    dut.valid.value = 0
    for _ in range(COUNT_LAG):
        await RisingEdge(dut.clk)         # rising edges: a Timer may end on the falling edge's own instant
    await FallingEdge(dut.clk)


async def send(dut, word, valid=1, clear=0):
    """Present one word for one rising edge (set at a falling edge), flush the count's pipeline, and return
    (locked, err_count) with that word counted."""
    dut.word.value = word
    dut.valid.value = valid
    dut.clear.value = clear
    await FallingEdge(dut.clk)
    await flush(dut)
    return outputs(dut)


async def lock_on(dut, words, order):
    """Send clean words until locked; the count needed is bounded by LOCK_WORDS. Returns words used."""
    for n, word in enumerate(words):
        locked, count = await send(dut, word)
        if locked:
            assert n + 1 <= LOCK_WORDS[order], f"PRBS{order} locked after {n + 1} words, bound {LOCK_WORDS[order]}"
            assert count == 0, "count starts at 0 on lock"
            return n + 1
    raise AssertionError(f"PRBS{order} did not lock in {len(words)} clean words")


@cocotb.test()
async def outputs_known_in_and_after_reset(dut):
    """locked 0 and err_count 0, never X/Z, while rst_n is low (inputs undriven) and after release."""
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    assert outputs(dut) == (0, 0), "reset values before any clock edge"
    Clock(dut.clk, 1000, unit="ps", impl="gpi").start()
    for _ in range(4):                      # clock running, every other input still X
        await FallingEdge(dut.clk)
        assert outputs(dut) == (0, 0)
    dut.order_sel.value = 1
    dut.clear.value = 0
    dut.valid.value = 0
    dut.word.value = 0
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(4):
        assert await send(dut, 0, valid=0) == (0, 0)


@cocotb.test()
async def locks_on_clean_stream_each_order(dut):
    """From reset and after random words, a clean stream at any bit phase locks within LOCK_WORDS, then 0 errors."""
    rng = np.random.default_rng(11)
    Clock(dut.clk, 1000, unit="ps", impl="gpi").start()
    for order_sel, order in ORDERS.items():
        await reset(dut, order_sel)
        seed = int(rng.integers(1, 1 << order))
        used = await lock_on(dut, stream(order, 6, seed, offset=13), order)
        dut._log.info(f"PRBS{order}: locked after {used} words from reset")
        # random words leave junk in the register; the running shift must flush it
        dut.clear.value = 1
        await FallingEdge(dut.clk)
        for word in rng.integers(0, 1 << WORD_BITS, 10):
            await send(dut, int(word))
        words = stream(order, 60, seed, offset=7)
        used = await lock_on(dut, words, order)
        for n, word in enumerate(words[used:]):
            assert await send(dut, word) == (1, 0), f"PRBS{order}: clean word {n} after lock must stay locked, 0 errors"


@cocotb.test()
async def counts_exactly_the_flipped_bits(dut):
    """1 bit flipped in one word and 3 in another: err_count 1, then 4; errors don't upset the prediction."""
    Clock(dut.clk, 1000, unit="ps", impl="gpi").start()
    for order_sel, order in ORDERS.items():
        await reset(dut, order_sel)
        words = stream(order, 40, 0x53)
        used = await lock_on(dut, words, order)
        flips = {used + 4: 1 << 0, used + 9: (1 << 3) | (1 << 11) | (1 << 19)}    # first, middle and last bit
        expected = 0
        for n in range(used, len(words)):
            expected += popcount(flips.get(n, 0))
            locked, count = await send(dut, words[n] ^ flips.get(n, 0))
            assert locked == 1 and count == expected, f"PRBS{order} word {n}: count {count}, want {expected}"
        assert expected == 4


@cocotb.test()
async def random_words(dut):
    """Random words never lock (chance 2^-20 a word); once locked, random words cost about half their bits."""
    rng = np.random.default_rng(5)
    Clock(dut.clk, 1000, unit="ps", impl="gpi").start()
    for order_sel, order in ORDERS.items():
        await reset(dut, order_sel)
        for n, word in enumerate(rng.integers(0, 1 << WORD_BITS, 1500)):
            assert await send(dut, int(word)) == (0, 0), f"PRBS{order}: locked or counted on random word {n}"
    # locked on PRBS15, then 400 random words: exact count from the prediction, and ~half of 8000 bits
    await reset(dut, 1)
    words = stream(15, 402, 0x2bad)
    used = await lock_on(dut, words, 15)
    received = [int(w) for w in rng.integers(0, 1 << WORD_BITS, len(words) - used)]
    expected = sum(popcount(p ^ r) for p, r in zip(words[used:], received))
    for word in received:
        locked, count = await send(dut, word)
    assert locked == 1 and count == expected, f"count {count}, want {expected}"
    bits = WORD_BITS * len(received)
    assert abs(count - bits / 2) < 6 * np.sqrt(bits / 4), f"{count} errors in {bits} random bits: not about half"


@cocotb.test()
async def constant_streams_never_lock(dut):
    """A dead link (all zeros) or a stuck-high one must not lock: the zero register predicts all zeros."""
    Clock(dut.clk, 1000, unit="ps", impl="gpi").start()
    for order_sel, order in ORDERS.items():
        for constant in (0, (1 << WORD_BITS) - 1):
            await reset(dut, order_sel)
            for n in range(100):
                assert await send(dut, constant) == (0, 0), f"PRBS{order} locked on constant {constant:#x}, word {n}"


@cocotb.test()
async def saturates_at_ffff(dut):
    """Locked on PRBS7, then all-zero words: exact count below 16'hffff, then held at 16'hffff, no wrap."""
    await start(dut, 0)
    seed = 0x5a
    total_words = 8000
    words = stream(7, total_words, seed)
    used = await lock_on(dut, words, 7)
    # errors on an all-zero input are the ones of each predicted word
    running = np.cumsum([popcount(w) for w in words[used:]])
    below = int(np.searchsorted(running, 0xffff)) - 100     # words that leave the count short of saturation
    assert running[below - 1] < 0xffff
    dut.word.value = 0
    dut.valid.value = 1
    await Timer(below * 1000, unit="ps")                     # let Icarus run the words without a Python await each
    await flush(dut)
    assert outputs(dut) == (1, int(running[below - 1])), f"exact count after {below} zero words"
    dut.valid.value = 1
    await Timer(300 * 1000, unit="ps")
    assert outputs(dut) == (1, 0xffff), "saturated"
    await Timer(2000 * 1000, unit="ps")
    assert outputs(dut) == (1, 0xffff), "held at 16'hffff after 2000 more error words"


@cocotb.test()
async def clear_and_valid_gaps(dut):
    """valid low ignores the word; clear unlocks and zeroes the count, holds off lock while high; relock after."""
    await start(dut, 1)
    words = stream(15, 80, 0x1234)
    used = await lock_on(dut, words, 15)
    n = used
    for _ in range(5):                      # garbage with valid low: ignored, stream resumes where it left off
        assert await send(dut, 0xabcde, valid=0) == (1, 0)
    for k in range(3):                      # 2 errors a word
        assert await send(dut, words[n] ^ 0x3) == (1, 2 * (k + 1))
        n += 1
    assert await send(dut, words[n], clear=1) == (0, 0), "clear: unlocked, count 0"
    n += 1
    for _ in range(4):                      # clean words while clear stays high: no lock
        assert await send(dut, words[n], clear=1) == (0, 0)
        n += 1
    assert await send(dut, words[n]) == (1, 0), "register kept shifting under clear: relocks on the first word"
    n += 1
    for _ in range(10):
        assert await send(dut, words[n]) == (1, 0)
        n += 1
    # clear with unlocked random junk, then relock within the bound
    await send(dut, 0x12345, clear=1)
    for _ in range(5):
        assert await send(dut, 0x54321 ^ n) == (0, 0)
    await lock_on(dut, words[n:], 15)
