# ----------------------------------------------------------------------------
# calrule.py  the logic's tail-code calibration, as the benches emulate it
# ----------------------------------------------------------------------------
"""The amplitude calibration's rule, written once for the osc, model and loop
benches: a binary search of tail[4:0] on pkdet's cmp, most significant bit
first. Each trial sets the bits found so far and the next one; a trial that
reads cmp low (amplitude below lvl) keeps its bit. After five trials the
result is one above the highest code that read low, which is the lowest code
that read high, a code every search has tried. If even code 31 reads low no
code trips, and that is the calibration's failure."""

BITS = 5
TOP = (1 << BITS) - 1


class CalibrationFailure(RuntimeError):
    """No tail code trips pkdet."""


def trials(read, bits=BITS):
    """The search's trials in order, as (code, cmp) pairs; read(code) gives cmp."""
    code = 0
    made = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        high = bool(read(trial))
        made.append((trial, high))
        if not high:
            code = trial
    return code, made


def sar_tail(read, bits=BITS):
    """The calibrated tail code; read(code) is True where cmp reads high at that code."""
    code, made = trials(read, bits)
    if code == (1 << bits) - 1:
        raise CalibrationFailure(f"no tail code up to {code} trips pkdet (trials {made})")
    return code + 1


def sar_tail_from_amplitude(amplitude, trip, bits=BITS):
    """The same search on a known amplitude against code (a callable, V a side) and pkdet's trip (V)."""
    return sar_tail(lambda code: amplitude(code) >= trip, bits)
