# ============================================================================
# test_trim.py - trim procedure against synthetic taps
# ============================================================================

import math

import numpy
import pytest

from retlag.trim import (BUFFER_LAG_DEG, FCODE_TOP, HIGH_HZ, LOW_HZ, MEASUREMENT_LIMIT,
                         PHASE_HZ, PHASE_TARGET_DEG, RCODE_CENTRE, RCODE_TOP, TrimError,
                         trim)


# ---------------------------------------------------------------------------
# Synthetic taps
# ---------------------------------------------------------------------------

FREQUENCIES = (PHASE_HZ, HIGH_HZ, LOW_HZ)

CB          = 11e-12
FLAT_GAIN   = 0.72
BODY_RATIO  = 0.2
FCODE_STEP  = 1.0175
RCODE_STEP  = 0.008
BUFFER_GAIN = 0.9
BUFFER_POLE = PHASE_HZ / math.tan(math.radians(BUFFER_LAG_DEG))

# f90 at which an allpass tap with this buffer meets the phase target
F90_TARGET = PHASE_HZ / math.tan(math.radians((180 - PHASE_TARGET_DEG - BUFFER_LAG_DEG) / 4))


class Tap:
    """Two equal sections, T(s) = (s*Ca - (gm1 - gm2)) / (s*Cb + gm2 + gmb2), and a buffer.

    At fcode_ideal and rcode_ideal (fractional codes) the sections are allpass with the
    f90 that meets the phase target. FCODE scales every current, RCODE scales gm1 alone.
    """

    def __init__(self, fcode_ideal, rcode_ideal, fcode_map=None, rcode_map=None):
        self.fcode_ideal = fcode_ideal
        self.rcode_ideal = rcode_ideal
        self.fcode_map = fcode_map or (lambda code: code)
        self.rcode_map = rcode_map or (lambda code: code)
        self.calls = []

        conductance = 2 * math.pi * F90_TARGET * CB
        self.gm2 = conductance / (1 + BODY_RATIO)
        self.gm1 = self.gm2 + FLAT_GAIN * conductance

    def section(self, frequency, fcode, rcode):
        scale = FCODE_STEP ** (self.fcode_map(fcode) - self.fcode_ideal)
        gm2 = self.gm2 * scale
        gmb2 = BODY_RATIO * gm2
        gm1 = self.gm1 * scale * (1 + RCODE_STEP * (self.rcode_map(rcode) - self.rcode_ideal))
        s = 2j * math.pi * frequency
        return (s * FLAT_GAIN * CB - (gm1 - gm2)) / (s * CB + gm2 + gmb2)

    def response(self, frequency, fcode, rcode):
        buffer = BUFFER_GAIN / (1 + 1j * frequency / BUFFER_POLE)
        return self.section(frequency, fcode, rcode) ** 2 * buffer

    def __call__(self, fcode, rcode):
        self.calls.append((fcode, rcode))
        return {frequency: self.response(frequency, fcode, rcode) for frequency in FREQUENCIES}


class TableTap:
    """Phase of -H at 5 MHz set per FCODE and gain ratio set per RCODE, exactly."""

    def __init__(self, phases, ratios):
        self.phases = phases
        self.ratios = ratios
        self.calls = []

    def __call__(self, fcode, rcode):
        self.calls.append((fcode, rcode))
        phase_point = -0.45 * numpy.exp(1j * numpy.radians(self.phases[fcode]))
        high = 0.5 * numpy.exp(-0.7j)
        low = 0.5 * 10 ** (self.ratios[rcode] / 20) + 0j
        return {PHASE_HZ: phase_point, HIGH_HZ: high, LOW_HZ: low}


def linear_table(centre, count, slope, target):
    """Readings rising by slope per code that meet the target at code centre."""
    return [target + slope * (code - centre) for code in range(count)]


def phase(tap, fcode, rcode):
    return float(numpy.angle(-tap.response(PHASE_HZ, fcode, rcode), deg=True))


def ratio(tap, fcode, rcode):
    low = abs(tap.response(LOW_HZ, fcode, rcode))
    high = abs(tap.response(HIGH_HZ, fcode, rcode))
    return 20 * math.log10(low / high)


def nearest(values, target):
    errors = [abs(value - target) for value in values]
    return errors.index(min(errors))


def exhaustive(tap):
    """Same three steps as the procedure, each by reading every code."""
    fcode = nearest([phase(tap, code, RCODE_CENTRE) for code in range(FCODE_TOP + 1)],
                    PHASE_TARGET_DEG)
    rcode = nearest([ratio(tap, fcode, code) for code in range(RCODE_TOP + 1)], 0.0)
    fcode = nearest([phase(tap, code, rcode) for code in range(FCODE_TOP + 1)],
                    PHASE_TARGET_DEG)
    return fcode, rcode


def check_bookkeeping(result, tap):
    assert result.measurements <= MEASUREMENT_LIMIT
    assert result.measurements == len(result.measured)
    assert result.measured == tap.calls
    assert len(set(tap.calls)) == len(tap.calls)


# ---------------------------------------------------------------------------
# Known code pairs
# ---------------------------------------------------------------------------

def test_known_pair():
    tap = Tap(fcode_ideal=12.2, rcode_ideal=5.2)
    result = trim(tap)

    assert (result.fcode, result.rcode) == (12, 5)
    assert exhaustive(tap) == (12, 5)
    assert abs(result.phase_error_deg) < 1.0
    assert abs(result.gain_ratio_db) < 0.15
    assert result.phase_error_deg == pytest.approx(phase(tap, 12, 5) - PHASE_TARGET_DEG)
    assert result.gain_ratio_db == pytest.approx(ratio(tap, 12, 5))
    check_bookkeeping(result, tap)


def test_step_order():
    tap = Tap(fcode_ideal=20.3, rcode_ideal=2.8)
    result = trim(tap)
    measured = result.measured

    # FCODE at RCODE 8, then RCODE at one FCODE, then FCODE at the new RCODE
    frequency_stage = [pair for pair in measured if pair[1] == RCODE_CENTRE]
    assert measured[:len(frequency_stage)] == frequency_stage
    first_fcode = measured[len(frequency_stage)][0]
    ratio_stage = [pair for pair in measured if pair[0] == first_fcode
                   and pair[1] != RCODE_CENTRE]
    rest = measured[len(frequency_stage) + len(ratio_stage):]
    assert all(rcode == result.rcode for _, rcode in rest)
    assert measured[:2] == [(0, RCODE_CENTRE), (FCODE_TOP, RCODE_CENTRE)]
    check_bookkeeping(result, tap)


@pytest.mark.parametrize("fcode_ideal, rcode_ideal, expected", [
    (15.75, 7.75, (16, 8)),
    (16.25, 8.25, (16, 8)),
    (15.25, 7.25, (15, 7)),
    (16.75, 8.75, (17, 9)),
])
def test_either_side_of_midpoint(fcode_ideal, rcode_ideal, expected):
    tap = Tap(fcode_ideal, rcode_ideal)
    result = trim(tap)
    assert (result.fcode, result.rcode) == expected == exhaustive(tap)
    check_bookkeeping(result, tap)


@pytest.mark.parametrize("fcode_centre, rcode_centre, expected", [
    (15.4, 7.4, (15, 7)),
    (15.6, 7.6, (16, 8)),
    (16.4, 8.4, (16, 8)),
    (16.6, 8.6, (17, 9)),
    (15.5, 7.5, (15, 7)),
    (16.5, 8.5, (16, 8)),
    (0.5, 0.5, (0, 0)),
    (30.5, 14.5, (30, 14)),
])
def test_candidates_in_both_orders_and_ties(fcode_centre, rcode_centre, expected):
    tap = TableTap(linear_table(fcode_centre, FCODE_TOP + 1, 1.7, PHASE_TARGET_DEG),
                   linear_table(rcode_centre, RCODE_TOP + 1, 0.25, 0.0))
    result = trim(tap)
    assert (result.fcode, result.rcode) == expected
    check_bookkeeping(result, tap)


# ---------------------------------------------------------------------------
# Phase wrap of H
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("wrap_code", [14, 13])
def test_raw_phase_wrap(wrap_code):
    tap = Tap(fcode_ideal=wrap_code + 0.15, rcode_ideal=8.0)
    result = trim(tap)

    # angle(H) jumps from +180 to -180 between wrap_code and the code above
    above = numpy.angle(tap.response(PHASE_HZ, wrap_code, result.rcode), deg=True)
    below = numpy.angle(tap.response(PHASE_HZ, wrap_code + 1, result.rcode), deg=True)
    assert 175 < above < 180 and -180 < below < -175

    assert (result.fcode, result.rcode) == (wrap_code, 8) == exhaustive(tap)
    assert abs(result.phase_error_deg) < 1.0
    check_bookkeeping(result, tap)


# ---------------------------------------------------------------------------
# Ends of the code ranges
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("fcode_ideal, rcode_ideal, expected", [
    (-0.8, -0.8, (0, 0)),
    (0.2, 0.2, (0, 0)),
    (1.2, 1.2, (1, 1)),
    (0.8, 0.8, (1, 1)),
    (2.2, 1.8, (2, 2)),
    (29.2, 12.8, (29, 13)),
    (29.8, 14.2, (30, 14)),
    (30.8, 14.8, (31, 15)),
    (31.8, 15.8, (31, 15)),
    (0.2, 15.2, (0, 15)),
    (31.2, 0.2, (31, 0)),
])
def test_range_ends(fcode_ideal, rcode_ideal, expected):
    tap = Tap(fcode_ideal, rcode_ideal)
    result = trim(tap)
    assert (result.fcode, result.rcode) == expected == exhaustive(tap)
    check_bookkeeping(result, tap)


def test_every_ideal_pair():
    for fcode_ideal in numpy.arange(-1.5, 33.0, 0.7):
        for rcode_ideal in numpy.arange(-1.5, 17.0, 0.9):
            tap = Tap(fcode_ideal, rcode_ideal)
            result = trim(tap)
            assert (result.fcode, result.rcode) == exhaustive(tap)
            check_bookkeeping(result, tap)


# ---------------------------------------------------------------------------
# Missing and garbled measurements
# ---------------------------------------------------------------------------

def garbled(tap, index, damage):
    def measure(fcode, rcode):
        response = tap(fcode, rcode)
        if len(tap.calls) == index + 1:
            return damage(response)
        return response
    return measure


def without(frequency):
    def damage(response):
        del response[frequency]
        return response
    return damage


def replaced(frequency, value):
    def damage(response):
        response[frequency] = value
        return response
    return damage


@pytest.mark.parametrize("damage, message", [
    (lambda response: None, "no measurement returned"),
    (lambda response: list(response.values()), "not a mapping"),
    (without(HIGH_HZ), "no reading at 10 MHz"),
    (without(LOW_HZ), "no reading at 0.2 MHz"),
    (replaced(PHASE_HZ, None), "no reading at 5 MHz"),
    (replaced(PHASE_HZ, complex("nan")), "not finite"),
    (replaced(HIGH_HZ, float("inf")), "not finite"),
    (replaced(LOW_HZ, 0j), "zero magnitude"),
    (replaced(PHASE_HZ, "0.3-0.2j"), "not a complex number"),
    (replaced(PHASE_HZ, [0.3, -0.2]), "not a complex number"),
    (replaced(HIGH_HZ, True), "not a complex number"),
])
@pytest.mark.parametrize("index", [0, 2, 9])
def test_bad_measurement_fails(damage, message, index):
    tap = Tap(fcode_ideal=11.2, rcode_ideal=6.2)
    with pytest.raises(TrimError) as failure:
        trim(garbled(tap, index, damage))

    fcode, rcode = tap.calls[index]
    assert str(failure.value).startswith(f"FCODE {fcode}, RCODE {rcode}: ")
    assert message in str(failure.value)
    assert len(tap.calls) == index + 1


def test_frequency_keys_matched_within_rounding():
    tap = Tap(fcode_ideal=9.2, rcode_ideal=9.2)

    def measure(fcode, rcode):
        response = tap(fcode, rcode)
        return {frequency * (1 + 1e-9): value for frequency, value in response.items()}

    result = trim(measure)
    assert (result.fcode, result.rcode) == (9, 9)


def test_error_is_runtime_error():
    assert issubclass(TrimError, RuntimeError)


# ---------------------------------------------------------------------------
# Monotonic check
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("fcode_map, rcode_map, pair", [
    (lambda code: FCODE_TOP - code, None, (FCODE_TOP, RCODE_CENTRE)),
    (lambda code: 40 if code == 16 else code, None, (16, RCODE_CENTRE)),
    (None, lambda code: RCODE_TOP - code, (13, RCODE_TOP)),
])
def test_non_monotonic_fails(fcode_map, rcode_map, pair):
    tap = Tap(fcode_ideal=12.2, rcode_ideal=7.8, fcode_map=fcode_map, rcode_map=rcode_map)
    with pytest.raises(TrimError, match="does not rise with") as failure:
        trim(tap)
    assert str(failure.value).startswith("FCODE {}, RCODE {}: ".format(*pair))
    assert tap.calls[-1] == pair
    assert len(tap.calls) <= MEASUREMENT_LIMIT


def test_non_monotonic_on_revisit_fails():
    # The revisit reads FCODE 10 at RCODE 3, the slope of the first search
    # points it to FCODE 12, and FCODE 12 reads as 9 there
    tap = Tap(fcode_ideal=12.2, rcode_ideal=3.2)
    intact = tap.response

    def response(frequency, fcode, rcode):
        if (fcode, rcode) == (12, 3):
            return intact(frequency, 9, rcode)
        return intact(frequency, fcode, rcode)

    tap.response = response
    with pytest.raises(TrimError, match="does not rise with FCODE") as failure:
        trim(tap)
    assert str(failure.value).startswith("FCODE 12, RCODE 3: ")
    assert tap.calls[-2:] == [(10, 3), (12, 3)]


def flat_top(droop):
    """Phase rising 1 degree per code up to FCODE 14, then drooping."""
    return [PHASE_TARGET_DEG + min(code, 14) - 9.3 - droop * max(code - 14, 0)
            for code in range(FCODE_TOP + 1)]


def flat_bottom(droop):
    """Ratio rising 0.25 dB per code from RCODE 8, drooping below it."""
    return [0.25 * (max(code, 8) - 10.2) + droop * max(8 - code, 0)
            for code in range(RCODE_TOP + 1)]


def test_flat_ends_within_tolerance_pass():
    tap = TableTap(flat_top(0.002), flat_bottom(0.001))
    result = trim(tap)
    assert (result.fcode, result.rcode) == (9, 10)
    check_bookkeeping(result, tap)


@pytest.mark.parametrize("phase_droop, ratio_droop", [(0.005, 0.001), (0.002, 0.002)])
def test_flat_ends_beyond_tolerance_fail(phase_droop, ratio_droop):
    tap = TableTap(flat_top(phase_droop), flat_bottom(ratio_droop))
    with pytest.raises(TrimError, match="does not rise with"):
        trim(tap)
