"""Constants of the transmitter slice, shared by the benches, the model and the dev scripts."""
import numbers
import re
from pathlib import Path

UI = 50e-12                      # s, 20 Gb/s
BIT_RATE = 1 / UI
WORD_BITS = 20                   # parallel word from the logic, 1 GHz
WORD = WORD_BITS * UI
FRAME = 4 * UI                   # one quarter-rate clock period: four slots
SLOTS = 4
TAPS = ("pre", "main", "post1", "post2")
CURSOR = {"pre": 1, "main": 0, "post1": -1, "post2": -2}    # tap carries b[n + CURSOR]
SIGN = {"pre": -1, "main": 1, "post1": -1, "post2": -1}      # side taps cross-wired onto the pads
SIZE = {"pre": 1, "main": 4, "post1": 2, "post2": 1}          # mux and output-stage size, units of 1.5 mA
BITS_OF = {"pre": 5, "main": 6, "post1": 5, "post2": 5}        # DAC bits
CODE_MAX = {tap: 2 ** bits - 1 for tap, bits in BITS_OF.items()}
LSB = {"pre": 50e-6, "main": 100e-6, "post1": 100e-6, "post2": 50e-6}   # A a DAC step
IREF = 50e-6                     # A, reference current into each DAC
TRIM_BITS = 7                    # phase-trim code of each clock predriver
TRIM_CENTRE = 64
TERM_BITS = 5                    # the pads' termination code (term_leg's cb0..cb4, termcal's replica rcb0..rcb4)
IREF_NETS = " ".join(f"iref_{tap}" for tap in TAPS)    # the benches' nets of the DACs' references
RTL = Path(__file__).resolve().parent.parent / "rtl"
CAP_FILES = ("tx_regs.sv", "ss_lms.sv")   # each holds the logic's CODE_CAP localparam


def code_sum(codes):
    """The summed tap current in 50 uA units, as the logic's code cap counts it: 2 main + 2 post1 + pre + post2."""
    return sum(dac_unit(tap) * codes[tap] for tap in TAPS)


def code_cap(rtl=RTL):
    """The logic's code cap (CODE_CAP in tx_regs.sv and ss_lms.sv); raises ValueError when a file lacks it or
    the two differ."""
    found = {}
    for name in CAP_FILES:
        path = Path(rtl) / name
        if not path.is_file():
            raise ValueError(f"{path} is missing")
        hits = re.findall(r"localparam\s+logic\s*\[\d+:0\]\s*CODE_CAP\s*=\s*\d+'d(\d+)\s*;", path.read_text())
        if len(hits) != 1:
            raise ValueError(f"{path} holds {len(hits)} CODE_CAP localparams, not one")
        found[name] = int(hits[0])
    if len(set(found.values())) != 1:
        raise ValueError(f"the code cap differs between files: {found}")
    return found[CAP_FILES[0]]


def register_reset(name, rtl=RTL):
    """A register's reset value in tx_regs.sv (its one `name <= N'dV;` line); raises ValueError when the file
    lacks it or holds more than one."""
    path = Path(rtl) / "tx_regs.sv"
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    hits = re.findall(rf"\b{re.escape(name)}\s*<=\s*\d+'d(\d+)\s*;", path.read_text())
    if len(hits) != 1:
        raise ValueError(f"{path} holds {len(hits)} reset values of {name}, not one")
    return int(hits[0])


def trim_main_code(rtl=RTL):
    """The main code the logic holds from DAC_ON through TRIM (trim_main's reset value), which the phase trim's
    calibration patterns swing the pads with."""
    return register_reset("trim_main", rtl)


def dac_unit(tap):
    """idac's unit parameter: its LSB in multiples of the 50 uA reference."""
    return int(round(LSB[tap] / IREF))


def dac_cell(tap):
    """The DAC subcircuit of a tap: idac (6 bits, main) or idac5 (5 bits, the side taps)."""
    return {6: "idac", 5: "idac5"}[BITS_OF[tap]]


def _check_bits(bits):
    if bits not in (5, 6):
        raise ValueError(f"no DAC cell of {bits} bits (idac5 has 5, idac 6)")


def dac_code_ties(code, bits, high="vdd", low="vss"):
    """The DAC's code pins (c0.., then the complements cb0..) tied for a static code: 12 pins for idac (6 bits),
    10 for idac5 (5 bits)."""
    _check_bits(bits)
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"code {code} does not fit {bits} bits")
    on = [(code >> b) & 1 == 1 for b in range(bits)]
    return " ".join([high if x else low for x in on] + [low if x else high for x in on])


def dac_code_nets(prefix, bits):
    """The DAC's code pins on bench nets {prefix}{b} and {prefix}b{b}, b < bits (the bench drives both
    polarities): 12 for idac, 10 for idac5."""
    _check_bits(bits)
    return " ".join([f"{prefix}{b}" for b in range(bits)] + [f"{prefix}b{b}" for b in range(bits)])


# ---- pins of the slice's levels (circuits/tx_slice.sp and the levels under it), in their netlists' order

def stream_pins():
    """The 32 tap-slot stream pins, tapalign's outputs and tx_outpath's inputs: {tap}_s0..s3, then {tap}_s0b..s3b."""
    return [f"{tap}_s{k}{b}" for tap in TAPS for b in ("", "b") for k in range(SLOTS)]


def slice_code_ties(codes, high="vdd", low="vss"):
    """tx_outpath's (and tx_slice's) 42 code pins tied for static codes: every tap's code bits (pre, main, post1,
    post2, LSB first), then every tap's complements; a code that does not fit its DAC raises."""
    ties = [dac_code_ties(codes[tap], BITS_OF[tap], high, low).split() for tap in TAPS]
    return " ".join([t for tap, x in zip(TAPS, ties) for t in x[:BITS_OF[tap]]]
                    + [t for tap, x in zip(TAPS, ties) for t in x[BITS_OF[tap]:]])


def slice_code_nets(prefix="c_"):
    """tx_outpath's code pins on bench nets {prefix}{tap}{b} and complements {prefix}{tap}b{b}, in the level's order."""
    nets = [dac_code_nets(f"{prefix}{tap}", BITS_OF[tap]).split() for tap in TAPS]
    return " ".join([n for tap, x in zip(TAPS, nets) for n in x[:BITS_OF[tap]]]
                    + [n for tap, x in zip(TAPS, nets) for n in x[BITS_OF[tap]:]])


def term_code_ties(code, high="vdd", low="vss"):
    """tx_outpath's (and tx_slice's) five tcb pins tied for a termination code, LSB first: a set bit's pin low
    (its legs' PMOS switches on); a code that does not fit TERM_BITS raises."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < 2 ** TERM_BITS:
        raise ValueError(f"termination code {code!r} is not an integer in 0..{2 ** TERM_BITS - 1}")
    return " ".join(low if (code >> b) & 1 else high for b in range(TERM_BITS))


def outpath_line(streams, phases, code_pins, term_code, pads="padp padn", irefs=IREF_NETS, name="xout"):
    """A tx_outpath instance: the 32 stream nets in stream_pins' order, the 8 phase nets, the 42 code pins
    (slice_code_ties or slice_code_nets), the DACs' references, the termination code tied (term_code_ties), the
    pads."""
    streams = list(streams)
    if len(streams) != 4 * 2 * SLOTS or len(phases.split()) != 2 * SLOTS or len(code_pins.split()) != 42:
        raise ValueError(f"{len(streams)} streams, {len(phases.split())} phases, {len(code_pins.split())} code "
                         "pins: tx_outpath takes 32, 8 and 42")
    return (f"{name} {' '.join(streams)} {phases} {code_pins} {irefs} {term_code_ties(term_code)} {pads} vdd vss "
            "tx_outpath")


# tx_slice's pins past its 99th node cannot be tied to vdd by name (ngspice 45 reads such a node naming a
# parameter as that parameter): a bench ties them high on this net, linked to vdd by a 0 V source
SLICE_HIGH_TIE = "vdd_tie"
RESET_RELEASE = 40e-12        # a bench's rst_n rises here (50%), before any phase edge: the flops start cleared
RESET_EDGE = 20e-12           # 0-100%, through 100 ohm as the word pins


def slice_term_pins(term_code, zq="zq", tcal_out="tcal_out", high=SLICE_HIGH_TIE, low="vss"):
    """tx_slice's pins after cmp_out as in mission: the pads' termination code tied, the replica's legs off (rcb
    high), the calibration off (tcal_en low, tcal_en_n high), then zq (the external resistor's pin) and the
    calibration comparator's output. They lie past the slice's 99th node: high must not name a parameter."""
    return " ".join([term_code_ties(term_code, high, low)] + [high] * TERM_BITS + [low, high, zq, tcal_out])


def slice_mode_pins(rst_n="rst_n", idle_n=SLICE_HIGH_TIE, dac_en=SLICE_HIGH_TIE):
    """tx_slice's last three pins: the serializer's reset (a bench's reset_lines net), electrical idle off and
    the DACs on, as in mission. They lie past the slice's 99th node: a tie must not name a parameter."""
    return f"{rst_n} {idle_n} {dac_en}"


def reset_lines(vdd, node="rst_n", release=RESET_RELEASE):
    """A bench's reset: node low through the operating point (every flop cleared, as the logic's reset holds it)
    and released at `release` through 100 ohm with a RESET_EDGE edge."""
    pts = [(0.0, 0.0), (release - RESET_EDGE / 2, 0.0), (release + RESET_EDGE / 2, vdd)]
    pairs = ", ".join(f"{t:.4e}, {v:.4g}" for t, v in pts)
    return [f"brst rstsrc_{node} 0 v=pwl(time, {pairs}, 1, {vdd:.4g})", f"rrst rstsrc_{node} {node} 100"]


def trim_ties(trims, high="vdd", low="vss"):
    """tx_clkpath's 28 trim pins tied for static codes, phase 0 first, each phase's bit 0 first."""
    if len(trims) != SLOTS:
        raise ValueError(f"{len(trims)} trim codes for {SLOTS} phases")
    for code in trims:
        if not 0 <= code < 2 ** TRIM_BITS:
            raise ValueError(f"trim code {code} does not fit {TRIM_BITS} bits")
    return " ".join(high if (code >> b) & 1 else low for code in trims for b in range(TRIM_BITS))


# Each device's mismatch offset is drawn by its name in the flat decks the benches wrote before the levels
# (xmux_main.nopen_p0, xclk2.nin_p): txslice/mismatch.apply's seed_names, so every seed draws the offsets it did.

def outpath_seed_names(instance):
    """{device path prefix: flat name} of a tx_outpath instance's taps: xout.xmain.xmux -> xmux_main."""
    return {f"{instance}.x{tap}.x{part}": f"x{part}_{tap}" for tap in TAPS for part in ("mux", "sw", "dac")}


def clkpath_seed_names(instance):
    """{device path prefix: flat name} of a tx_clkpath instance's predrivers: xclkpath.xclk0 -> xclk0."""
    return {f"{instance}.xclk{k}": f"xclk{k}" for k in range(SLOTS)}


def tap_seed_names(instance, flat_suffix=""):
    """{device path prefix: flat name} of a lone tx_tap: xmain.xmux -> xmux{flat_suffix}."""
    return {f"{instance}.x{part}": f"x{part}{flat_suffix}" for part in ("mux", "sw", "dac")}
