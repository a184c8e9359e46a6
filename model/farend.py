"""Far-end bench of the link model: slicer, sign-sign adapted target level, error signs, and every few words one
transfer for the transmitter's tap adaptation: over every bit k decided since the last transfer, how many error
signs e_k agree with d_k+1, d_k-1 and d_k-2 (the three side taps' sign-sign products), and which signs of e_k and
d_k were seen."""
from dataclasses import dataclass

import numpy as np

WORD_BITS = 20
TARGET_STEP_V = 0.5e-3        # V a bit: tracks the cursor within a few words, dithers by 0.5 mV
FEEDBACK_WORDS = 4            # one transfer every 4 words (the toggle handshake's rate)
COUNTED_BITS = WORD_BITS - 1  # bits 0..18 of a word: bit 19's d_k+1 is the next word's
COUNT_MAX = 127               # 7-bit counts: at most 6 words a transfer


class FarEndError(ValueError):
    """Samples the far end can't use."""


@dataclass(frozen=True)
class Feedback:
    """One transfer: n bits counted; of them, pre / post1 / post2 bits whose error sign (1: y_k above target x
    d_k) equals d_k+1 / d_k-1 / d_k-2; seen = {d_k = 1, d_k = 0, e_k = 1, e_k = 0} among them, as the bus's 4
    bits."""
    n: int
    pre: int
    post1: int
    post2: int
    seen: int

    def bus(self):
        """The logic's feedback ports and their values."""
        return {"fb_n": self.n, "fb_pre": self.pre, "fb_post1": self.post1, "fb_post2": self.post2,
                "fb_seen": self.seen}


QUIET = Feedback(0, 0, 0, 0, 0)              # the bus between transfers


def random_transfer(rng, n=FEEDBACK_WORDS * COUNTED_BITS):
    """A transfer of random error signs and decisions, independent of each other and of the codes: each count
    binomial(n, 1/2), every sign seen (rng: a numpy Generator)."""
    return Feedback(n, *(int(c) for c in rng.binomial(n, 0.5, 3)), 0b1111)


class FarEnd:
    """Decides each sample y_k (d_k = y_k > 0), adapts its target to the median |y_k| by sign-sign steps, and
    every feedback_words words returns a transfer of the counts over the bits of those words (bits 0..18 of
    each, the one before a word's first two from the word before). `phase`: the first transfer comes at word
    phase. Error signs on the feedback (not the target's own loop) may be flipped at random (`flip`, the share;
    `flip_seed`) or stuck (`stuck_err`, 0 or 1)."""

    def __init__(self, target_v=0.0, step_v=TARGET_STEP_V, feedback_words=FEEDBACK_WORDS, phase=0, flip=0.0,
                 flip_seed=1, stuck_err=None):
        if not step_v > 0 or feedback_words < 1:
            raise FarEndError("step must be positive and feedback_words at least 1")
        if feedback_words * COUNTED_BITS > COUNT_MAX:
            raise FarEndError(f"{feedback_words} words a transfer: its counts pass {COUNT_MAX}")
        if not 0 <= phase < feedback_words:
            raise FarEndError(f"phase {phase} is not one of 0..{feedback_words - 1}")
        if not 0.0 <= flip <= 1.0 or stuck_err not in (None, 0, 1):
            raise FarEndError("flip is a share in 0..1 and stuck_err 0, 1 or None")
        self.target_v = float(target_v)
        self.step_v = float(step_v)
        self.feedback_words = int(feedback_words)
        self.words = -int(phase)
        self.flip = float(flip)
        self.stuck_err = stuck_err
        self._rng = np.random.default_rng(flip_seed)
        self._last = [0, 0]                      # d of the previous word's last two bits
        self._counts = np.zeros(4, dtype=int)    # n, pre, post1, post2 since the last transfer
        self._seen = 0

    def word(self, samples):
        """Decide one word of far-end samples (V, bit 0 first); returns a Feedback or None."""
        if samples is None:
            raise FarEndError("samples are missing")
        y = np.asarray(samples, dtype=float)
        if y.shape != (WORD_BITS,) or not np.all(np.isfinite(y)):
            raise FarEndError(f"a word is {WORD_BITS} finite samples, got shape {y.shape}")
        # Python floats and ints bit by bit: the same IEEE arithmetic as numpy scalars, a tenth of the time
        samples = y.tolist()
        d = [int(v > 0) for v in samples]
        err = [0] * WORD_BITS
        target, step = self.target_v, self.step_v
        for k, v in enumerate(samples):
            err[k] = int(v > target * (2 * d[k] - 1))
            # |y_k| above target moves it up: e_k == d_k exactly when |y_k| > target
            target += step if err[k] == d[k] else -step
        self.target_v = target
        history = np.array(self._last + d)       # history[k + 2] = d_k
        self._last = d[-2:]
        e = np.array(err[:COUNTED_BITS])
        if self.stuck_err is not None:
            e = np.full(COUNTED_BITS, self.stuck_err)
        elif self.flip:
            e = e ^ (self._rng.random(COUNTED_BITS) < self.flip)
        k = np.arange(COUNTED_BITS) + 2
        self._counts += [COUNTED_BITS, np.sum(e == history[k + 1]), np.sum(e == history[k - 1]),
                         np.sum(e == history[k - 2])]
        dk = history[k]
        self._seen |= (int(dk.any()) << 3) | (int(not dk.all()) << 2) | (int(e.any()) << 1) | int(not e.all())
        self.words += 1
        if self.words <= 0:                      # before the first period: nothing counted
            self._counts[:] = 0
            self._seen = 0
            return None
        if self.words % self.feedback_words:
            return None
        n, pre, post1, post2 = (int(c) for c in self._counts)
        feedback = Feedback(n, pre, post1, post2, self._seen)
        self._counts[:] = 0
        self._seen = 0
        return feedback
