# ============================================================================
# measure.py - figures the benches take from simulation results
# ============================================================================

import math
import numbers

import numpy
from scipy.interpolate import CubicSpline


SAMPLES_PER_PERIOD = 64
EDGE_TOLERANCE     = 1e-6
REVERSE_CHARGE     = 0.05


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _array(name, values, kinds="iuf"):
    try:
        array = numpy.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not an array of numbers") from error
    if array.dtype.kind not in kinds:
        raise ValueError(f"{name} holds {array.dtype} values, not numbers")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    array = array.astype(complex if "c" in kinds else float)
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _scalar(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive")
    return value


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or value != int(value):
        raise ValueError(f"{name} must be a whole number")
    if value < 1:
        raise ValueError(f"{name} must be at least 1")
    return int(value)


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        raise ValueError(f"lengths differ: {lengths}")


def _increasing(name, values, minimum=2):
    if values.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} points")
    if numpy.any(numpy.diff(values) <= 0):
        raise ValueError(f"{name} is not strictly increasing")


def _sweep(freq, response):
    frequency = _array("frequency", freq)
    values = _array("response", response, kinds="iufc")
    _same_length(frequency=frequency, response=values)
    _increasing("frequency", frequency)
    if frequency[0] <= 0:
        raise ValueError("frequency must be positive")
    return frequency, values


def _band(data, low, high, name="band"):
    low = _scalar(f"{name} low edge", low)
    high = _scalar(f"{name} high edge", high)
    if low >= high:
        raise ValueError(f"{name} low edge {low:g} is not below its high edge {high:g}")

    # Accept an edge a rounding error outside the data, as sweeps write it
    slack = EDGE_TOLERANCE * (data[-1] - data[0])
    if low < data[0] - slack or high > data[-1] + slack:
        raise ValueError(f"{name} {low:g} to {high:g} lies outside the data "
                         f"({data[0]:g} to {data[-1]:g})")
    return max(low, data[0]), min(high, data[-1])


# ---------------------------------------------------------------------------
# Frequency response
# ---------------------------------------------------------------------------

def f90_hz(freq, response):
    """Frequency where the phase of -T of one section falls through -90 degrees."""
    frequency, values = _sweep(freq, response)
    if numpy.any(values == 0):
        raise ValueError("response has a zero point, so its phase is undefined")

    excess = numpy.degrees(numpy.unwrap(numpy.angle(-values))) + 90
    crossing = numpy.flatnonzero((excess[:-1] >= 0) & (excess[1:] < 0))
    if crossing.size == 0:
        raise ValueError("phase of -T never falls through -90 degrees")

    index = crossing[0]
    fraction = excess[index] / (excess[index] - excess[index + 1])
    low, high = numpy.log(frequency[index]), numpy.log(frequency[index + 1])
    return float(numpy.exp(low + fraction * (high - low)))


def f90_error_pct(f90, target=5e6):
    f90 = _scalar("f90", f90, positive=True)
    target = _scalar("target", target, positive=True)
    return abs(f90 / target - 1) * 100


def ripple_db(freq, response, low=0.2e6, high=15e6):
    """Half the peak-to-peak spread of the magnitude over the band, in dB."""
    frequency, values = _sweep(freq, response)
    if numpy.any(values == 0):
        raise ValueError("response has a zero point")
    low, high = _band(frequency, low, high)

    # Edges interpolated in log frequency
    gain = 20 * numpy.log10(numpy.abs(values))
    inside = (frequency > low) & (frequency < high)
    edges = numpy.interp(numpy.log([low, high]), numpy.log(frequency), gain)
    band = numpy.concatenate([edges, gain[inside]])
    return float((band.max() - band.min()) / 2)


def integrated_uvrms(freq, density, low=0.5e6, high=10e6):
    """Noise density in V/sqrt(Hz) integrated over the band, in uVrms."""
    frequency = _array("frequency", freq)
    values = _array("density", density)
    _same_length(frequency=frequency, density=values)
    _increasing("frequency", frequency)
    if numpy.any(values < 0):
        raise ValueError("density is negative")
    low, high = _band(frequency, low, high)

    power = values ** 2
    inside = (frequency > low) & (frequency < high)
    band = numpy.concatenate([[low], frequency[inside], [high]])
    band_power = numpy.interp(band, frequency, power)
    return float(math.sqrt(numpy.trapezoid(band_power, band)) * 1e6)


# ---------------------------------------------------------------------------
# Noise generators
# ---------------------------------------------------------------------------

def read_ascii_raw(text):
    """Names and values (one column a vector) of an ngspice ASCII raw file."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError) as error:
        raise ValueError("not an ngspice ASCII raw file") from error

    names = []
    for line in lines[start:values_at]:
        fields = line.strip("\n").split("\t")
        if len(fields) < 3:
            raise ValueError(f"unreadable variable line {line!r}")
        names.append(fields[2])
    if len(names) != count:
        raise ValueError(f"{len(names)} variables listed against {count} declared")

    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{len(tokens)} values for {points} points of {count} vectors")
    try:
        table = numpy.array([float(token) for token in tokens]).reshape(points, count + 1)
    except ValueError as error:
        raise ValueError("raw file holds a value that is not a number") from error
    if not numpy.array_equal(table[:, 0], numpy.arange(points)):
        raise ValueError("raw file points are out of order")
    return names, table[:, 1:]


def generators(names):
    """Indices of the noise generators among the vectors of a noise plot.

    They are the onoise_ vectors that no other vector extends by a suffix,
    since ngspice also writes a device's own total beside them.
    """
    stems = {"_".join(parts[:cut]) for parts in (name.split("_") for name in names)
             for cut in range(1, len(parts))}
    found = [index for index, name in enumerate(names)
             if name.startswith("onoise_") and name != "onoise_spectrum" and name not in stems]
    if not found:
        raise ValueError("no noise generator vectors")
    return found


def generator_shares(names, values, group, low=0.5e6, high=10e6):
    """Share of the output noise power in the band of each group of
    generators. A name that appears twice counts twice."""
    names = list(names)
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise ValueError("no frequency or onoise_spectrum vector")
    frequency = values[:, names.index("frequency")]
    total = values[:, names.index("onoise_spectrum")]

    band_total = integrated_uvrms(frequency, total, low, high) ** 2
    if band_total <= 0:
        raise ValueError("onoise_spectrum is zero over the band")
    shares = {}
    for index in generators(names):
        power = integrated_uvrms(frequency, values[:, index], low, high) ** 2
        label = group(names[index])
        shares[label] = shares.get(label, 0.0) + power / band_total
    return shares


# ---------------------------------------------------------------------------
# Transient
# ---------------------------------------------------------------------------

def _record(time, signal, name="signal"):
    instants = _array("time", time)
    values = _array(name, signal)
    _same_length(time=instants, **{name: values})
    _increasing("time", instants)
    return instants, values


def _resample(instants, values, frequency, periods, samples_per_period):
    """Uniform samples over the last whole periods of the record."""
    span = periods / frequency
    start = instants[-1] - span
    if start < instants[0] - EDGE_TOLERANCE * span:
        raise ValueError(f"{periods} periods at {frequency:g} Hz do not fit in the record")

    count = periods * samples_per_period
    grid = start + numpy.arange(count) * (span / count)
    grid[0] = max(grid[0], instants[0])
    return grid, CubicSpline(instants, values)(grid)


def _projection(grid, samples, frequency):
    angle = 2 * numpy.pi * frequency * grid
    return 2 * numpy.mean(samples * numpy.sin(angle)), 2 * numpy.mean(samples * numpy.cos(angle))


def thd_dbc(time, signal, fundamental_hz, harmonics=5, periods=None):
    """THD of harmonics 2 to harmonics+1 over the last whole periods, in dBc."""
    instants, values = _record(time, signal)
    fundamental = _scalar("fundamental_hz", fundamental_hz, positive=True)
    harmonics = _count("harmonics", harmonics)
    if periods is None:
        periods = math.floor((instants[-1] - instants[0]) * fundamental * (1 + EDGE_TOLERANCE))
        if periods < 1:
            raise ValueError("record is shorter than one period")
    periods = _count("periods", periods)

    # Harmonic k lands on FFT bin k * periods
    samples_per_period = max(SAMPLES_PER_PERIOD, 4 * (harmonics + 2))
    _, samples = _resample(instants, values, fundamental, periods, samples_per_period)
    spectrum = numpy.abs(numpy.fft.rfft(samples))

    carrier = spectrum[periods]
    if carrier <= 1e-12 * numpy.max(spectrum):
        raise ValueError(f"no tone at {fundamental:g} Hz")
    distortion = spectrum[periods * numpy.arange(2, harmonics + 2)]
    return float(10 * numpy.log10(numpy.sum(distortion ** 2) / carrier ** 2))


def tone_phase_deg(time, signal, frequency_hz, periods):
    """Phase of A*sin(2*pi*f*t + phase) over the last periods, in degrees."""
    instants, values = _record(time, signal)
    frequency = _scalar("frequency_hz", frequency_hz, positive=True)
    periods = _count("periods", periods)

    grid, samples = _resample(instants, values, frequency, periods, SAMPLES_PER_PERIOD)
    in_phase, quadrature = _projection(grid, samples, frequency)
    if math.hypot(in_phase, quadrature) <= 1e-9 * numpy.max(numpy.abs(samples)):
        raise ValueError(f"no tone at {frequency:g} Hz")
    return math.degrees(math.atan2(quadrature, in_phase))


def phase_lag_error_deg(time, vin, vout, frequency_hz, periods, nominal=180.0):
    """Distance of the lag of vout behind vin from the nominal lag, in degrees."""
    instants = _array("time", time)
    _same_length(time=instants, vin=_array("vin", vin), vout=_array("vout", vout))
    nominal = _scalar("nominal", nominal)

    lag = tone_phase_deg(time, vin, frequency_hz, periods) - tone_phase_deg(
        time, vout, frequency_hz, periods)
    error = (lag - nominal) % 360
    if error > 180:
        error -= 360
    return abs(error)


def mean_power_mw(time, current, vdd, start, stop):
    """Supply power averaged over start to stop, in mW."""
    instants, values = _record(time, current, name="current")
    vdd = _scalar("vdd", vdd, positive=True)
    start, stop = _band(instants, start, stop, name="window")

    inside = (instants > start) & (instants < stop)
    window = numpy.concatenate([[start], instants[inside], [stop]])
    samples = numpy.interp(window, instants, values)

    # A supply current keeps one sign apart from short edges
    forward = numpy.trapezoid(numpy.clip(samples, 0, None), window)
    reverse = numpy.trapezoid(numpy.clip(-samples, 0, None), window)
    if min(forward, reverse) > REVERSE_CHARGE * max(forward, reverse):
        raise ValueError("supply current changes sign over the window "
                         f"({forward:.3g} C one way, {reverse:.3g} C the other)")

    mean = (forward - reverse) / (stop - start)
    return abs(mean) * vdd * 1e3


# ---------------------------------------------------------------------------
# Worst case
# ---------------------------------------------------------------------------

def worst(values, kind="max"):
    """Worst of several figures: the largest for kind "max", smallest for "min"."""
    array = _array("values", values)
    if kind == "max":
        return float(array.max())
    if kind == "min":
        return float(array.min())
    raise ValueError(f"kind must be 'max' or 'min', not {kind!r}")
