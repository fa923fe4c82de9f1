"""Measurements on Nephold bench output."""
import os

import numpy as np


class MeasureError(RuntimeError):
    """A bench result that can't be measured."""


def load_wrdata(path, names):
    """Read an ngspice wrdata file into a time vector and named columns."""
    if not os.path.exists(path):
        raise MeasureError(f"missing bench output {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"unreadable bench output {path}: {error}") from error
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                           f"expected {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has time going backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def sample_at(time, signal, instants):
    """Interpolate a signal at the given instants, all inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("a sample instant lies outside the record")
    return np.interp(instants, time, signal)


def amplitudes(samples):
    """Single-sided tone amplitudes of a record, with the Nyquist bin counted once."""
    samples = np.asarray(samples, dtype=float)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / len(samples)
    if len(samples) % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def sfdr_db(samples, fundamental_bin):
    """SFDR of a coherent record, fundamental against the largest other bin."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8 or not 0 < fundamental_bin < count // 2:
        raise MeasureError("record too short or fundamental bin out of range")
    spectrum = amplitudes(samples)
    carrier = spectrum[fundamental_bin]
    spurs = np.delete(spectrum[1:], fundamental_bin - 1)
    if carrier <= 0 or carrier < spurs.max():
        raise MeasureError("the fundamental is not the largest tone")
    return 20 * np.log10(carrier / max(spurs.max(), 1e-30))


def sndr_db(samples, fundamental_bin):
    """SNDR of a coherent record, fundamental power against every other bin but DC."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8 or not 0 < fundamental_bin < count // 2:
        raise MeasureError("record too short or fundamental bin out of range")
    power = amplitudes(samples) ** 2
    carrier = power[fundamental_bin]
    rest = power[1:].sum() - carrier
    if carrier <= 0 or carrier < power[1:].max():
        raise MeasureError("the fundamental is not the largest tone")
    return 10 * np.log10(carrier / max(rest, 1e-60))


def largest_spur(samples, fundamental_bin):
    """Bin and level in dBc of the largest spur of a coherent record."""
    spectrum = amplitudes(samples)
    levels = spectrum.copy()
    levels[0] = levels[fundamental_bin] = 0
    spur = int(np.argmax(levels))
    return spur, 20 * np.log10(max(levels[spur], 1e-30) / spectrum[fundamental_bin])


def mean_current(time, charge_volts, farads, start, stop):
    """Mean current over [start, stop] from the voltage of a capacitor that integrates it."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("averaging window outside the record")
    drawn = np.interp([start, stop], time, charge_volts) * farads
    return float((drawn[1] - drawn[0]) / (stop - start))


def window_min(time, signal, start, stop):
    """Least value of a signal over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError("no points in the window")
    return float(signal[inside].min())


def first_rise(time, signal, threshold, after=0.0):
    """First instant after a time at which a signal rises through a threshold."""
    above = signal >= threshold
    for index in range(1, len(time)):
        if time[index] > after and above[index] and not above[index - 1]:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = signal[index - 1], signal[index]
            return float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return None


def count_pulses(time, signal, threshold, start, stop):
    """Rising crossings of a threshold within [start, stop]."""
    inside = (time >= start) & (time <= stop)
    level = signal[inside] >= threshold
    return int(np.count_nonzero(level[1:] & ~level[:-1]))


def crossings(time, signal, threshold, start, stop):
    """Instants within [start, stop] at which a signal crosses a threshold either way."""
    above = signal >= threshold
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]) + 1:
        t0, t1 = time[index - 1], time[index]
        v0, v1 = signal[index - 1], signal[index]
        instant = float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
        if start <= instant <= stop:
            found.append(instant)
    return found
