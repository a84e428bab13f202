# -----------------------------------------------------------------------------
# measure.py    Measurements on ngspice wrdata output
# -----------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


def _finite(name, values):
    values = np.asarray(values)
    if values.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        index = int(np.flatnonzero(~np.isfinite(values))[0])
        raise MeasureError(f"{name} is not finite at index {index} ({values.flat[index]})")
    return values


def _increasing(name, values, strict=True):
    steps = np.diff(values)
    bad = steps <= 0 if strict else steps < 0
    if np.any(bad):
        index = int(np.flatnonzero(bad)[0])
        order = "increasing" if strict else "non-decreasing"
        raise MeasureError(f"{name} is not {order} at index {index + 1} "
                           f"({values[index]:g} then {values[index + 1]:g})")


# -----------------------------------------------------------------------------
# wrdata reader
# -----------------------------------------------------------------------------

class Wrdata(dict):
    """Vectors of one wrdata file by name; the scale comes first."""

    def __init__(self, path, scale, vectors):
        super().__init__(vectors)
        self.path = path
        self.scale = scale

    def __missing__(self, name):
        raise MeasureError(f"{self.path}: no vector {name!r} "
                           f"(header has {', '.join(self)})")

    def require(self, names):
        for name in names:
            if name not in self:
                self.__missing__(name)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _columns(path, names):
    # A complex vector is written as two columns under one name, real part first.
    groups = []
    for name in names:
        if groups and groups[-1][0] == name:
            groups[-1][1] += 1
        else:
            groups.append([name, 1])

    seen = set()
    for name, width in groups:
        if name in seen:
            if name == groups[0][0]:
                raise MeasureError(f"{path}: scale {name!r} repeats in the header; "
                                   "write the file with wr_singlescale set")
            raise MeasureError(f"{path}: vector {name!r} appears twice in the header")
        if width > 2:
            raise MeasureError(f"{path}: {width} adjacent columns named {name!r}")
        seen.add(name)
    if groups[0][1] != 1:
        raise MeasureError(f"{path}: scale {groups[0][0]!r} is not one real column")
    return groups


def read_wrdata(path, names=()):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header = lines[0].split()
    if _is_number(header[0]):
        raise MeasureError(f"{path}: first line is data, not vector names; "
                           "write the file with wr_vecnames set")
    groups = _columns(path, header)
    if len(lines) < 2:
        raise MeasureError(f"{path}: header but no data rows")

    # rows
    table = np.empty((len(lines) - 1, len(header)))
    for row, line in enumerate(lines[1:]):
        number = row + 2
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has "
                               f"{len(header)} (a vector name with spaces, or appended tables)")
        try:
            table[row] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not np.all(np.isfinite(table[row])):
            column = int(np.flatnonzero(~np.isfinite(table[row]))[0])
            raise MeasureError(f"{path}:{number}: {header[column]} is {fields[column]}")

    # named vectors
    vectors = {}
    column = 0
    for name, width in groups:
        if width == 2:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column].copy()
        column += width
    data = Wrdata(path, groups[0][0], vectors)
    data.require(names)
    return data


# -----------------------------------------------------------------------------
# Transient measurements
# -----------------------------------------------------------------------------

def _window(t, t_start, t_stop):
    t = _finite("time", np.asarray(t, dtype=float))
    _increasing("time", t, strict=False)
    if not t_stop > t_start:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is outside the data "
                           f"({t[0]:g} to {t[-1]:g} s)")
    return t


def window_mean(t, y, t_start, t_stop):
    """Time-weighted mean of y over [t_start, t_stop], interpolated at the edges."""
    t = _window(t, t_start, t_stop)
    y = _finite("signal", np.asarray(y, dtype=float))
    if len(y) != len(t):
        raise MeasureError(f"{len(t)} time points but {len(y)} values")
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(area / (t_stop - t_start))


@dataclass
class SineFit:
    """y = offset + drift*(t - t_mid) + sum of amplitude*cos(2*pi*f*t + phase)."""

    freqs: np.ndarray
    amplitude: np.ndarray
    phase_deg: np.ndarray
    offset: float
    drift: float
    residual_rms: float


def sine_fit(t, y, freqs, t_start, t_stop):
    """Least-squares fit over a window of unevenly spaced samples, weighted by time step."""
    t = _window(t, t_start, t_stop)
    y = _finite("signal", np.asarray(y, dtype=float))
    if len(y) != len(t):
        raise MeasureError(f"{len(t)} time points but {len(y)} values")
    freqs = _finite("frequencies", np.atleast_1d(np.asarray(freqs, dtype=float)))
    if np.any(freqs <= 0):
        raise MeasureError("fit frequencies must be positive")

    # window checks
    span = t_stop - t_start
    if span < 2 / freqs.min() * (1 - 1e-9):
        raise MeasureError(f"window of {span:g} s is shorter than two periods "
                           f"of {freqs.min():g} Hz")
    ordered = np.sort(freqs)
    if np.any(np.diff(ordered) < 1 / span):
        raise MeasureError(f"frequencies {ordered.tolist()} are closer than 1/window")
    inside = (t >= t_start) & (t <= t_stop)
    times, values = t[inside], y[inside]
    needed = max(4 * (2 + 2 * len(freqs)), int(math.ceil(8 * freqs.max() * span)))
    if len(times) < needed:
        raise MeasureError(f"{len(times)} samples in the window, at least {needed} needed "
                           f"(8 a period of {freqs.max():g} Hz)")
    gap = max(times[0] - t_start, t_stop - times[-1], np.diff(times).max())
    if gap > 0.25 / freqs.max():
        raise MeasureError(f"gap of {gap:g} s in the window exceeds a quarter period "
                           f"of {freqs.max():g} Hz")

    # Weight each sample by the time it stands for, so dense steps at edges do not dominate.
    edges = np.concatenate(([times[0]], (times[1:] + times[:-1]) / 2, [times[-1]]))
    weight = np.sqrt(np.diff(edges))
    if np.any(weight == 0):
        keep = weight > 0
        times, values, weight = times[keep], values[keep], weight[keep]

    # design matrix
    t_mid = (t_start + t_stop) / 2
    columns = [np.ones_like(times), (times - t_mid) / span]
    for freq in freqs:
        angle = 2 * np.pi * freq * (times - t_start)
        columns += [np.cos(angle), np.sin(angle)]
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix * weight[:, None], values * weight, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("fit is singular; check frequencies and window")

    # amplitudes and phases at t = 0
    cosine, sine = solution[2::2], solution[3::2]
    amplitude = np.hypot(cosine, sine)
    phase = np.arctan2(-sine, cosine) - 2 * np.pi * freqs * t_start
    phase_deg = np.degrees(np.angle(np.exp(1j * phase)))
    residual = values - matrix @ solution
    residual_rms = float(np.sqrt(np.sum(weight**2 * residual**2) / np.sum(weight**2)))
    return SineFit(freqs, amplitude, phase_deg, float(solution[0]), float(solution[1] / span),
                   residual_rms)


def rejection_db(t, v, f_sig, a_sig, f_int, a_int, t_start, t_stop):
    """Interferer rejection of a current-input filter, in dB."""
    if not (a_sig > 0 and a_int > 0):
        raise MeasureError("input amplitudes must be positive")
    fit = sine_fit(t, v, [f_sig, f_int], t_start, t_stop)
    out_sig, out_int = fit.amplitude
    if out_sig == 0 or out_int == 0:
        raise MeasureError("a fitted output amplitude is exactly zero")
    return float(20 * math.log10((out_sig / a_sig) / (out_int / a_int)))


# -----------------------------------------------------------------------------
# Loop stability
# -----------------------------------------------------------------------------

def loop_from_closed(h):
    """Loop gain T of a unity-feedback loop from its closed-loop response H = T/(1 + T)."""
    h = _finite("closed-loop response", np.asarray(h, dtype=complex))
    if np.any(h == 1):
        index = int(np.flatnonzero(h == 1)[0])
        raise MeasureError(f"closed-loop response is exactly 1 at index {index}, "
                           "so the loop gain is infinite there")
    return h / (1 - h)


def _loop_data(freq, t):
    freq = _finite("frequency", np.asarray(freq, dtype=float))
    t = _finite("loop gain", np.asarray(t, dtype=complex))
    if len(freq) != len(t):
        raise MeasureError(f"{len(freq)} frequencies but {len(t)} loop-gain points")
    if len(freq) < 2:
        raise MeasureError("loop gain needs at least two frequencies")
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive")
    _increasing("frequency", freq)
    return freq, t


def _between(x, x0, x1, y0, y1):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def unity_crossing(freq, t):
    """Frequency and phase (deg) where |T| first falls through 1, in log frequency."""
    freq, t = _loop_data(freq, t)
    magnitude = np.abs(t)
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if len(falls) == 0:
        where = "above" if magnitude.min() >= 1 else "below" if magnitude.max() < 1 else "rising"
        raise MeasureError(f"|T| never falls through 1 ({where} 1 over "
                           f"{freq[0]:g} to {freq[-1]:g} Hz)")
    k = falls[0]

    # Unwrap only across the bracket, so a wrapped phase elsewhere cannot leak in.
    log_f = np.log(freq[k:k + 2])
    log_m = np.log(magnitude[k:k + 2])
    phase = np.degrees(np.unwrap(np.angle(t[k:k + 2])))
    if log_m[0] == log_m[1]:
        log_fc = log_f[0]
    else:
        log_fc = _between(0.0, log_m[0], log_m[1], log_f[0], log_f[1])
    return float(np.exp(log_fc)), float(_between(log_fc, log_f[0], log_f[1], phase[0], phase[1]))


def phase_margin(freq, t):
    """Phase margin in degrees for closed loop = T/(1 + T), wrapped to (-180, 180]."""
    _, phase = unity_crossing(freq, t)
    margin = 180.0 + phase
    return float(margin - 360.0 * math.ceil((margin - 180.0) / 360.0))


def gain_margin(freq, t):
    """Gain margin in dB where T first crosses the negative real axis; inf if never."""
    freq, t = _loop_data(freq, t)
    crosses = np.flatnonzero((np.sign(t.imag[:-1]) != np.sign(t.imag[1:]))
                             & (t.real[:-1] < 0) & (t.real[1:] < 0))
    if len(crosses) == 0:
        return math.inf
    k = crosses[0]
    log_f = np.log(freq[k:k + 2])
    phase = np.degrees(np.unwrap(np.angle(t[k:k + 2])))
    target = 180.0 if phase[0] > 0 else -180.0
    if phase[0] == phase[1]:
        log_fc = log_f[0]
    else:
        log_fc = _between(target, phase[0], phase[1], log_f[0], log_f[1])
    gain_db = _between(log_fc, log_f[0], log_f[1], *(20 * np.log10(np.abs(t[k:k + 2]))))
    return float(-gain_db)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def _power_law_area(f0, f1, s0, s1):
    # Power spectral density taken as a power law between points, exact for white and 1/f.
    if s0 <= 0 or s1 <= 0:
        return (f1 - f0) * (s0 + s1) / 2
    ratio = math.log(f1 / f0)
    slope = math.log(s1 / s0) / ratio
    if abs(slope + 1) < 1e-9:
        return s0 * f0 * ratio
    return s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)


def _power_law_value(f, f0, f1, s0, s1):
    if s0 <= 0 or s1 <= 0:
        return _between(f, f0, f1, s0, s1)
    return s0 * (f / f0) ** (math.log(s1 / s0) / math.log(f1 / f0))


def integrate_rms(freq, density, f_lo, f_hi):
    """RMS over [f_lo, f_hi] of a spectral density given in units/sqrt(Hz)."""
    freq = _finite("frequency", np.asarray(freq, dtype=float))
    density = _finite("noise density", np.asarray(density, dtype=float))
    if len(freq) != len(density):
        raise MeasureError(f"{len(freq)} frequencies but {len(density)} density points")
    if len(freq) < 2 or freq[0] <= 0:
        raise MeasureError("noise needs at least two positive frequencies")
    _increasing("frequency", freq)
    if np.any(density < 0):
        raise MeasureError("noise density is negative")
    if not 0 < f_lo < f_hi:
        raise MeasureError(f"band {f_lo:g} to {f_hi:g} Hz is empty")

    # Allow for the eight digits that wrdata prints at the sweep ends.
    tolerance = 1e-7
    if f_lo < freq[0] * (1 - tolerance) or f_hi > freq[-1] * (1 + tolerance):
        raise MeasureError(f"data ({freq[0]:g} to {freq[-1]:g} Hz) do not cover "
                           f"the band {f_lo:g} to {f_hi:g} Hz")
    f_lo, f_hi = max(f_lo, freq[0]), min(f_hi, freq[-1])

    # band edges
    power = density**2
    inside = (freq > f_lo) & (freq < f_hi)
    points = np.concatenate(([f_lo], freq[inside], [f_hi]))
    values = [_edge_power(freq, power, f_lo)]
    values += list(power[inside])
    values += [_edge_power(freq, power, f_hi)]

    total = sum(_power_law_area(points[i], points[i + 1], values[i], values[i + 1])
                for i in range(len(points) - 1))
    return float(math.sqrt(total))


def _edge_power(freq, power, f):
    k = int(np.searchsorted(freq, f, side="right")) - 1
    k = min(max(k, 0), len(freq) - 2)
    return _power_law_value(f, freq[k], freq[k + 1], power[k], power[k + 1])


# -----------------------------------------------------------------------------
# Worst case
# -----------------------------------------------------------------------------

def worst(values, kind):
    """Worst entry by "min" or "max" as (value, label); labels are keys or indices."""
    if kind not in ("min", "max"):
        raise MeasureError(f"worst kind must be 'min' or 'max', not {kind!r}")
    items = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not items:
        raise MeasureError("no values to pick the worst of")
    for label, value in items:
        if not math.isfinite(value):
            raise MeasureError(f"value of {label!r} is {value}")
    pick = min if kind == "min" else max
    label, value = pick(items, key=lambda item: item[1])
    return value, label


# -----------------------------------------------------------------------------
# Post scripts
# -----------------------------------------------------------------------------

def post_main(prog, figures, options):
    """Run figures(folder, options) on $SIGNOFF_DIR and print name = value lines."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{prog}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        results = figures(folder, options)
    except MeasureError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0
