"""cocotb case of ss_lms trained on the corner's link model (model/corner.py): for each channel named in
MODEL_KERNELS (name=kernel npz, comma separated), ADAPT from its codes in MODEL_START_CODES (JSON, by channel;
pre 0, main 60, post1 0, post2 0 where not given) until settled; words, settled codes and the code trace go to
MODEL_REPORT_DIR/train_<name>.json."""
import json
import os
import time
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from model import corner, farend, link
from txslice import measure
from txslice.slice import TAPS, WORD_BITS

WORD_PS = 1000
TIMEOUT_WORDS = 30_000        # ADAPT's time-out (doc/logic.rst): above the specification's 20,000
START_CODES = corner.START_CODES
REGISTERS = {"update_words": 32, "blank_words": 16, "settle_updates": 16, "main_min": 40}   # reset values


def channels():
    """[(name, kernel file)] from MODEL_KERNELS; a missing or garbled list fails the case."""
    text = os.environ.get("MODEL_KERNELS", "")
    pairs = [item.partition("=") for item in text.split(",") if item]
    if not pairs or any(not name or not path for name, _, path in pairs):
        raise AssertionError(f"MODEL_KERNELS must list name=path pairs, got {text!r}")
    return [(name, Path(path)) for name, _, path in pairs]


def start_codes(name):
    """The channel's start codes from MODEL_START_CODES (START_CODES if unset or not listed); garbled fails."""
    text = os.environ.get("MODEL_START_CODES", "")
    if not text:
        return dict(START_CODES)
    try:
        listed = json.loads(text)
    except ValueError as exc:
        raise AssertionError(f"MODEL_START_CODES is not JSON: {text!r}") from exc
    if not isinstance(listed, dict):
        raise AssertionError(f"MODEL_START_CODES must map channels to codes, got {text!r}")
    if name not in listed:
        return dict(START_CODES)
    try:
        return link.checked_codes(listed[name], ValueError)
    except ValueError as exc:
        raise AssertionError(f"MODEL_START_CODES for {name}: {exc}") from exc


def codes_of(dut):
    return {"pre": int(dut.code_pre.value), "main": int(dut.code_main.value),
            "post1": int(dut.code_post1.value), "post2": int(dut.code_post2.value)}


async def reset(dut, codes):
    dut.start.value = 0
    dut.run.value = 0
    dut.fb_valid.value = 0
    dut.fb_err.value = 0
    dut.fb_dec.value = 0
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


async def adapt(dut, kern):
    """Start, then one word a cycle: the codes in force through the link model, the far end's feedback
    pulsed on fb_valid, until settled or TIMEOUT_WORDS."""
    bits = measure.prbs(corner.DATA_PRBS[0], TIMEOUT_WORDS * WORD_BITS, corner.DATA_PRBS[1])
    bits = bits.reshape(TIMEOUT_WORDS, WORD_BITS)
    line = corner.BlockLink(kern, TIMEOUT_WORDS)
    far = farend.FarEnd()
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    dut.run.value = 1
    trace = []
    wall = time.perf_counter()
    for w in range(TIMEOUT_WORDS):
        codes = codes_of(dut)
        if not trace or trace[-1][1] != codes:
            trace.append((w, codes))
        feedback = far.word(line.word(bits[w], codes))
        if feedback is None:
            dut.fb_valid.value = 0
        else:
            dut.fb_valid.value = 1
            dut.fb_err.value = feedback.err
            dut.fb_dec.value = feedback.fb_dec
        await FallingEdge(dut.clk)
        if int(dut.settled.value):
            break
    dut.fb_valid.value = 0
    dut.run.value = 0
    await FallingEdge(dut.clk)
    return {"settled": bool(int(dut.settled.value)), "words": int(dut.words.value), "codes": codes_of(dut),
            "rail": int(dut.rail.value), "trace": trace, "wall_s": time.perf_counter() - wall,
            "target_mv": 1e3 * far.target_v}


@cocotb.test()
async def trains_on_model(dut):
    """ss_lms through ADAPT on each listed channel's corner model: settles within the time-out."""
    report_dir = Path(os.environ.get("MODEL_REPORT_DIR", "."))
    report_dir.mkdir(parents=True, exist_ok=True)
    unsettled = []
    for name, path in channels():
        kern = corner.Kernels.load(path)
        await reset(dut, start_codes(name))
        result = await adapt(dut, kern)
        dut._log.info(f"{name}: {'settled' if result['settled'] else 'not settled'} after {result['words']} "
                      f"words ({result['wall_s']:.1f} s wall), codes {result['codes']}, rail {result['rail']:03b}")
        (report_dir / f"train_{name}.json").write_text(json.dumps(result))
        if not result["settled"]:
            unsettled.append(name)
    assert not unsettled, f"not settled within {TIMEOUT_WORDS} words: {unsettled}"
