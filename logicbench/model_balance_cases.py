"""cocotb cases of ss_lms on the long channel of one corner's link model (the kernel bank and tracking CDR of
logicbench/model_cases.py, named by MODEL_KERNELS and MODEL_CDR; the start codes by MODEL_START_CODES): the
balance over feedback phases and data seeds, error signs flipped at random, and feedback that stops in the
settle test's probe. Each case writes its runs to MODEL_REPORT_DIR (balance_runs.json, flipped_runs.json,
fail_hold.json).

The balance a case holds the codes to is where every side tap's correlation E[e_k d_k-j] is zero with the far
end sampling where its clock recovery stands. Each run's correlations come from the far end's counts over the
HOLD_WORDS words after it (its codes held, the recovery tracking, no flipped sign); the slopes (J, the change of
each correlation per LSB of each tap) from runs of the same link at fixed codes 2 LSB either side of the first
run's codes. The balance is then codes - J^-1 rho, a tap whose balance lies past a rail taken at that rail."""
import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

from logicbench import model_cases
from model import corner, farend
from txslice import measure
from txslice.slice import WORD_BITS

SIDE = ("pre", "post1", "post2")
SIDE_MAX = 31
CODE_CAP = 213
MAIN_MAX = 63
MAIN_RISE_POST1 = 28          # main rises while post1 has this code or less (rtl/ss_lms.sv)
PHASES = range(farend.FEEDBACK_WORDS)
# the data's PRBS15 seeds: 0x2a1's sequence is the default's shifted by 11,961 bits and aggressor 1's (PRBS15 from
# 0x5a5) by 27,937, both far past the long channel's 400-UI memory (0x5a5 itself would send the victim's own
# data as its crosstalk: post1's correlation then reads 0.36 against 0.02 at the same codes)
SEEDS = (corner.DATA_PRBS[1], 0x2a1)
BALANCE_LSB = 1.0             # every side code within 1 LSB of its balance
FLIPPED_LSB = 2.0             # with flipped error signs: within 2 LSB, or not settled (FAIL)
FLIP_SHARES = (0.10, 0.20, 0.30)
SLOPE_STEP = 2                # LSB either side of the codes for each slope
SLOPE_WORDS = 2000            # words a slope point runs, the first RELOCK_WORDS not counted
RELOCK_WORDS = 400            # the clock recovery's relock after a code change (its loop moves 1/64 UI a word)
FAIL_HOLD_WORDS = 1000        # words from the feedback's stop to run falling (ADAPT's time-out, shortened)


def long_channel():
    """(kernel bank, CDR settings, start codes) of the long channel from the environment; missing fails."""
    named = dict(model_cases.channels())
    if "long" not in named:
        raise AssertionError("MODEL_KERNELS names no long channel")
    settings = model_cases.cdr_settings("long")
    if settings is None:
        raise AssertionError("MODEL_CDR gives no clock recovery for the long channel")
    return corner.KernelBank.load(named["long"]), settings, model_cases.start_codes("long")


def report_dir():
    path = Path(os.environ.get("MODEL_REPORT_DIR", "."))
    path.mkdir(parents=True, exist_ok=True)
    return path


def correlations(bank, settings, lock, codes, words=SLOPE_WORDS, seed=SEEDS[1]):
    """Each side tap's mean e_k d_k-j at fixed codes, the far end sampling where its clock recovery tracks from
    grid index `lock`, over words RELOCK_WORDS .. words."""
    bits = measure.prbs(corner.DATA_PRBS[0], words * WORD_BITS, seed).reshape(words, WORD_BITS)
    line = model_cases.Sampler(bank, dict(settings, phase=int(round(lock))))
    far = farend.FarEnd()
    counts = np.zeros(4)
    for w in range(words):
        feedback = far.word(line.word(bits[w], codes))
        if feedback is not None and w >= RELOCK_WORDS:
            counts += (feedback.n, feedback.pre, feedback.post1, feedback.post2)
    return (2 * counts[1:] - counts[0]) / counts[0]


def slopes(bank, settings, lock, codes):
    """J[i, j]: the change of tap i's correlation per LSB of tap j, by central differences of SLOPE_STEP."""
    jac = np.zeros((3, 3))
    for j, tap in enumerate(SIDE):
        lo, hi = dict(codes), dict(codes)
        lo[tap] = max(0, codes[tap] - SLOPE_STEP)
        hi[tap] = min(SIDE_MAX, codes[tap] + SLOPE_STEP)
        jac[:, j] = (correlations(bank, settings, lock, hi) - correlations(bank, settings, lock, lo)) \
            / (hi[tap] - lo[tap])
    return jac


def balance(codes, rho, jac):
    """The balanced side codes (real) from codes, their correlations rho and slopes J: rho + J (b - codes) = 0;
    a tap whose balance lies past a rail is held at that rail and the others solved again."""
    if any(not isinstance(rho.get(t), float) or not np.isfinite(rho[t]) for t in SIDE) or jac.shape != (3, 3):
        raise ValueError(f"correlations {rho} or slopes of shape {jac.shape} are not whole")
    c = np.array([codes[t] for t in SIDE], dtype=float)
    r = np.array([rho[t] for t in SIDE], dtype=float)
    rails = {}
    for _ in range(len(SIDE)):
        d = np.zeros(len(SIDE))
        held = sorted(rails)
        free = [i for i in range(len(SIDE)) if i not in rails]
        d[held] = [rails[i] - c[i] for i in held]
        if free:
            d[free] = np.linalg.solve(jac[np.ix_(free, free)], -(r + jac @ d)[free])
        b = c + d
        past = [i for i in free if not 0 <= b[i] <= SIDE_MAX]
        if not past:
            break
        rails.update({i: 0 if b[i] < 0 else SIDE_MAX for i in past})
    return {t: float(np.clip(b[i], 0, SIDE_MAX)) for i, t in enumerate(SIDE)}


def main_ok(codes):
    """Main at its top code wherever post1's room and the cap allow it to rise (rtl/ss_lms.sv)."""
    room = 2 * (codes["main"] + 1) + 2 * codes["post1"] + codes["pre"] + codes["post2"] + 4 <= CODE_CAP
    return codes["main"] == MAIN_MAX or codes["post1"] > MAIN_RISE_POST1 or not room


def show(codes):
    return "/".join(str(codes[t]) for t in ("pre", "main", "post1", "post2"))


async def run(dut, bank, settings, start, **kw):
    await model_cases.reset(dut, start)
    return await model_cases.adapt(dut, bank, settings, **kw)


@cocotb.test()
async def balance_over_phases_and_seeds(dut):
    """The long channel from the start codes, the far end's transfers in each of the 4 word phases of its rate
    and the data from each of 2 PRBS15 seeds: every run settles within 20,000 words with every side code within
    1 LSB of its balance and main at its top code where post1 and the cap allow."""
    bank, settings, start = long_channel()
    runs, misses, jac = [], [], None
    for seed in SEEDS:
        for phase in PHASES:
            result = await run(dut, bank, settings, start, phase=phase, seed=seed)
            codes = result["codes"]
            if jac is None:
                jac = slopes(bank, settings, result["lock"], codes)
                dut._log.info(f"slopes (rows pre, post1, post2 per LSB of pre, post1, post2): {np.round(jac, 4).tolist()}")
            bal = balance(codes, result["hold_rho"], jac)
            off = {t: codes[t] - bal[t] for t in SIDE}
            ok = result["settled"] and result["words"] <= model_cases.TIMEOUT_WORDS \
                and all(abs(v) <= BALANCE_LSB for v in off.values()) and main_ok(codes)
            line = (f"phase {phase} seed {seed:#x}: {'settled' if result['settled'] else 'not settled'} after "
                    f"{result['words']} words at {show(codes)}, balance "
                    + " ".join(f"{t} {bal[t]:.2f}" for t in SIDE) + f", lock {result['lock']:.1f}")
            dut._log.info(line)
            runs.append({"phase": phase, "seed": seed, "settled": result["settled"], "words": result["words"],
                         "codes": codes, "lock": result["lock"], "wander_rms": result["wander_rms"],
                         "hold_rho": result["hold_rho"], "balance": bal, "offset_lsb": off, "ok": ok})
            if not ok:
                misses.append(line)
    (report_dir() / "balance_runs.json").write_text(json.dumps({"slopes": jac.tolist(), "runs": runs}))
    assert not misses, "; ".join(misses)


@cocotb.test()
async def flipped_signs_on_the_corner_model(dut):
    """The long channel with 10, 20 and 30% of the far end's error signs inverted at random: each run settles
    within 20,000 words with every side code within 2 LSB of its balance, or is not settled by then (ADAPT's
    time-out: FAIL) and holds its last balanced codes."""
    bank, settings, start = long_channel()
    runs, misses, jac = [], [], None
    for share in FLIP_SHARES:
        result = await run(dut, bank, settings, start, flip=share, flip_seed=1)
        codes = result["codes"]
        if jac is None:
            jac = slopes(bank, settings, result["lock"], codes)
        bal = balance(codes, result["hold_rho"], jac)
        off = {t: codes[t] - bal[t] for t in SIDE}
        if result["settled"]:
            ok = result["words"] <= model_cases.TIMEOUT_WORDS and all(abs(v) <= FLIPPED_LSB for v in off.values())
        else:
            ok = result["words"] == model_cases.TIMEOUT_WORDS and codes == result["balanced_codes"]
        line = (f"{share:.0%} flipped: {'settled' if result['settled'] else 'not settled'} after {result['words']}"
                f" words at {show(codes)}, balance " + " ".join(f"{t} {bal[t]:.2f}" for t in SIDE))
        dut._log.info(line)
        runs.append({"share": share, "settled": result["settled"], "words": result["words"], "codes": codes,
                     "balance": bal, "offset_lsb": off, "ok": ok})
        if not ok:
            misses.append(line)
    (report_dir() / "flipped_runs.json").write_text(json.dumps(runs))
    assert not misses, "; ".join(misses)


def in_pre_probe(dut):
    """The settle test's probe of pre, its probe code applied."""
    return int(dut.phase.value) in (2, 3) and int(dut.probe_tap.value) == 0 \
        and int(dut.code_pre.value) != int(dut.bal_pre.value)


@cocotb.test()
async def feedback_stop_in_a_probe_holds_balanced_codes(dut):
    """The long channel's feedback stops for good once pre sits at its probe code in the settle test; run then
    falls FAIL_HOLD_WORDS later, as at ADAPT's time-out: the codes go back to the balanced codes the probe
    started from, not the probe's."""
    bank, settings, start = long_channel()
    probe = {}

    def stop(d):
        if not probe and in_pre_probe(d):
            probe.update(pre=int(d.code_pre.value), balanced=model_cases.codes_of(d) | {"pre": int(d.bal_pre.value)})
        return bool(probe)

    result = await run(dut, bank, settings, start, stop=stop, timeout_after_stop=FAIL_HOLD_WORDS)
    report = {"probe": probe, "codes_before_run_fell": result["codes_before_run_fell"], "codes": result["codes"],
              "settled": result["settled"], "feedback_stopped": result["feedback_stopped"]}
    (report_dir() / "fail_hold.json").write_text(json.dumps(report))
    dut._log.info(f"feedback stopped at word {result['feedback_stopped']} in pre's probe ({probe}); codes "
                  f"{show(result['codes_before_run_fell'])} when run fell, {show(result['codes'])} after")
    assert probe, "the loop never reached pre's probe"
    assert not result["settled"], "settled without feedback"
    assert result["codes_before_run_fell"]["pre"] == probe["pre"], "pre left its probe code before run fell"
    assert result["codes"] == probe["balanced"], \
        f"codes {show(result['codes'])} after run fell, balanced {show(probe['balanced'])}"
