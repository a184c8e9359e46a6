"""Constants of the transmitter slice, shared by the benches, the model and the dev scripts."""

UI = 50e-12                      # s, 20 Gb/s
BIT_RATE = 1 / UI
WORD_BITS = 20                   # parallel word from the logic, 1 GHz
WORD = WORD_BITS * UI
FRAME = 4 * UI                   # one quarter-rate clock period: four slots
SLOTS = 4
TAPS = ("pre", "main", "post1", "post2")
SIZE = {"pre": 1, "main": 4, "post1": 2, "post2": 1}          # mux and output-stage size, units of 1.5 mA
BITS_OF = {"pre": 5, "main": 6, "post1": 5, "post2": 5}        # DAC bits
CODE_MAX = {tap: 2 ** bits - 1 for tap, bits in BITS_OF.items()}
LSB = {"pre": 50e-6, "main": 100e-6, "post1": 100e-6, "post2": 50e-6}   # A a DAC step
IREF = 50e-6                     # A, reference current into each DAC
TRIM_BITS = 7                    # phase-trim code of each clock predriver
TRIM_CENTRE = 64


def dac_unit(tap):
    """idac's unit parameter: its LSB in multiples of the 50 uA reference."""
    return int(round(LSB[tap] / IREF))
