"""Far-end bench of the link model: slicer, sign-sign adapted target level, error sign, and one bit's
feedback (e_k, d_k+1, d_k, d_k-1, d_k-2) every few words for the transmitter's tap adaptation."""
from dataclasses import dataclass

import numpy as np

WORD_BITS = 20
TARGET_STEP_V = 0.5e-3        # V a bit: tracks the cursor within a few words, dithers by 0.5 mV
FEEDBACK_WORDS = 4            # one feedback sample every 4 words (the toggle handshake's rate)
POSITION_STRIDE = 7           # the sampled bit moves 7 places a feedback, over positions 0..18


class FarEndError(ValueError):
    """Samples the far end can't use."""


@dataclass(frozen=True)
class Feedback:
    """One bit's error sign (1: y_k above target x d_k) and decisions (1: positive)."""
    err: int
    dec_next: int       # d_k+1
    dec: int            # d_k
    dec_prev1: int      # d_k-1
    dec_prev2: int      # d_k-2
    position: int       # bit of the word

    @property
    def fb_dec(self):
        """{d_k+1, d_k, d_k-1, d_k-2} as the logic's 4-bit bus."""
        return (self.dec_next << 3) | (self.dec << 2) | (self.dec_prev1 << 1) | self.dec_prev2


class FarEnd:
    """Decides each sample y_k (d_k = y_k > 0), adapts its target to the median |y_k| by sign-sign steps,
    and every FEEDBACK_WORDS words returns one sample's feedback; positions 0..18 keep d_k+1 in the word."""

    def __init__(self, target_v=0.0, step_v=TARGET_STEP_V, feedback_words=FEEDBACK_WORDS):
        if not step_v > 0 or feedback_words < 1:
            raise FarEndError("step must be positive and feedback_words at least 1")
        self.target_v = float(target_v)
        self.step_v = float(step_v)
        self.feedback_words = int(feedback_words)
        self.words = 0
        self.position = 0
        self._last = [0, 0]                      # d of the previous word's last two bits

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
        history = self._last + d                       # history[k + 2] = d_k
        self._last = d[-2:]
        feedback = None
        if self.words % self.feedback_words == 0:
            k = self.position
            feedback = Feedback(err[k], d[k + 1], d[k], history[k + 1], history[k], k)
            self.position = (self.position + POSITION_STRIDE) % (WORD_BITS - 1)
        self.words += 1
        return feedback
