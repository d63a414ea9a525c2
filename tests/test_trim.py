# ============================================================================
# test_trim.py - trim procedure against synthetic taps
# ============================================================================

import math

import numpy
import pytest

from retlag.trim import (BUFFER_LAG_DEG, FCODE_TOP, HIGH_HZ, LOW_HZ, MEASUREMENT_LIMIT,
                         PHASE_HZ, PHASE_TARGET_DEG, PHASE_TOLERANCE_DEG, RATIO_TARGET_DB,
                         RATIO_TOLERANCE_DB, RCODE_CENTRE, RCODE_TOP, TIE, TrimError, trim)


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
    f90 that meets the phase target, and the low-frequency reading carries the trim's
    ratio target as a tilt, so the ratio meets its target there too. FCODE scales
    every current, RCODE scales gm1 alone.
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
        tilt = 10 ** (RATIO_TARGET_DB / 20) if frequency == LOW_HZ else 1.0
        return self.section(frequency, fcode, rcode) ** 2 * buffer * tilt

    def __call__(self, fcode, rcode):
        self.calls.append((fcode, rcode))
        return {frequency: self.response(frequency, fcode, rcode) for frequency in FREQUENCIES}

    def phase_deg(self, fcode, rcode):
        return phase(self, fcode, rcode)

    def ratio_db(self, fcode, rcode):
        return ratio(self, fcode, rcode)


def readings(phase_deg, ratio_db):
    """A response whose -H at 5 MHz has phase_deg and whose gain ratio is ratio_db."""
    phase_point = -0.45 * numpy.exp(1j * numpy.radians(phase_deg))
    high = 0.5 * numpy.exp(-0.7j)
    low = 0.5 * 10 ** (ratio_db / 20) + 0j
    return {PHASE_HZ: phase_point, HIGH_HZ: high, LOW_HZ: low}


class TableTap:
    """Phase of -H at 5 MHz set per FCODE and gain ratio set per RCODE, exactly."""

    def __init__(self, phases, ratios):
        self.phases = phases
        self.ratios = ratios
        self.calls = []

    def __call__(self, fcode, rcode):
        self.calls.append((fcode, rcode))
        return readings(self.phases[fcode], self.ratios[rcode])

    def phase_deg(self, fcode, rcode):
        return self.phases[fcode]

    def ratio_db(self, fcode, rcode):
        return self.ratios[rcode]


class CoupledTap:
    """Phase and gain ratio that both move with both codes, exactly.

    At RCODE 8 the phase meets its target at the fractional FCODE centre and rises by
    slope degrees a code. Each RCODE step moves that FCODE by move codes and scales
    the slope by (1 + flatten). The ratio meets its target at RCODE rcode_ideal and
    rises by 0.25 dB a code, plus ratio_per_fcode dB for each FCODE above centre.
    """

    def __init__(self, centre, move, rcode_ideal, slope=2.0, flatten=0.0, ratio_per_fcode=0.0):
        self.centre = centre
        self.move = move
        self.rcode_ideal = rcode_ideal
        self.slope = slope
        self.flatten = flatten
        self.ratio_per_fcode = ratio_per_fcode
        self.calls = []

    def optimum(self, rcode):
        """Fractional FCODE at which the phase meets its target."""
        return self.centre + self.move * (rcode - RCODE_CENTRE)

    def phase_deg(self, fcode, rcode):
        slope = self.slope * (1 + self.flatten * (rcode - RCODE_CENTRE))
        assert slope > 0
        return PHASE_TARGET_DEG + slope * (fcode - self.optimum(rcode))

    def ratio_db(self, fcode, rcode):
        return RATIO_TARGET_DB + 0.25 * (rcode - self.rcode_ideal) + self.ratio_per_fcode * (fcode - self.centre)

    def __call__(self, fcode, rcode):
        self.calls.append((fcode, rcode))
        return readings(self.phase_deg(fcode, rcode), self.ratio_db(fcode, rcode))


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
    """Code nearest the target; errors within TIE go to the lower code."""
    errors = [abs(value - target) for value in values]
    return next(code for code, error in enumerate(errors) if error <= min(errors) + TIE)


def settled(values, target, tolerance):
    """Nearest code, or None when the target lies beyond an end reading by more than
    the tolerance (out of range: the part is binned)."""
    if target < values[0] - tolerance or target > values[-1] + tolerance:
        return None
    return nearest(values, target)


def exhaustive(tap):
    """Same three steps as the procedure, each by reading every code; None when a
    step's target lies out of range."""
    fcode = settled([tap.phase_deg(code, RCODE_CENTRE) for code in range(FCODE_TOP + 1)],
                    PHASE_TARGET_DEG, PHASE_TOLERANCE_DEG)
    if fcode is None:
        return None
    rcode = settled([tap.ratio_db(fcode, code) for code in range(RCODE_TOP + 1)],
                    RATIO_TARGET_DB, RATIO_TOLERANCE_DB)
    if rcode is None:
        return None
    fcode = settled([tap.phase_deg(code, rcode) for code in range(FCODE_TOP + 1)],
                    PHASE_TARGET_DEG, PHASE_TOLERANCE_DEG)
    if fcode is None:
        return None
    return fcode, rcode


def check_bookkeeping(result, tap):
    assert result.measurements <= MEASUREMENT_LIMIT
    assert result.measurements == len(result.measured)
    assert result.measured == tap.calls
    assert len(set(tap.calls)) == len(tap.calls)
    assert set(result.readings) == set(result.measured)
    assert result.readings[result.fcode, result.rcode][1] == result.gain_ratio_db


# ---------------------------------------------------------------------------
# Known code pairs
# ---------------------------------------------------------------------------

def test_known_pair():
    tap = Tap(fcode_ideal=12.2, rcode_ideal=5.2)
    result = trim(tap)

    assert (result.fcode, result.rcode) == (12, 5)
    assert exhaustive(tap) == (12, 5)
    assert abs(result.phase_error_deg) < 1.0
    assert abs(result.gain_ratio_db - RATIO_TARGET_DB) < 0.15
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
                   linear_table(rcode_centre, RCODE_TOP + 1, 0.25, RATIO_TARGET_DB))
    result = trim(tap)
    assert (result.fcode, result.rcode) == expected
    check_bookkeeping(result, tap)


# ---------------------------------------------------------------------------
# Phase wrap of H
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("wrap_code", [14, 13])
def test_raw_phase_wrap(wrap_code):
    tap = Tap(fcode_ideal=wrap_code - 0.05, rcode_ideal=8.0)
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
    (0.2, 8.2, (0, 8)),
    (0.8, 7.8, (1, 8)),
    (1.2, 8.4, (1, 8)),
    (2.2, 7.6, (2, 8)),
    (29.2, 8.2, (29, 8)),
    (29.8, 7.6, (30, 8)),
    (30.8, 7.8, (31, 8)),
    (4.2, 0.2, (4, 0)),
    (3.8, 0.8, (4, 1)),
    (16.2, 15.0, (16, 15)),
    (20.2, 14.8, (20, 15)),
])
def test_range_ends(fcode_ideal, rcode_ideal, expected):
    tap = Tap(fcode_ideal, rcode_ideal)
    result = trim(tap)
    assert (result.fcode, result.rcode) == expected == exhaustive(tap)
    check_bookkeeping(result, tap)


# The first build returned end codes as success for these parts. Each search target
# lies beyond an end code, most of them at RCODE 8 where the first search runs
# (RCODE moves the FCODE optimum by about half a code a step), so each is binned.
@pytest.mark.parametrize("fcode_ideal, rcode_ideal, pair", [
    (-0.8, -0.8, (0, 8)),
    (0.2, 0.2, (0, 8)),
    (1.2, 1.2, (0, 8)),
    (0.8, 0.8, (0, 8)),
    (2.2, 1.8, (0, 8)),
    (29.2, 12.8, (31, 8)),
    (29.8, 14.2, (31, 8)),
    (30.8, 14.8, (31, 8)),
    (31.8, 15.8, (31, 8)),
    (0.2, 15.2, (4, 15)),
    (31.2, 0.2, (31, 0)),
])
def test_range_ends_out_of_range_fail(fcode_ideal, rcode_ideal, pair):
    tap = Tap(fcode_ideal, rcode_ideal)
    assert exhaustive(tap) is None
    with pytest.raises(TrimError, match="at the end of the") as failure:
        trim(tap)
    assert str(failure.value).startswith("FCODE {}, RCODE {}: ".format(*pair))
    assert pair in tap.calls
    assert len(tap.calls) <= MEASUREMENT_LIMIT


def test_every_ideal_pair():
    trimmed = binned = 0
    for fcode_ideal in numpy.arange(-1.5, 33.0, 0.7):
        for rcode_ideal in numpy.arange(-1.5, 17.0, 0.9):
            tap = Tap(fcode_ideal, rcode_ideal)
            expected = exhaustive(tap)
            if expected is None:
                with pytest.raises(TrimError, match="at the end of the"):
                    trim(tap)
                assert len(tap.calls) <= MEASUREMENT_LIMIT
                binned += 1
            else:
                result = trim(tap)
                assert (result.fcode, result.rcode) == expected
                check_bookkeeping(result, tap)
                trimmed += 1
    assert trimmed > 400 and binned > 200


# ---------------------------------------------------------------------------
# End codes: met, or out of range and binned
# ---------------------------------------------------------------------------

# CoupledTap(centre, move, rcode_ideal, flatten): the FCODE optimum lies at centre at
# RCODE 8 and moves by move codes a RCODE step. flatten > 0 makes the phase flatter
# below RCODE 8 and flatten < 0 flatter above, so that the revisit's predicted code
# falls short of the optimum and the revisit walks.
#
# approach names how the revisit reaches the end code: "up" and "down" walking,
# "predicted" when its predicted code is already beyond the end, None when an
# earlier search ends there.
B6_SS_SHORT_DEG = 1.07

END_FAILS = [
    # First FCODE search at RCODE 8, target beyond either end
    pytest.param(dict(centre=-0.8, move=0, rcode_ideal=8.2), (0, 8), None,
                 id="first-fcode-below-0"),
    pytest.param(dict(centre=-0.04, move=0, rcode_ideal=8.2), (0, 8), None,
                 id="first-fcode-0-beyond-tolerance"),
    pytest.param(dict(centre=31.6, move=0, rcode_ideal=8.2), (31, 8), None,
                 id="first-fcode-above-31"),
    pytest.param(dict(centre=31 + B6_SS_SHORT_DEG / 2, move=0, rcode_ideal=8.2), (31, 8), None,
                 id="first-fcode-31-short-as-b6-ss"),
    # RCODE search, target beyond either end
    pytest.param(dict(centre=16.3, move=0, rcode_ideal=-0.6), (16, 0), None, id="rcode-below-0"),
    pytest.param(dict(centre=16.3, move=0, rcode_ideal=15.6), (16, 15), None, id="rcode-above-15"),
    # Revisit into FCODE 31, walking up and predicted beyond it
    pytest.param(dict(centre=20.3, move=-2.44, rcode_ideal=3.3, flatten=0.1), (31, 3), "up",
                 id="revisit-walks-up-into-31"),
    pytest.param(dict(centre=20.3, move=-2.54, rcode_ideal=3.3), (31, 3), "predicted",
                 id="revisit-predicted-beyond-31"),
    # Revisit into FCODE 0, walking down and predicted beyond it
    pytest.param(dict(centre=12.3, move=-2.66, rcode_ideal=13.3, flatten=-0.1), (0, 13), "down",
                 id="revisit-walks-down-into-0"),
    pytest.param(dict(centre=12.3, move=-2.86, rcode_ideal=13.3), (0, 13), "predicted",
                 id="revisit-predicted-beyond-0"),
]

END_MET = [
    # First FCODE search: target within tolerance beyond an end
    pytest.param(dict(centre=-0.02, move=0, rcode_ideal=8.2), (0, 8), None,
                 id="first-fcode-0-within-tolerance"),
    pytest.param(dict(centre=31.02, move=0, rcode_ideal=8.2), (31, 8), None,
                 id="first-fcode-31-within-tolerance"),
    # RCODE search: target between the end and its neighbour, or within tolerance beyond
    pytest.param(dict(centre=16.3, move=0, rcode_ideal=0.3), (16, 0), None, id="rcode-0-nearest"),
    pytest.param(dict(centre=16.3, move=0, rcode_ideal=-0.02), (16, 0), None,
                 id="rcode-0-within-tolerance"),
    pytest.param(dict(centre=16.3, move=0, rcode_ideal=14.7), (16, 15), None, id="rcode-15-nearest"),
    pytest.param(dict(centre=16.3, move=0, rcode_ideal=15.02), (16, 15), None,
                 id="rcode-15-within-tolerance"),
    # Revisit reaching FCODE 31 walking up, and from above walking down
    pytest.param(dict(centre=20.3, move=-2.1, rcode_ideal=3.3, flatten=0.1), (31, 3), "up",
                 id="revisit-walks-up-to-31-nearest"),
    pytest.param(dict(centre=20.3, move=-2.144, rcode_ideal=3.3, flatten=0.1), (31, 3), "up",
                 id="revisit-walks-up-to-31-within-tolerance"),
    pytest.param(dict(centre=20.3, move=-2.08, rcode_ideal=3.3), (31, 3), "down",
                 id="revisit-walks-down-from-31-nearest"),
    # Revisit reaching FCODE 0 walking down, and from below walking up
    pytest.param(dict(centre=12.3, move=-2.42, rcode_ideal=13.3, flatten=-0.1), (0, 13), "down",
                 id="revisit-walks-down-to-0-nearest"),
    pytest.param(dict(centre=12.3, move=-2.464, rcode_ideal=13.3, flatten=-0.1), (0, 13), "down",
                 id="revisit-walks-down-to-0-within-tolerance"),
    pytest.param(dict(centre=12.3, move=-2.4, rcode_ideal=13.3), (0, 13), "up",
                 id="revisit-walks-up-from-0-nearest"),
]


def check_approach(tap, pair, approach):
    """The revisit read its codes at the trimmed RCODE after the ratio search's one."""
    if approach is None:
        return
    fcode, rcode = pair
    revisit = [code for code, held in tap.calls if held == rcode][1:]
    if approach == "predicted":
        assert revisit == [fcode]
    else:
        assert len(revisit) >= 2
        step = revisit[-1] - revisit[-2]
        assert step == (1 if approach == "up" else -1)
        assert fcode in revisit[-2:]


@pytest.mark.parametrize("shape, pair, approach", END_FAILS)
def test_end_code_out_of_range_fails(shape, pair, approach):
    tap = CoupledTap(**shape)
    assert exhaustive(tap) is None
    with pytest.raises(TrimError, match="at the end of the") as failure:
        trim(tap)
    assert str(failure.value).startswith("FCODE {}, RCODE {}: ".format(*pair))
    assert pair in tap.calls
    assert len(tap.calls) <= MEASUREMENT_LIMIT
    check_approach(tap, pair, approach)


@pytest.mark.parametrize("shape, expected, approach", END_MET)
def test_end_code_with_target_met(shape, expected, approach):
    tap = CoupledTap(**shape)
    result = trim(tap)
    assert (result.fcode, result.rcode) == expected == exhaustive(tap)
    check_bookkeeping(result, tap)
    check_approach(tap, expected, approach)


# ---------------------------------------------------------------------------
# Optimum that moves with RCODE
# ---------------------------------------------------------------------------

def first_fcode(result):
    """FCODE that the first search chose: the one that the RCODE search held."""
    frequency_stage = [pair for pair in result.measured if pair[1] == RCODE_CENTRE]
    return result.measured[len(frequency_stage)][0]


@pytest.mark.parametrize("make, expected", [
    # Section model: RCODE moves each zero, so about half an FCODE a step
    pytest.param(lambda: Tap(fcode_ideal=16.2, rcode_ideal=1.2), (16, 1), id="tap-rcode-low"),
    pytest.param(lambda: Tap(fcode_ideal=13.2, rcode_ideal=14.2), (13, 14), id="tap-rcode-high"),
    # As at tt in the first build: FCODE 16 at RCODE 8, RCODE 3, optimum 8 codes up
    pytest.param(lambda: CoupledTap(16.3, -1.6, 3.2, ratio_per_fcode=0.1), (24, 3), id="tt-up-8"),
    pytest.param(lambda: CoupledTap(14.4, 1.5, 12.7, ratio_per_fcode=-0.1), (22, 13), id="up-8-rcode-high"),
    pytest.param(lambda: CoupledTap(20.2, 1.2, 3.6, flatten=0.05), (15, 4), id="down-5-flatter"),
])
def test_moving_optimum(make, expected):
    tap = make()
    result = trim(tap)
    assert (result.fcode, result.rcode) == expected == exhaustive(tap)
    assert abs(result.fcode - first_fcode(result)) >= 3
    check_bookkeeping(result, tap)


# ---------------------------------------------------------------------------
# Measurement bound
# ---------------------------------------------------------------------------

# The first search takes 7 readings and the RCODE search 5 new ones. At RCODE 3
# the phase is half as steep as at RCODE 8, so the revisit predicts FCODE 17 and
# must walk: to 24 it needs the 8 readings left, to 25 it needs 9.
WORST_CASE = dict(centre=10.3, rcode_ideal=3.3, flatten=0.1)


def test_worst_case_within_bound():
    tap = CoupledTap(move=-13 / 5, **WORST_CASE)
    result = trim(tap)
    assert (result.fcode, result.rcode) == (23, 3) == exhaustive(tap)
    assert len(result.measured) == MEASUREMENT_LIMIT
    assert result.measured[12:] == [(fcode, 3) for fcode in range(17, 25)]
    check_bookkeeping(result, tap)


def test_worst_case_beyond_bound_fails():
    tap = CoupledTap(move=-14 / 5, **WORST_CASE)
    assert exhaustive(tap) == (24, 3)
    with pytest.raises(TrimError, match=f"all {MEASUREMENT_LIMIT} measurements used") as failure:
        trim(tap)
    assert str(failure.value).startswith("FCODE 24, RCODE 3: ")
    assert len(tap.calls) == MEASUREMENT_LIMIT
    assert len(set(tap.calls)) == len(tap.calls)


def test_bound_over_coupled_taps():
    """Whatever the part, at most MEASUREMENT_LIMIT readings, and a right pair or an error."""
    outcomes = {"trimmed": 0, "binned": 0, "limit": 0}
    # Steps off round numbers, so that few targets fall midway between two codes
    for centre in numpy.arange(-1.37, 33.0, 1.53):
        for move in (-2.93, -1.73, -0.62, 0.0, 0.83, 2.29):
            for rcode_ideal in numpy.arange(-1.13, 17.0, 1.31):
                for flatten in (-0.12, 0.0, 0.11):
                    tap = CoupledTap(centre, move, rcode_ideal, flatten=flatten,
                                     ratio_per_fcode=0.093)
                    expected = exhaustive(tap)
                    try:
                        result = trim(tap)
                    except TrimError as error:
                        assert len(tap.calls) <= MEASUREMENT_LIMIT
                        # Out of range, or a revisit that would need more readings
                        if "measurements used" in str(error):
                            outcomes["limit"] += 1
                        else:
                            assert expected is None
                            assert "at the end of the" in str(error)
                            outcomes["binned"] += 1
                        continue
                    assert (result.fcode, result.rcode) == expected
                    check_bookkeeping(result, tap)
                    outcomes["trimmed"] += 1
    assert outcomes["trimmed"] > 0 and outcomes["binned"] > 0 and outcomes["limit"] > 0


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
    return [RATIO_TARGET_DB + 0.25 * (max(code, 8) - 10.2) + droop * max(8 - code, 0)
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
