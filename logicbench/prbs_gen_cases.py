"""cocotb cases for rtl/prbs_gen.sv against txslice.measure.prbs (toplevel prbs_gen)."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from txslice.measure import prbs

ORDERS = {0: 7, 1: 15, 2: 31, 3: 31}    # order_sel -> order
WORD_BITS = 20


def reference_words(order, count, seed):
    """count words of prbs(order, ..., seed), word[i] = bit 20n+i."""
    bits = prbs(order, WORD_BITS * count, seed=seed)
    return [sum(int(b) << i for i, b in enumerate(bits[WORD_BITS * n:WORD_BITS * (n + 1)])) for n in range(count)]


def word_value(dut):
    value = dut.word.value
    assert value.is_resolvable, f"word is {value} (X or Z)"
    return value.to_unsigned()


async def start(dut):
    """Clock on, reset for 3 cycles, release at a falling edge; inputs idle."""
    dut.rst_n.value = 0
    dut.order_sel.value = 0
    dut.seed.value = 1
    dut.load.value = 0
    dut.advance.value = 0
    Clock(dut.clk, 1000, unit="ps").start()
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def cycle(dut, load=0, advance=0):
    """Drive load/advance for one rising edge (set at a falling edge); return word after that edge."""
    dut.load.value = load
    dut.advance.value = advance
    await FallingEdge(dut.clk)
    return word_value(dut)


async def check_sequence(dut, order_sel, seed, reference_seed, count):
    """Load seed, then count advances must give the reference words in order."""
    dut.order_sel.value = order_sel
    dut.seed.value = seed
    assert await cycle(dut, load=1) == 0, "load must clear word"
    expected = reference_words(ORDERS[order_sel], count, reference_seed)
    for n, want in enumerate(expected):
        got = await cycle(dut, advance=1)
        assert got == want, f"order_sel {order_sel} seed {seed:#x} word {n}: {got:#07x}, want {want:#07x}"


@cocotb.test()
async def outputs_known_in_and_after_reset(dut):
    """word is 0, never X/Z, from the moment rst_n is low (inputs still undriven) and after release."""
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    assert word_value(dut) == 0, "word must be 0 while rst_n is low, before any clock edge"
    Clock(dut.clk, 1000, unit="ps").start()
    for _ in range(4):                      # clock running, load/advance/seed still X
        await FallingEdge(dut.clk)
        assert word_value(dut) == 0
    dut.order_sel.value = 1
    dut.seed.value = 0x1d3
    dut.load.value = 0
    dut.advance.value = 0
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(4):
        assert await cycle(dut) == 0, "no advance after release: word stays 0"


@cocotb.test()
async def every_order_two_seeds(dut):
    """Each order_sel (3 as PRBS31), two seeds, one with the register's top bit set, over more than 3 words."""
    await start(dut)
    seeds = {0: (0x15, 0x41), 1: (0x1d3, 0x4abc), 2: (0x1d3, 0x4000_1234), 3: (0x0765_4321, 0x7fff_fffe)}
    for order_sel, pair in seeds.items():
        for seed in pair:
            await check_sequence(dut, order_sel, seed, seed, 8)
    # PRBS7 past one period (127 bits = 6.35 words) and a PRBS15 run of 60 words
    await check_sequence(dut, 0, 0x41, 0x41, 140)
    await check_sequence(dut, 1, 0x1d3, 0x1d3, 60)


@cocotb.test()
async def zero_and_oversized_seeds(dut):
    """An all-zero seed (or one whose low `order` bits are zero) runs as seed 1; bits above order are ignored."""
    await start(dut)
    for order_sel in ORDERS:
        await check_sequence(dut, order_sel, 0, 1, 6)
    await check_sequence(dut, 0, 0x80, 1, 6)                     # PRBS7: only bit 7 set -> zero -> 1
    await check_sequence(dut, 1, 0x7fff_8000, 1, 6)              # PRBS15: all high bits, zero low 15
    await check_sequence(dut, 0, 0x7fff_ff80 | 0x15, 0x15, 6)    # PRBS7 uses 0x15 only


@cocotb.test()
async def latency_hold_and_load_priority(dut):
    """First word on the first advance edge after load; advance low holds; load beats advance."""
    await start(dut)
    order_sel, seed = 1, 0x2345
    expected = reference_words(15, 6, seed)
    dut.order_sel.value = order_sel
    dut.seed.value = seed
    assert await cycle(dut, load=1, advance=1) == 0, "load with advance: load wins, word 0"
    for _ in range(3):
        assert await cycle(dut) == 0, "no advance yet: word stays 0"
    assert await cycle(dut, advance=1) == expected[0], "bits 0..19 one edge after the first advance"
    assert await cycle(dut, advance=1) == expected[1]
    for _ in range(2):
        assert await cycle(dut) == expected[1], "advance low holds word"
    assert await cycle(dut, advance=1) == expected[2], "no word skipped over the gap"
    # reload mid-stream restarts the sequence
    assert await cycle(dut, load=1) == 0
    assert await cycle(dut, advance=1) == expected[0]


@cocotb.test()
async def runs_without_load_and_after_order_change(dut):
    """Out of reset the register holds 1; an order change leaving zero active bits restarts from 1."""
    await start(dut)
    dut.order_sel.value = 1
    for n, want in enumerate(reference_words(15, 5, 1)):
        assert await cycle(dut, advance=1) == want, f"seed-1 sequence after reset, word {n}"
    dut.order_sel.value = 2
    dut.seed.value = 0x80                   # PRBS31-live, but its low 7 bits are zero
    await cycle(dut, load=1)
    dut.order_sel.value = 0
    for n, want in enumerate(reference_words(7, 5, 1)):
        assert await cycle(dut, advance=1) == want, f"PRBS7 from a zero low-7 register, word {n}"
