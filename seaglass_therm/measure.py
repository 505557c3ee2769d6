"""Measurements on sampled waveforms of the conversion bench."""
import math

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5


class WaveformError(ValueError):
    """A waveform is missing, garbled or does not show the expected event."""


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise WaveformError(f"{path} has no header")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: {data.shape} does not match {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds non-finite values")
    return {name: data[:, i] for i, name in enumerate(header)}


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def one_crossing(time, signal, level, rising, name):
    """Time of the single crossing of an event that must happen exactly once."""
    found = crossings(time, signal, level, rising)
    if len(found) != 1:
        raise WaveformError(f"expected one {name}, found {len(found)}")
    return float(found[0])


def sample(time, signal, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveformError("sampling instant outside the waveform")
    return np.interp(instants, time, signal)


def peak_abs(values):
    """Largest magnitude, whichever sign it has."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveformError("no samples")
    return float(np.max(np.abs(values)))


def settle_time(times, values, final, tolerance):
    """First sample time from which every later sample stays within tolerance of final."""
    times = np.asarray(times, dtype=float)
    outside = np.nonzero(np.abs(np.asarray(values, dtype=float) - final) > tolerance)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] + 1 >= times.size:
        raise WaveformError("never settles within the record")
    return float(times[outside[-1] + 1])


def vbe_tolerance_for_current(temp_c, fraction):
    """VBE change for a relative change of emitter current at temp_c."""
    return BOLTZMANN_OVER_Q * (temp_c + 273.15) * math.log(1 + fraction)


def logic(time, signal, instants, threshold):
    """Logic levels (0 or 1) of signal at the given instants."""
    return (sample(time, signal, instants) > threshold).astype(int)


def code_from_bits(levels):
    """Unsigned integer from logic levels, most significant first."""
    if len(levels) == 0:
        raise WaveformError("no bits")
    return int("".join(str(int(b)) for b in levels), 2)
