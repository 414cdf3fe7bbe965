"""Birga's measurements: tone amplitude, available power, IIP3, noise figure, settling, K and mu.

Plain functions on numbers a bench has read from ngspice. Each one refuses what it cannot judge:
a missing (None, empty), non-finite, non-numeric or garbled input, arrays of unequal length, a
window or band the record does not cover. It raises MeasureError then, and never returns a zero
or a guess in place of a measurement.

Units: seconds, hertz, volts, ohms; powers in dBm, ratios in dB.
"""

import math
import numbers

import numpy as np

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0

POINTS_PER_PERIOD = 64        # least points per period of the uniform grid a tone is read on
STEPS_PER_PERIOD = 20         # least record points per period: linear interpolation of a sine with step
#                               T/20 reads its amplitude at most 0.8 % (0.07 dB) low, sinc^2(1/20)
WHOLE_PERIODS_RTOL = 1e-6     # a tone's window must hold a whole number of periods to this relative error

IIP3_STEP_DB = 10.0           # the two levels of an IIP3 test are 10 +/- 0.5 dB apart
IIP3_STEP_TOL_DB = 0.5
FUND_SLOPE, FUND_SLOPE_TOL = 1.0, 0.1
IM3_SLOPE, IM3_SLOPE_TOL = 3.0, 0.3

SETTLE_TAIL = 0.10            # a settled record stays in its band for at least this share of it after the ramp


class MeasureError(ValueError):
    """The input can't give the figure: it is missing, garbled, not finite, or outside what can be judged."""


class NotSettled(MeasureError):
    """A well-formed record that ends away from the design bias: the quantity never settled in it
    (a run stuck at zero current, a start-up that never lets go). span is the record's length after
    the ramp's end, in seconds: the settling time, if any, is longer than that."""

    def __init__(self, message, span):
        super().__init__(message)
        self.span = span


# ---------------------------------------------------------------------------------------------
# Input checks

def _scalar(value, what, positive=False, nonzero=False):
    """A finite real number (int, float or a numpy real); bools, strings and None are refused."""
    if value is None:
        raise MeasureError(f"{what} is missing")
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{what} is not a real number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite: {value!r}")
    if positive and value <= 0:
        raise MeasureError(f"{what} must be positive, not {value!r}")
    if nonzero and value == 0:
        raise MeasureError(f"{what} must not be zero")
    return value


def _array(values, what, complex_ok=False, min_length=1):
    """A 1-D finite numeric array (real, or complex where allowed) of at least min_length values."""
    if values is None:
        raise MeasureError(f"{what} is missing")
    if isinstance(values, (str, bytes)):
        raise MeasureError(f"{what} is text, not numbers: {values[:40]!r}")
    try:
        array = np.asarray(values)
    except (ValueError, TypeError) as error:
        raise MeasureError(f"{what} is garbled: {error}") from None
    kinds = "iufc" if complex_ok else "iuf"
    if array.dtype.kind not in kinds:
        raise MeasureError(f"{what} is not {'numeric' if complex_ok else 'real numbers'} (dtype {array.dtype})")
    if array.ndim != 1:
        raise MeasureError(f"{what} must be one-dimensional, not of shape {array.shape}")
    if array.size < min_length:
        raise MeasureError(f"{what} holds {array.size} values, fewer than {min_length}" if array.size else f"{what} is empty")
    array = array.astype(complex if array.dtype.kind == "c" else float)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds a value that is not finite (at index {int(np.argmin(np.isfinite(array)))})")
    return array


def _time_record(t, v, what="the record"):
    """(t, v) as float arrays of equal length, t strictly increasing."""
    t = _array(t, f"{what}'s time", min_length=2)
    v = _array(v, f"{what}'s values", min_length=2)
    if t.size != v.size:
        raise MeasureError(f"{what}: {t.size} times but {v.size} values")
    steps = np.diff(t)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise MeasureError(f"{what}'s time does not increase at index {index + 1} (t = {t[index + 1]!r})")
    return t, v


# ---------------------------------------------------------------------------------------------
# 1. Tones

def phasor(t, v, freq, start, stop):
    """Complex amplitude A of the component of v at freq, with v(t) ~ |A| cos(2 pi freq t + arg A).

    A single-bin DFT over [start, stop], which must hold a whole number of periods of freq (relative
    error 1e-6). ngspice's time steps are not uniform, so v is first resampled by linear
    interpolation onto a uniform grid of N = periods * M points, t_k = start + k (stop - start) / N,
    with M at least 64 and at least the record's own mean density in the window; then
    A = (2 / N) sum v_k exp(-j 2 pi freq t_k). The phase refers to t = 0, so two phasors of one
    run give gain and phase. t must increase, cover [start, stop], and step at most 1/20 of a
    period inside the window (a coarser record is refused: linear interpolation would read the
    amplitude more than 0.8 % low).
    """
    t, v = _time_record(t, v)
    freq = _scalar(freq, "the frequency", positive=True)
    start = _scalar(start, "the window's start")
    stop = _scalar(stop, "the window's stop")
    if stop <= start:
        raise MeasureError(f"the window [{start!r}, {stop!r}] is empty or reversed")
    span = stop - start
    slack = 1e-9 * span
    if t[0] > start + slack or t[-1] < stop - slack:
        raise MeasureError(f"the record [{t[0]!r}, {t[-1]!r}] does not cover the window [{start!r}, {stop!r}]")
    periods = span * freq
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > WHOLE_PERIODS_RTOL * whole:
        raise MeasureError(f"the window holds {periods:.9g} periods of {freq:g} Hz, not a whole number")
    period = 1.0 / freq
    inside = (t >= start) & (t <= stop)
    # Steps that touch the window, including those straddling its ends.
    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(t, stop, side="left")), t.size - 1)
    widest = float(np.max(np.diff(t[first:last + 1]))) if last > first else span
    if widest > period / STEPS_PER_PERIOD * (1 + 1e-9):
        raise MeasureError(f"the record steps by up to {widest:.3g} s in the window, more than 1/{STEPS_PER_PERIOD} "
                           f"of a period of {freq:g} Hz: too coarse to read the tone")
    per_period = max(POINTS_PER_PERIOD, math.ceil(int(np.count_nonzero(inside)) / whole))
    count = whole * per_period
    grid = start + span * np.arange(count) / count
    samples = np.interp(grid, t, v)
    return complex(2.0 / count * np.sum(samples * np.exp(-2j * np.pi * freq * grid)))


def tone(t, v, freq, start, stop):
    """Peak amplitude (V) of the component of v at freq over [start, stop]: |phasor(t, v, freq, start, stop)|."""
    return abs(phasor(t, v, freq, start, stop))


# ---------------------------------------------------------------------------------------------
# 2. Available power

def available_power_dbm(emf_peak_v, r_source_ohm=100.0):
    """Available power in dBm of a tone of peak EMF emf_peak_v from a source of r_source_ohm.

    P = emf^2 / (8 R): the power a matched load takes, (emf/2)^2 / (2 R). R is 100 ohm for the
    differential port, whose EMF is the differential one.
    """
    emf = _scalar(emf_peak_v, "the EMF amplitude", positive=True)
    r = _scalar(r_source_ohm, "the source resistance", positive=True)
    return 10.0 * math.log10(emf * emf / (8.0 * r) / 1e-3)


# ---------------------------------------------------------------------------------------------
# 3. IIP3

def _pair(value, what):
    if value is None or isinstance(value, (str, bytes)) or not hasattr(value, "__len__") or len(value) != 2:
        raise MeasureError(f"{what} must be a pair of amplitudes, not {value!r}")
    return tuple(_scalar(one, f"{what}[{index}]", positive=True) for index, one in enumerate(value))


def iip3(levels):
    """Input third-order intercept (dBm of available power per tone) from a two-tone test at two levels.

    levels: two dicts, one per input level, in either order:
        {"pin_dbm": available power per tone, "fund": (amp at f1, amp at f2),
         "im3": (amp at 2f1-f2, amp at 2f2-f1)}
    with output amplitudes in V (any one reference for all). The levels must be 10 +/- 0.5 dB apart.
    Between them each fundamental must rise 1 +/- 0.1 dB/dB and each IM3 product 3 +/- 0.3 dB/dB,
    or the test ran near compression or on a numerical floor and is refused. At the lower level,
    per side: IIP3 = pin + (P_fund - P_im3) / 2, with P = 20 log10(amplitude) and P_fund the mean
    power of the two fundamentals. Returns (the lower of the two sides, {"low": 2f1-f2 side,
    "high": 2f2-f1 side}).
    """
    if levels is None or isinstance(levels, (str, bytes, dict)) or not hasattr(levels, "__len__"):
        raise MeasureError(f"the levels must be a list of two dicts, not {levels!r}")
    if len(levels) != 2:
        raise MeasureError(f"an IIP3 test needs two levels, not {len(levels)}")
    parsed = []
    for index, level in enumerate(levels):
        if not isinstance(level, dict):
            raise MeasureError(f"level {index} is not a dict: {level!r}")
        missing = {"pin_dbm", "fund", "im3"} - set(level)
        if missing:
            raise MeasureError(f"level {index} lacks {', '.join(sorted(missing))}")
        parsed.append((_scalar(level["pin_dbm"], f"level {index}: pin_dbm"),
                       _pair(level["fund"], f"level {index}: fund"),
                       _pair(level["im3"], f"level {index}: im3")))
    low, high = sorted(parsed, key=lambda one: one[0])
    step = high[0] - low[0]
    if abs(step - IIP3_STEP_DB) > IIP3_STEP_TOL_DB:
        raise MeasureError(f"the levels are {step:.3f} dB apart, not {IIP3_STEP_DB:g} +/- {IIP3_STEP_TOL_DB:g} dB")

    def db(amplitude):
        return 20.0 * math.log10(amplitude)

    names = (("fund", "f1", FUND_SLOPE, FUND_SLOPE_TOL), ("fund", "f2", FUND_SLOPE, FUND_SLOPE_TOL),
             ("im3", "2f1-f2", IM3_SLOPE, IM3_SLOPE_TOL), ("im3", "2f2-f1", IM3_SLOPE, IM3_SLOPE_TOL))
    for number, (kind, name, expected, tolerance) in enumerate(names):
        index = 1 if kind == "fund" else 2
        side = number % 2
        slope = (db(high[index][side]) - db(low[index][side])) / step
        if abs(slope - expected) > tolerance:
            label = "fundamental" if kind == "fund" else "IM3"
            raise MeasureError(f"the {label} slope at {name} is {slope:.3f} dB/dB, not {expected:g} +/- {tolerance:g}: "
                               "a level is near compression or on a numerical floor")
    pin, fund, im3 = low
    p_fund = 10.0 * math.log10((fund[0] ** 2 + fund[1] ** 2) / 2.0)
    sides = {"low": pin + (p_fund - db(im3[0])) / 2.0, "high": pin + (p_fund - db(im3[1])) / 2.0}
    return min(sides.values()), sides


# ---------------------------------------------------------------------------------------------
# 4. Noise figure

_TOTALS = {"spectrum", "onoise_spectrum", "inoise_spectrum"}


def noise_figure(contributions, source_names):
    """Noise figure (dB) and each device's share, from ngspice's output noise contributions.

    contributions: {device name: output noise density in V/sqrt(Hz)}, each device's total as the
    noise1 plot gives it in onoise_<name> (not its parts such as <name>_thermal, not the
    onoise_spectrum total); a list of (name, value) pairs is taken too. source_names: the names of
    the port's resistors, which the bench holds at 290 K. Names are compared without case, as
    ngspice's are. F = sum of all squares / sum of the source's squares; returns
    (10 log10 F, {name: its square / the source's squares} for every other device), so that
    F = 1 + sum of the shares. A missing source, a source that makes no noise, a name given twice
    and a negative or non-finite density are refused.
    """
    if contributions is None:
        raise MeasureError("the noise contributions are missing")
    if isinstance(contributions, dict):
        items = list(contributions.items())
    elif isinstance(contributions, (str, bytes)):
        raise MeasureError(f"the noise contributions are text, not a table: {contributions[:40]!r}")
    else:
        try:
            items = [tuple(item) for item in contributions]
        except TypeError:
            raise MeasureError(f"the noise contributions are garbled: {contributions!r}") from None
        if any(len(item) != 2 for item in items):
            raise MeasureError("each noise contribution must be a (name, value) pair")
    if not items:
        raise MeasureError("the noise contributions are empty")
    if source_names is None:
        raise MeasureError("the source's names are missing")
    if isinstance(source_names, str):
        source_names = [source_names]
    try:
        source_names = list(source_names)
    except TypeError:
        raise MeasureError(f"the source's names are garbled: {source_names!r}") from None
    if not source_names:
        raise MeasureError("no source name is given")

    squares = {}
    given = {}
    for name, value in items:
        if not isinstance(name, str) or not name.strip():
            raise MeasureError(f"a device name is not a name: {name!r}")
        key = name.strip().lower()
        if key in _TOTALS:
            raise MeasureError(f"{name!r} is the total, not a device's contribution")
        if key in squares:
            raise MeasureError(f"the device {name!r} is given twice")
        density = _scalar(value, f"the noise of {name}")
        if density < 0:
            raise MeasureError(f"the noise of {name} is negative: {density!r}")
        squares[key] = density * density
        given[key] = name
    sources = []
    for name in source_names:
        if not isinstance(name, str) or not name.strip():
            raise MeasureError(f"a source name is not a name: {name!r}")
        key = name.strip().lower()
        if key in sources:
            raise MeasureError(f"the source name {name!r} is given twice")
        if key not in squares:
            raise MeasureError(f"the source {name!r} is not among the contributions ({', '.join(sorted(given.values()))})")
        sources.append(key)
    source = sum(squares[key] for key in sources)
    if source <= 0:
        raise MeasureError("the source makes no noise: the noise figure is undefined (is the port resistor noisy?)")
    total = sum(squares.values())
    shares = {given[key]: square / source for key, square in squares.items() if key not in sources}
    return 10.0 * math.log10(total / source), shares


def thermal_density(r_ohm, temp_k):
    """Open-circuit thermal noise density sqrt(4 k T R) in V/sqrt(Hz) of a resistor."""
    r = _scalar(r_ohm, "the resistance", positive=True)
    temp = _scalar(temp_k, "the temperature in K", positive=True)
    return math.sqrt(4.0 * BOLTZMANN * temp * r)


# ---------------------------------------------------------------------------------------------
# 5. Settling

def settle_time(t, values, design, ramp_end, tol=0.01, design_tol=0.10):
    """Time after ramp_end from which one bias quantity stays within tol of its final value.

    final = the last value of the record. If it is further than design_tol * |design| from the
    design bias, nothing settled (a run that stays at zero current, a start-up that never lets
    go): NotSettled, a MeasureError that carries the record's span after the ramp. Otherwise the time, counted from ramp_end, at which the value enters the band
    |v - final| <= tol * |final| for good; the entry is interpolated linearly between the last
    sample outside and the first inside; 0 if it is inside from ramp_end on. The record must show
    the value in the band for at least the last 10 % of its span after ramp_end, or it is too
    short to judge.
    """
    t, v = _time_record(t, values, "the settling record")
    design = _scalar(design, "the design bias", nonzero=True)
    ramp_end = _scalar(ramp_end, "the ramp's end")
    tol = _scalar(tol, "the settling tolerance", positive=True)
    design_tol = _scalar(design_tol, "the design tolerance", positive=True)
    if tol >= 1 or design_tol >= 1:
        raise MeasureError(f"the tolerances ({tol:g}, {design_tol:g}) must be fractions below 1")
    if not t[0] <= ramp_end < t[-1]:
        raise MeasureError(f"the ramp's end {ramp_end!r} is not inside the record [{t[0]!r}, {t[-1]!r})")
    final = float(v[-1])
    if abs(final - design) > design_tol * abs(design):
        raise NotSettled(f"no settling: it ends at {final:.6g}, the design bias is {design:.6g} "
                         f"(more than {design_tol:.0%} off)", float(t[-1] - ramp_end))
    band = tol * abs(final)
    after = t > ramp_end
    times = np.concatenate(([ramp_end], t[after]))
    trace = np.concatenate(([np.interp(ramp_end, t, v)], v[after]))
    error = np.abs(trace - final)
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        entry = ramp_end
    else:
        last = int(outside[-1])   # never the last sample, which is the final value itself
        # Between samples v is linear: it leaves the outside at the edge of the band on its own side.
        v0, v1 = trace[last], trace[last + 1]
        edge = final + band if v0 > final else final - band
        fraction = (v0 - edge) / (v0 - v1)
        entry = times[last] + fraction * (times[last + 1] - times[last])
    span = t[-1] - ramp_end
    if t[-1] - entry < SETTLE_TAIL * span:
        raise MeasureError(f"the value stays in its band only for the last {(t[-1] - entry) / span:.1%} of the record "
                           f"after the ramp: too short to judge (at least {SETTLE_TAIL:.0%})")
    return float(entry - ramp_end)


def settle_worst(records):
    """(worst time, its name, {name: time}) over several quantities, records = {name: (t, values, design, ramp_end)}.

    Every quantity must settle (see settle_time); the first that does not is named in the error.
    Of equal times, the first name in sorted order is given.
    """
    if not isinstance(records, dict) or not records:
        raise MeasureError(f"the settling records must be a non-empty dict, not {records!r}")
    times = {}
    for name in sorted(records, key=str):
        record = records[name]
        if record is None or isinstance(record, (str, bytes)) or not hasattr(record, "__len__") or len(record) != 4:
            raise MeasureError(f"{name}: a record is (t, values, design, ramp_end), not {record!r}")
        try:
            times[name] = settle_time(*record)
        except NotSettled as error:
            raise NotSettled(f"{name}: {error}", error.span) from None
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    worst = max(times, key=lambda name: times[name])
    return times[worst], worst, times


# ---------------------------------------------------------------------------------------------
# 6. Two-ports: S from Z, K and mu, S11

def _matrices(m, what):
    """(array of shape (n, 2, 2), whether the input was a single 2x2)."""
    if m is None:
        raise MeasureError(f"{what} is missing")
    if isinstance(m, (str, bytes)):
        raise MeasureError(f"{what} is text, not a matrix")
    try:
        array = np.asarray(m)
    except (ValueError, TypeError) as error:
        raise MeasureError(f"{what} is garbled: {error}") from None
    if array.dtype.kind not in "iufc":
        raise MeasureError(f"{what} is not numeric (dtype {array.dtype})")
    single = array.shape == (2, 2)
    if single:
        array = array[np.newaxis]
    if array.ndim != 3 or array.shape[1:] != (2, 2) or array.shape[0] == 0:
        raise MeasureError(f"{what} must be a 2x2 matrix or an (n, 2, 2) array, not of shape {array.shape}")
    array = array.astype(complex)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds a value that is not finite")
    return array, single


def s_from_z(z, z0):
    """S matrix of a two-port from its Z matrix with real reference impedance z0 at both ports.

    S = (Z - z0 I)(Z + z0 I)^-1, per frequency; z is one 2x2 matrix or an (n, 2, 2) array and the
    result has the same shape. A Z + z0 I that can't be inverted is refused.
    """
    z, single = _matrices(z, "the Z matrix")
    z0 = _scalar(z0, "the reference impedance", positive=True)
    eye = np.eye(2)
    plus = z + z0 * eye
    det = plus[:, 0, 0] * plus[:, 1, 1] - plus[:, 0, 1] * plus[:, 1, 0]
    scale = np.max(np.abs(plus), axis=(1, 2))
    if np.any(np.abs(det) <= 1e-12 * scale * scale):
        raise MeasureError("Z + z0 I is singular at some frequency: no S matrix")
    s = np.linalg.solve(plus.transpose(0, 2, 1), (z - z0 * eye).transpose(0, 2, 1)).transpose(0, 2, 1)
    return s[0] if single else s


def _ratio(numerator, denominator, what):
    """numerator / denominator, +/-inf where the denominator is zero; 0/0 is refused."""
    result = np.empty_like(numerator)
    zero = denominator == 0
    if np.any(zero & (numerator == 0)):
        raise MeasureError(f"{what} is 0/0 at some frequency: undefined")
    result[~zero] = numerator[~zero] / denominator[~zero]
    result[zero] = np.copysign(np.inf, numerator[zero])
    return result


def stability(s):
    """Rollett's K and Edwards-Sinsky's mu per frequency: (K, mu), arrays (or floats for a single 2x2).

    K  = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|),  D = S11 S22 - S12 S21
    mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|)
    A unilateral two-port (S12 S21 = 0) has K = +inf (or -inf where its numerator is negative): it
    is returned so, not refused, since it is the limit and mu, which stays finite, is what decides
    there. A 0/0 is refused.
    """
    s, single = _matrices(s, "the S matrix")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    k = _ratio(1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2, 2 * loop, "K")
    mu = _ratio(1 - np.abs(s11) ** 2, np.abs(s22 - delta * np.conj(s11)) + loop, "mu")
    if single:
        return float(k[0]), float(mu[0])
    return k, mu


def _frequencies(freqs, count, what="the frequencies"):
    freqs = _array(freqs, what)
    if freqs.size != count:
        raise MeasureError(f"{freqs.size} frequencies for {count} values")
    if np.any(freqs <= 0):
        raise MeasureError(f"{what} must be positive")
    if np.unique(freqs).size != freqs.size:
        raise MeasureError(f"{what} hold a frequency twice")
    return freqs


def stability_worst(freqs, s):
    """(k_min, f at k_min, mu_min, f at mu_min) over a sweep; freqs in any order, each once.

    Of equal minima, the lowest frequency is given. k_min is +inf when the two-port is unilateral
    everywhere (see stability).
    """
    s, _ = _matrices(s, "the S matrix")
    freqs = _frequencies(freqs, s.shape[0])
    k, mu = stability(s)
    order = np.argsort(freqs, kind="stable")
    ik = order[int(np.argmin(k[order]))]
    imu = order[int(np.argmin(mu[order]))]
    return float(k[ik]), float(freqs[ik]), float(mu[imu]), float(freqs[imu])


def _band(freqs, fmin, fmax):
    """The mask of a sweep's points in fmin <= f <= fmax; the sweep must hold a point on each edge
    (to 1 ppm), so that a band's worst figure on an edge is never passed over between two points."""
    fmin = _scalar(fmin, "the band's lower end", positive=True)
    fmax = _scalar(fmax, "the band's upper end", positive=True)
    if fmax < fmin:
        raise MeasureError(f"the band [{fmin:g}, {fmax:g}] Hz is reversed")
    if freqs.min() > fmin * (1 + 1e-6) or freqs.max() < fmax * (1 - 1e-6):
        raise MeasureError(f"the sweep [{freqs.min():g}, {freqs.max():g}] Hz does not reach the band [{fmin:g}, {fmax:g}] Hz")
    for edge in (fmin, fmax):
        if not np.any(np.abs(freqs - edge) <= 1e-6 * edge):
            raise MeasureError(f"the sweep holds no point at the band's edge {edge:g} Hz")
    band = (freqs >= fmin * (1 - 1e-6)) & (freqs <= fmax * (1 + 1e-6))
    if not np.any(band):
        raise MeasureError(f"no frequency of the sweep lies in [{fmin:g}, {fmax:g}] Hz")
    return band


def s11_max_db(freqs, s11, fmin, fmax):
    """The largest |S11| in dB over fmin <= f <= fmax (both ends included).

    s11 complex (or its magnitudes). The sweep must hold a frequency at each end of the band (to
    1 ppm), since the worst match of a wideband input often sits on an edge: a sweep that passes
    over an edge between two points would read the band's top short. An |S11| of 0 everywhere
    has no dB value and is refused.
    """
    s11 = _array(s11, "S11", complex_ok=True)
    freqs = _frequencies(freqs, s11.size)
    band = _band(freqs, fmin, fmax)
    largest = float(np.max(np.abs(s11[band])))
    if largest <= 0:
        raise MeasureError("|S11| is 0 throughout the band: no value in dB")
    return 20.0 * math.log10(largest)


# ---------------------------------------------------------------------------------------------
# 7. Gain

def gain_db(out_amp, in_amp):
    """20 log10(out / in) of two positive finite amplitudes."""
    out = _scalar(out_amp, "the output amplitude", positive=True)
    inp = _scalar(in_amp, "the input amplitude", positive=True)
    return 20.0 * math.log10(out / inp)


def gain_band_db(freqs, out, pad, fmin, fmax):
    """The least and the most gain over fmin <= f <= fmax: (least dB, its frequency, most dB, its
    frequency), with gain 20 log10 |out / pad| at each point (complex phasors or magnitudes).

    The sweep must hold a point on each band edge (as s11_max_db). A zero pad or output amplitude
    has no gain in dB and is refused."""
    out = np.abs(_array(out, "the output", complex_ok=True))
    pad = np.abs(_array(pad, "the pad", complex_ok=True))
    if out.size != pad.size:
        raise MeasureError(f"the output ({out.size} points) and the pad ({pad.size}) differ in length")
    freqs = _frequencies(freqs, out.size)
    band = _band(freqs, fmin, fmax)
    if np.any(out[band] <= 0) or np.any(pad[band] <= 0):
        raise MeasureError("a zero amplitude in the band: no gain in dB")
    gains = 20.0 * np.log10(out[band] / pad[band])
    where = freqs[band]
    low, high = int(np.argmin(gains)), int(np.argmax(gains))
    return float(gains[low]), float(where[low]), float(gains[high]), float(where[high])


def band_worst(freqs, values, fmin, fmax):
    """The largest of values over fmin <= f <= fmax and its frequency (a noise figure over the band,
    say); the sweep must hold a point on each band edge."""
    values = _array(values, "the values")
    freqs = _frequencies(freqs, values.size)
    band = _band(freqs, fmin, fmax)
    index = int(np.argmax(values[band]))
    return float(values[band][index]), float(freqs[band][index])


def shunt_rc(freq, v_diff, i_amp=1.0):
    """(R in ohm, C in F) of each side's shunt admittance at a differential node pair, from the
    differential voltage v_diff (complex) that an AC current of i_amp into one node and out of the
    other gives at freq: each side takes Y = 2 i_amp / v_diff = 1/R + j 2 pi f C. A non-positive
    real part (no finite R) or a zero voltage is refused."""
    freq = _scalar(freq, "the frequency", positive=True)
    i_amp = _scalar(i_amp, "the current", positive=True)
    if v_diff is None or isinstance(v_diff, (str, bytes, bool)):
        raise MeasureError(f"the differential voltage is not a number: {v_diff!r}")
    try:
        v = complex(v_diff)
    except (TypeError, ValueError):
        raise MeasureError(f"the differential voltage is not a number: {v_diff!r}") from None
    if not (math.isfinite(v.real) and math.isfinite(v.imag)) or v == 0:
        raise MeasureError(f"the differential voltage {v!r} is zero or not finite")
    y = 2.0 * i_amp / v
    if y.real <= 0:
        raise MeasureError(f"the shunt admittance {y!r} S has no positive real part")
    return 1.0 / y.real, y.imag / (2.0 * math.pi * freq)
