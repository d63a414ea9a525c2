# ============================================================================
# trim.py - frequency and flatness trim of the tap
# ============================================================================

import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass

import numpy


# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

PHASE_HZ = 5e6
HIGH_HZ  = 10e6
LOW_HZ   = 200e3

FCODE_TOP    = 31
RCODE_TOP    = 15
RCODE_CENTRE = 8

# Buffer lag at 5 MHz, 1.21 degrees in the ac bench at tt (extracted
# sections, buffer at 120 uA a side).
BUFFER_LAG_DEG = 1.2

# The phase of -H is trimmed, so the target sits near 0 degrees. The tap's own
# phase lies on the 180-degree cut of numpy.angle and flips sign between codes.
# The whole buffer lag is taken off, so that each section's 90-degree frequency,
# which the specification judges, is centred on 5 MHz. The architecture's
# target of half the lag (Retlag Architecture, section 5.4) left each section
# about 0.8 % high, and the trim yield at ss fell to 0.675 of 40 samples on the
# schematic; with the whole lag it is 0.90 (design note on the trim yield).
# The tap's own phase at 5 MHz then carries the whole lag, which the
# function_typical row bounds at 2.3 degrees, so the buffer runs at 120 uA a
# side to keep its lag near 1.2 degrees.
PHASE_TARGET_DEG = -BUFFER_LAG_DEG

# The gain ratio of 200 kHz to 10 MHz is trimmed 0.45 dB low at 1.2 V and
# 27 C. With the codes held the low-frequency gain rises against the high at
# the supply and temperature ends, most at ss cold and at tt and ff hot, so a
# flat trim leaves those ends at the flatness limit. One RCODE step moves the
# ratio by 0.38 to 0.44 dB, so the trimmed ratio lands within about 0.2 dB of
# the target, and the target sits in the middle of the landings that keep
# each process within the limit over its ranges (design note on the flatness
# tilt).
RATIO_TARGET_DB  = -0.45

# The bound holds by construction: _Bench refuses any reading past the limit.
# The FCODE search takes at most 7 readings and the RCODE search at most 5 new
# ones (its first midpoint, RCODE 8, was read by the FCODE search), so the
# revisit has at least 8 left: its start is already read, then its predicted
# code and a walk of 7. A revisit that needs more raises TrimError.
# Errors within TIE go to the lower code.
MEASUREMENT_LIMIT   = 20
PHASE_TOLERANCE_DEG = 0.05
RATIO_TOLERANCE_DB  = 0.01
TIE                 = 1e-9


class TrimError(RuntimeError):
    pass


@dataclass
class TrimResult:
    fcode:           int
    rcode:           int
    measurements:    int
    phase_error_deg: float
    gain_ratio_db:   float
    measured:        list
    readings:        dict     # (fcode, rcode) to (phase of -H in deg, gain ratio in dB)


# ---------------------------------------------------------------------------
# Readings
# ---------------------------------------------------------------------------

def _pair(fcode, rcode):
    return f"FCODE {fcode}, RCODE {rcode}"


def _frequency_name(frequency):
    return f"{frequency / 1e6:g} MHz"


def _lookup(response, frequency):
    if frequency in response:
        return True, response[frequency]
    for key, value in response.items():
        if isinstance(key, numbers.Real) and not isinstance(key, bool):
            if math.isclose(float(key), frequency, rel_tol=1e-6):
                return True, value
    return False, None


def _reading(response, frequency, fcode, rcode):
    where = f"{_pair(fcode, rcode)}: reading at {_frequency_name(frequency)}"

    found, value = _lookup(response, frequency)
    if not found or value is None:
        raise TrimError(f"{_pair(fcode, rcode)}: no reading at {_frequency_name(frequency)}")
    if isinstance(value, bool) or not isinstance(value, numbers.Complex):
        raise TrimError(f"{where} is {type(value).__name__}, not a complex number")

    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise TrimError(f"{where} is not finite ({value})")
    if value == 0:
        raise TrimError(f"{where} has zero magnitude")
    return value


def _figures(response, fcode, rcode):
    if response is None:
        raise TrimError(f"{_pair(fcode, rcode)}: no measurement returned")
    if not isinstance(response, Mapping):
        raise TrimError(f"{_pair(fcode, rcode)}: measurement is {type(response).__name__}, "
                        "not a mapping of frequency to response")

    phase_point = _reading(response, PHASE_HZ, fcode, rcode)
    high = _reading(response, HIGH_HZ, fcode, rcode)
    low = _reading(response, LOW_HZ, fcode, rcode)

    phase = float(numpy.angle(-phase_point, deg=True))
    ratio = 20 * math.log10(abs(low) / abs(high))
    return phase, ratio


class _Bench:
    def __init__(self, measure):
        self.measure = measure
        self.cache = {}
        self.measured = []

    def read(self, fcode, rcode):
        key = (fcode, rcode)
        if key not in self.cache:
            if len(self.measured) >= MEASUREMENT_LIMIT:
                raise TrimError(f"{_pair(fcode, rcode)}: limit of {MEASUREMENT_LIMIT} "
                                "measurements reached")
            self.measured.append(key)
            self.cache[key] = _figures(self.measure(fcode, rcode), fcode, rcode)
        return self.cache[key]

    @property
    def left(self):
        return MEASUREMENT_LIMIT - len(self.measured)


# ---------------------------------------------------------------------------
# Code searches
# ---------------------------------------------------------------------------

class _Sweep:
    """One figure against one code, the other code held."""

    def __init__(self, bench, varied, held):
        self.bench = bench
        self.varied = varied
        self.held = held
        self.values = {}
        if varied == "FCODE":
            self.top, self.figure, self.unit = FCODE_TOP, "phase of -H at 5 MHz", "deg"
            self.tolerance = PHASE_TOLERANCE_DEG
        else:
            self.top, self.figure, self.unit = RCODE_TOP, "gain ratio 200 kHz to 10 MHz", "dB"
            self.tolerance = RATIO_TOLERANCE_DB

    def codes(self, code):
        return (code, self.held) if self.varied == "FCODE" else (self.held, code)

    def pair(self, code):
        return _pair(*self.codes(code))

    def known(self, code):
        return self.codes(code) in self.bench.cache

    def __call__(self, code):
        if code not in self.values:
            phase, ratio = self.bench.read(*self.codes(code))
            self.values[code] = phase if self.varied == "FCODE" else ratio
            self._check(code)
        return self.values[code]

    def _check(self, code):
        codes = sorted(self.values)
        for lower, upper in zip(codes, codes[1:]):
            if self.values[upper] < self.values[lower] - self.tolerance:
                other = upper if code == lower else lower
                raise TrimError(
                    f"{self.pair(code)}: {self.figure} is {self.values[code]:.3f} {self.unit} "
                    f"against {self.values[other]:.3f} {self.unit} at {self.varied} {other}, "
                    f"so it does not rise with {self.varied}")


def _nearest(sweep, lower, upper, target):
    if abs(sweep(lower) - target) <= abs(sweep(upper) - target) + TIE:
        return lower
    return upper


def _end(sweep, code, target):
    """The end code 0 or top, reached with the target beyond its reading."""
    # Target met at an end code: the target lies between the end's reading and
    # its neighbour's (then _nearest picks the end, within half a step, as at
    # any other code), or beyond the end's reading by no more than the sweep's
    # tolerance, the allowance for measurement noise. Farther is out of range,
    # so the part is binned instead of trimmed to the end code.
    value = sweep(code)
    short = target - value if code == sweep.top else value - target
    if short > sweep.tolerance:
        side = "below" if code == sweep.top else "above"
        raise TrimError(f"{sweep.pair(code)}: {sweep.figure} is {value:.3f} {sweep.unit}, "
                        f"{short:.3f} {sweep.unit} {side} its target {target:.3f} {sweep.unit} "
                        f"at the end of the {sweep.varied} range")
    return code


def _bisect(sweep, target):
    lower, upper = 0, sweep.top

    # Both ends first, so a reversed code fails here
    first, last = sweep(lower), sweep(upper)
    if target <= first:
        return _end(sweep, lower, target)
    if target > last:
        return _end(sweep, upper, target)

    while upper - lower > 1:
        middle = (lower + upper + 1) // 2
        if sweep(middle) < target:
            lower = middle
        else:
            upper = middle
    return _nearest(sweep, lower, upper, target)


def _walk(sweep, start, target):
    """Step from start one code at a time until the target is passed."""
    step = 1 if sweep(start) < target else -1
    code = start
    while True:
        following = code + step
        if not 0 <= following <= sweep.top:
            return _end(sweep, code, target)
        if not sweep.known(following) and sweep.bench.left <= 0:
            raise TrimError(f"{sweep.pair(code)}: {sweep.figure} still short of its target "
                            f"{abs(code - start)} codes from {sweep.varied} {start}, with all "
                            f"{MEASUREMENT_LIMIT} measurements used")
        if step > 0 and sweep(following) >= target:
            return _nearest(sweep, code, following, target)
        if step < 0 and sweep(following) < target:
            return _nearest(sweep, following, code, target)
        code = following


def _revisit(first, sweep, start, target):
    """Walk FCODE from the code that the slope of the first search predicts.

    The ratio trim moves the zero of each section, so the phase at 5 MHz can
    shift by several FCODE steps. The end readings of the first search give
    the phase per code, which places the walk next to its answer. The walk
    may use only the measurements left under MEASUREMENT_LIMIT.
    """
    slope = (first(first.top) - first(0)) / first.top
    if slope <= 0:
        raise TrimError(f"{first.pair(first.top)}: {first.figure} does not rise with FCODE")
    guess = start + round((target - sweep(start)) / slope)
    return _walk(sweep, min(max(guess, 0), sweep.top), target)


# ---------------------------------------------------------------------------
# Procedure
# ---------------------------------------------------------------------------

def trim(measure):
    """Find FCODE and RCODE from measure(fcode, rcode) -> {Hz: complex H}.

    measure sets the codes and returns the tap's small-signal complex response
    at 5 MHz, 10 MHz and 200 kHz. A tone as large as the nominal 100 mVpp
    input reads more lag at 5 MHz and moves FCODE, so the readings must be
    taken with a small tone.
    """
    bench = _Bench(measure)

    # Frequency code
    first = _Sweep(bench, "FCODE", RCODE_CENTRE)
    fcode = _bisect(first, PHASE_TARGET_DEG)

    # Ratio code
    rcode = _bisect(_Sweep(bench, "RCODE", fcode), RATIO_TARGET_DB)

    # Frequency code revisit
    fcode = _revisit(first, _Sweep(bench, "FCODE", rcode), fcode, PHASE_TARGET_DEG)

    phase, ratio = bench.read(fcode, rcode)
    return TrimResult(fcode=fcode, rcode=rcode, measurements=len(bench.measured),
                      phase_error_deg=phase - PHASE_TARGET_DEG, gain_ratio_db=ratio,
                      measured=list(bench.measured), readings=dict(bench.cache))
