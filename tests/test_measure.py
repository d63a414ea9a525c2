# ============================================================================
# test_measure.py - bench measurements against signals of known answer
# ============================================================================

import math

import numpy
import pytest

from retlag.measure import (f90_error_pct, f90_hz, generator_shares, integrated_uvrms, mean_power_mw,
                            read_ascii_raw,
                            phase_lag_error_deg, ripple_db, thd_dbc, tone_phase_deg, worst)


def log_sweep(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return numpy.logspace(math.log10(start), math.log10(stop), count)


def section(frequency, gm1, gm2, gmb2, ca, cb):
    s = 2j * math.pi * frequency
    return (s * ca - (gm1 - gm2)) / (s * cb + gm2 + gmb2)


def jittered_time(stop, count, seed):
    """Sorted random instants over 0 to stop, ends included."""
    generator = numpy.random.default_rng(seed)
    inner = numpy.sort(generator.uniform(0, stop, count - 2))
    return numpy.concatenate([[0.0], inner, [stop]])


# ---------------------------------------------------------------------------
# f90
# ---------------------------------------------------------------------------

def test_f90_allpass_section():
    frequency = log_sweep(1e4, 1e9, 20)
    f90 = 4.87e6
    response = -0.72 * (1 - 1j * frequency / f90) / (1 + 1j * frequency / f90)
    assert f90_hz(frequency, response) == pytest.approx(f90, rel=2e-4)


def test_f90_untrimmed_section():
    # 90 degrees falls at sqrt((gm1 - gm2) * (gm2 + gmb2) / (Ca * Cb)) / (2*pi)
    gm1, gm2, gmb2, ca, cb = 640e-6, 300e-6, 60e-6, 7.9e-12, 11e-12
    expected = math.sqrt((gm1 - gm2) * (gm2 + gmb2) / (ca * cb)) / (2 * math.pi)
    frequency = log_sweep(1e4, 1e9, 50)
    response = section(frequency, gm1, gm2, gmb2, ca, cb)
    assert f90_hz(frequency, response) == pytest.approx(expected, rel=2e-4)
    assert f90_hz(frequency, list(response)) == pytest.approx(expected, rel=2e-4)


def test_f90_inverted_response_fails():
    frequency = log_sweep(1e4, 1e9, 20)
    response = (1 - 1j * frequency / 5e6) / (1 + 1j * frequency / 5e6)
    with pytest.raises(ValueError, match="-90"):
        f90_hz(frequency, response)


@pytest.mark.parametrize("start, stop", [(1e4, 2e6), (2e7, 1e9)])
def test_f90_sweep_missing_crossing_fails(start, stop):
    frequency = log_sweep(start, stop, 20)
    response = -(1 - 1j * frequency / 5e6) / (1 + 1j * frequency / 5e6)
    with pytest.raises(ValueError):
        f90_hz(frequency, response)


def test_f90_bad_inputs_fail():
    frequency = log_sweep(1e4, 1e9, 20)
    response = -(1 - 1j * frequency / 5e6) / (1 + 1j * frequency / 5e6)
    damaged = response.copy()
    damaged[40] = complex("nan")
    with pytest.raises(ValueError):
        f90_hz([], [])
    with pytest.raises(ValueError):
        f90_hz(frequency, damaged)
    with pytest.raises(ValueError):
        f90_hz(frequency[:-1], response)
    with pytest.raises(ValueError):
        f90_hz(frequency[::-1], response[::-1])
    with pytest.raises(ValueError):
        f90_hz(None, response)


def test_f90_error_pct():
    assert f90_error_pct(5.1e6) == pytest.approx(2.0)
    assert f90_error_pct(4.9e6) == pytest.approx(2.0)
    assert f90_error_pct(4.0e6, target=5e6) == pytest.approx(20.0)
    assert f90_error_pct(5e6, target=4e6) == pytest.approx(25.0)
    for f90, target in [(float("nan"), 5e6), (5e6, 0.0), (-5e6, 5e6), (None, 5e6)]:
        with pytest.raises(ValueError):
            f90_error_pct(f90, target)


# ---------------------------------------------------------------------------
# Ripple
# ---------------------------------------------------------------------------

def shaped(frequency, nodes, gains):
    """Magnitude piecewise linear in dB against log frequency, with a moving phase."""
    gain = numpy.interp(numpy.log(frequency), numpy.log(nodes), gains)
    return 10 ** (gain / 20) * numpy.exp(-1j * frequency / 3e6)


def test_ripple_slope_with_edges_between_points():
    # 0.4 dB per decade from 0.1 to 20 MHz, steep outside
    frequency = log_sweep(1e4, 1e8, 10)
    nodes = [1e4, 1e5, 2e7, 1e8]
    gains = [-8.0, 0.4 * math.log10(0.1), 0.4 * math.log10(20), -8.0]
    response = shaped(frequency, nodes, gains)
    expected = 0.2 * math.log10(15e6 / 0.2e6)
    assert ripple_db(frequency, response) == pytest.approx(expected, abs=1e-9)


def test_ripple_interior_peak_and_dip():
    frequency = numpy.union1d(log_sweep(1e4, 1e8, 10), [0.2e6, 1e6, 5e6, 15e6])
    nodes = [1e4, 1e5, 0.2e6, 1e6, 5e6, 15e6, 30e6, 1e8]
    gains = [-6.0, -6.0, 0.0, 0.25, -0.15, 0.0, -10.0, -10.0]
    response = shaped(frequency, nodes, gains)
    assert ripple_db(frequency, response) == pytest.approx(0.2, abs=1e-9)
    assert ripple_db(frequency, response, low=0.5e6, high=2e6) == pytest.approx(
        (0.25 - numpy.interp(math.log(2e6), numpy.log(nodes[3:5]), gains[3:5])) / 2)


def test_ripple_bad_inputs_fail():
    frequency = log_sweep(1e6, 1e8, 10)
    response = numpy.ones(frequency.size, dtype=complex)
    with pytest.raises(ValueError, match="outside"):
        ripple_db(frequency, response)
    with pytest.raises(ValueError):
        ripple_db(frequency, response, low=20e6, high=10e6)
    with pytest.raises(ValueError):
        ripple_db(frequency, response[:-2], low=2e6, high=10e6)
    with pytest.raises(ValueError):
        ripple_db([], [], low=2e6, high=10e6)
    response[5] = 0
    with pytest.raises(ValueError):
        ripple_db(frequency, response, low=2e6, high=10e6)


# ---------------------------------------------------------------------------
# THD
# ---------------------------------------------------------------------------

FUNDAMENTAL = 2e6


def distorted(time, amplitudes, offset=0.6):
    """Sine of 0.05 V with harmonics {order: amplitude}, plus an early start-up burst."""
    angle = 2 * math.pi * FUNDAMENTAL * time
    signal = offset + 0.05 * numpy.sin(angle)
    for order, amplitude in amplitudes.items():
        signal += amplitude * numpy.sin(order * angle + 0.3 * order)
    return signal + 0.2 * numpy.exp(-time / 20e-9) * (time < 0.3 / FUNDAMENTAL)


HARMONICS = {2: 5e-4, 3: 2e-4, 6: 1e-4, 7: 2e-3}


def test_thd_known_harmonics():
    time = jittered_time(10.37 / FUNDAMENTAL, 4000, seed=11)
    signal = distorted(time, HARMONICS)
    expected = 20 * math.log10(math.sqrt(5e-4 ** 2 + 2e-4 ** 2 + 1e-4 ** 2) / 0.05)
    assert thd_dbc(time, signal, FUNDAMENTAL) == pytest.approx(expected, abs=0.01)

    # Harmonics 2 to 7 take in the large seventh
    wider = 20 * math.log10(math.sqrt(5e-4 ** 2 + 2e-4 ** 2 + 1e-4 ** 2 + 2e-3 ** 2) / 0.05)
    assert thd_dbc(time, signal, FUNDAMENTAL, harmonics=6) == pytest.approx(wider, abs=0.01)
    assert thd_dbc(time, signal, FUNDAMENTAL, periods=4) == pytest.approx(expected, abs=0.01)


def test_thd_uniform_record():
    time = numpy.linspace(0, 8 / FUNDAMENTAL, 2001)
    angle = 2 * math.pi * FUNDAMENTAL * time
    signal = 0.05 * numpy.sin(angle) - 5e-3 * numpy.cos(3 * angle)
    assert thd_dbc(time, signal, FUNDAMENTAL) == pytest.approx(-20.0, abs=0.01)


def test_thd_bad_inputs_fail():
    time = jittered_time(10.37 / FUNDAMENTAL, 4000, seed=12)
    signal = distorted(time, HARMONICS)
    damaged = signal.copy()
    damaged[100] = numpy.nan
    with pytest.raises(ValueError):
        thd_dbc([], [], FUNDAMENTAL)
    with pytest.raises(ValueError):
        thd_dbc(time, damaged, FUNDAMENTAL)
    with pytest.raises(ValueError):
        thd_dbc(time, signal[:-1], FUNDAMENTAL)
    with pytest.raises(ValueError):
        thd_dbc(time[::-1], signal, FUNDAMENTAL)
    with pytest.raises(ValueError, match="do not fit"):
        thd_dbc(time, signal, FUNDAMENTAL, periods=11)
    with pytest.raises(ValueError, match="shorter"):
        thd_dbc(time, signal, FUNDAMENTAL / 20)
    with pytest.raises(ValueError, match="no tone"):
        thd_dbc(time, numpy.full(time.size, 0.6), FUNDAMENTAL)
    with pytest.raises(ValueError):
        thd_dbc(time, signal, FUNDAMENTAL, harmonics=0)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def test_noise_flat_density():
    frequency = log_sweep(1e4, 1e8, 10)
    density = numpy.full(frequency.size, 10e-9)
    expected = 10e-9 * math.sqrt(9.5e6) * 1e6
    assert integrated_uvrms(frequency, density) == pytest.approx(expected, rel=1e-12)
    assert integrated_uvrms(frequency, density, low=1e6, high=2e6) == pytest.approx(10.0)


def test_noise_rising_density():
    # density squared linear in frequency, so the trapezoid is exact
    slope = 4e-23
    frequency = log_sweep(1e4, 1e8, 10)
    density = numpy.sqrt(slope * frequency)
    expected = math.sqrt(slope / 2 * ((10e6) ** 2 - (0.5e6) ** 2)) * 1e6
    assert integrated_uvrms(frequency, density) == pytest.approx(expected, rel=1e-9)


def test_noise_bad_inputs_fail():
    frequency = log_sweep(1e4, 1e8, 10)
    density = numpy.full(frequency.size, 10e-9)
    with pytest.raises(ValueError):
        integrated_uvrms(frequency, -density)
    with pytest.raises(ValueError):
        integrated_uvrms(frequency[:-1], density)
    with pytest.raises(ValueError):
        integrated_uvrms([], [])
    with pytest.raises(ValueError, match="outside"):
        integrated_uvrms(frequency, density, low=0.5e6, high=200e6)
    with pytest.raises(ValueError):
        integrated_uvrms(frequency, density, low=10e6, high=0.5e6)
    density[3] = numpy.inf
    with pytest.raises(ValueError):
        integrated_uvrms(frequency, density)


# ---------------------------------------------------------------------------
# Tone phase
# ---------------------------------------------------------------------------

TONE = 5e6


def tone(time, phase_deg, amplitude=0.05):
    angle = 2 * math.pi * TONE * time
    signal = amplitude * numpy.sin(angle + math.radians(phase_deg))
    signal += 0.1 * amplitude * numpy.sin(3 * angle) + 0.6
    return signal + 0.3 * (time < 1.5 / TONE)


@pytest.mark.parametrize("phase_deg", [30.0, 90.0, -120.0, 179.0])
def test_tone_phase(phase_deg):
    time = jittered_time(12.4 / TONE, 3000, seed=21)
    assert tone_phase_deg(time, tone(time, phase_deg), TONE, 10) == pytest.approx(
        phase_deg, abs=1e-3)


@pytest.mark.parametrize("lag, nominal, error", [
    (180.0, 180.0, 0.0),
    (182.0, 180.0, 2.0),
    (178.0, 180.0, 2.0),
    (540.0, 180.0, 0.0),
    (-178.0, 180.0, 2.0),
    (95.0, 90.0, 5.0),
    (85.0, 90.0, 5.0),
    (-95.0, 90.0, 175.0),
])
def test_phase_lag_error(lag, nominal, error):
    time = jittered_time(12.4 / TONE, 3000, seed=22)
    vin = tone(time, 20.0)
    vout = tone(time, 20.0 - lag, amplitude=0.04)
    assert phase_lag_error_deg(time, vin, vout, TONE, 10, nominal=nominal) == pytest.approx(
        error, abs=1e-3)


def test_tone_bad_inputs_fail():
    time = jittered_time(12.4 / TONE, 3000, seed=23)
    signal = tone(time, 30.0)
    with pytest.raises(ValueError, match="do not fit"):
        tone_phase_deg(time, signal, TONE, 13)
    with pytest.raises(ValueError):
        tone_phase_deg(time, signal, TONE, 0)
    with pytest.raises(ValueError):
        tone_phase_deg(time, signal, TONE, 2.5)
    with pytest.raises(ValueError, match="no tone"):
        tone_phase_deg(time, numpy.full(time.size, 0.6), TONE, 10)
    with pytest.raises(ValueError):
        tone_phase_deg(time, signal, -TONE, 10)
    with pytest.raises(ValueError):
        phase_lag_error_deg(time, signal, signal[:-1], TONE, 10)
    with pytest.raises(ValueError):
        phase_lag_error_deg([], [], [], TONE, 10)
    signal[50] = numpy.nan
    with pytest.raises(ValueError):
        tone_phase_deg(time, signal, TONE, 10)


# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------

def test_power_over_window():
    # SPICE current out of the supply ramps from -1 mA by -0.25 mA per us
    time = jittered_time(10e-6, 5000, seed=31)
    current = -1e-3 - 250.0 * time
    current[time < 0.5e-6] = -20e-3
    expected = (1e-3 + 250.0 * 5.5e-6) * 1.2 * 1e3
    assert mean_power_mw(time, current, 1.2, 3.3e-6, 7.7e-6) == pytest.approx(expected, rel=1e-9)
    assert mean_power_mw(time, -current, 1.2, 3.3e-6, 7.7e-6) == pytest.approx(expected, rel=1e-9)
    assert mean_power_mw(time, current, 1.08, 3.3e-6, 7.7e-6) == pytest.approx(
        expected * 0.9, rel=1e-9)


def test_power_short_reversal_accepted():
    time = numpy.linspace(0, 10e-6, 10001)
    current = numpy.full(time.size, -1.2e-3)
    current[(time > 5e-6) & (time < 5.02e-6)] = 1e-3
    power = mean_power_mw(time, current, 1.2, 1e-6, 9e-6)
    assert power == pytest.approx((1.2e-3 * 7.98 - 1e-3 * 0.02) / 8 * 1.2e3, rel=1e-3)


def test_power_bad_inputs_fail():
    time = numpy.linspace(0, 10e-6, 1001)
    current = numpy.full(time.size, -1.2e-3)
    swinging = 1e-3 * numpy.sin(2 * math.pi * 1e6 * time)
    with pytest.raises(ValueError, match="changes sign"):
        mean_power_mw(time, swinging, 1.2, 1e-6, 9e-6)
    with pytest.raises(ValueError, match="outside"):
        mean_power_mw(time, current, 1.2, 1e-6, 12e-6)
    with pytest.raises(ValueError):
        mean_power_mw(time, current, 1.2, 9e-6, 1e-6)
    with pytest.raises(ValueError):
        mean_power_mw(time, current, 0.0, 1e-6, 9e-6)
    with pytest.raises(ValueError):
        mean_power_mw(time, current[:-1], 1.2, 1e-6, 9e-6)
    with pytest.raises(ValueError):
        mean_power_mw([], [], 1.2, 1e-6, 9e-6)
    current[10] = numpy.nan
    with pytest.raises(ValueError):
        mean_power_mw(time, current, 1.2, 1e-6, 9e-6)


# ---------------------------------------------------------------------------
# Worst of the sections
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.2, 3.4], [3.4, 1.2], numpy.array([3.4, 1.2])])
def test_worst_in_both_orders(values):
    assert worst(values) == 3.4
    assert worst(values, kind="max") == 3.4
    assert worst(values, kind="min") == 1.2


def test_worst_keeps_sign():
    assert worst([-2.0, -0.5]) == -0.5
    assert worst([-0.5, -2.0], kind="min") == -2.0


@pytest.mark.parametrize("values, kind", [
    ([], "max"),
    ([1.0, float("nan")], "max"),
    ([float("inf"), 1.0], "min"),
    ([1.0, 2.0], "median"),
    (None, "max"),
    (["1.0", "2.0"], "max"),
])
def test_worst_bad_inputs_fail(values, kind):
    with pytest.raises(ValueError):
        worst(values, kind=kind)


# ---------------------------------------------------------------------------
# Noise generators
# ---------------------------------------------------------------------------

def raw_text(columns, frequencies=(0.1e6, 1e6, 5e6, 20e6)):
    """An ngspice ASCII raw file with constant densities, one per column."""
    names = ["frequency", "onoise_spectrum"] + [name for name, _ in columns]
    total = math.sqrt(sum(value ** 2 for name, value in columns if name in GENERATORS))
    lines = ["Title: case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(frequencies):
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{value:.15e}" for value in [total] + [value for _, value in columns]]
    return "\n".join(lines) + "\n"


GENERATORS = ("onoise_n.xdut.x1.nsg13_lv_nmos_idid", "onoise_n.xdut.x1.nsg13_lv_nmos_flicker",
              "onoise_r.xdut.r2")

# Device total 9 (ignored), its generators 2, 1 and 1 (flicker written twice)
# and a resistor of sqrt(10): powers 6 and 10 of 16.
DEVICE_AND_RESISTOR = [
    ("onoise_n.xdut.x1.nsg13_lv_nmos", 9e-9),
    ("onoise_n.xdut.x1.nsg13_lv_nmos_idid", 2e-9),
    ("onoise_n.xdut.x1.nsg13_lv_nmos_flicker", 1e-9),
    ("onoise_n.xdut.x1.nsg13_lv_nmos_flicker", 1e-9),
    ("onoise_r.xdut.r2", math.sqrt(10) * 1e-9),
]


def block(name):
    return name.split(".")[2]


def test_generator_shares_known_answer():
    names, values = read_ascii_raw(raw_text(DEVICE_AND_RESISTOR))
    shares = generator_shares(names, values, block)
    assert shares["x1"] == pytest.approx(6 / 16, rel=1e-6)
    assert shares["r2"] == pytest.approx(10 / 16, rel=1e-6)


def test_generator_shares_either_order():
    names, values = read_ascii_raw(raw_text(DEVICE_AND_RESISTOR[::-1]))
    shares = generator_shares(names, values, block)
    assert shares["x1"] == pytest.approx(6 / 16, rel=1e-6)
    assert shares["r2"] == pytest.approx(10 / 16, rel=1e-6)


def test_generator_shares_without_generators_fail():
    names, values = read_ascii_raw(raw_text([("inoise_spectrum", 1e-9)]))
    with pytest.raises(ValueError):
        generator_shares(names, values, block)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("Values:\n", ""),
    lambda text: text.replace("No. Points: 4", "No. Points: 5"),
    lambda text: text.replace("No. Variables: 7", "No. Variables: 8"),
    lambda text: text.replace("1.000000000000000e-09", "nan?", 1),
    lambda text: text[: len(text) // 2],
    lambda text: "",
])
def test_garbled_raw_fails(damage):
    with pytest.raises(ValueError):
        read_ascii_raw(damage(raw_text(DEVICE_AND_RESISTOR)))
