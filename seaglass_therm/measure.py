"""Measurements on sampled waveforms of the whole-macro benches."""
import math
from dataclasses import dataclass

import numpy as np

from .decoder import decode_x

BOLTZMANN_OVER_Q = 8.617333262e-5
PERIOD = 20e-6
# Samples are taken this long before a clock edge, at the end of a phase.
PHASE_END = 100e-9
# Logic levels are read this long after the rising edge that sets them.
LOGIC_READ = 1e-6
# bs may change this long after a strobe rise. The comp bench's slowest decision is about
# 16 ns (ss_cold, 1 mV at the lowest summing common mode), but an input near zero can resolve
# as late as the strobe's end (120 ns at ss_cold), and the SR latch and bs buffer follow.
DECISION_WINDOW = 150e-9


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


def require_columns(wave, names):
    """Raise unless the record holds every named column."""
    for name in names:
        if name not in wave:
            raise WaveformError(f"the record holds no {name}")


def strobe_rises(wave, half):
    """Rising crossings of the comparator strobe, at least one."""
    rises = crossings(wave["time"], wave["v(xana.strobe)"], half, rising=True)
    if rises.size == 0:
        raise WaveformError("the strobe never rises")
    return rises


def first_high(time, signal, level, starts):
    """For each window from starts, the first instant at which signal is above level.

    A signal already above level at the start is high from the start. Windows in which it
    never rises above level within DECISION_WINDOW read infinity.
    """
    rises = crossings(time, signal, level, rising=True)
    following = np.searchsorted(rises, starts, side="left")
    first = np.append(rises, np.inf)[following]
    first[first - starts > DECISION_WINDOW] = np.inf
    high_at_start = np.interp(starts, time, signal) > level
    first[high_at_start] = starts[high_at_start]
    return first


def stray_changes(wave, vdda):
    """Changes of the comparator output that are not decisions, plus windows with both outputs.

    A window opens at each rising crossing of the strobe and lasts DECISION_WINDOW. The
    first crossing of bs in a window is its decision when the StrongARM's matching output
    (ip for a rise, in for a fall) was high in the window before it. Every other crossing is
    counted. A window in which ip and in both went high counts each of its crossings, and 1
    if bs did not move, because that is how a latch state jumped by the solver shows.
    """
    require_columns(wave, ("v(bs)", "v(xana.strobe)", "v(xana.xcomp.ip)", "v(xana.xcomp.in)"))
    time = wave["time"]
    half = vdda / 2
    strobes = strobe_rises(wave, half)

    # bs crossings in time order, with their windows
    bs = wave["v(bs)"]
    rises = crossings(time, bs, half, rising=True)
    falls = crossings(time, bs, half, rising=False)
    changes = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(changes)
    changes, rising = changes[order], rising[order]
    window = np.searchsorted(strobes, changes, side="right") - 1
    inside = (window >= 0) & (changes - strobes[np.maximum(window, 0)] <= DECISION_WINDOW)

    # StrongARM outputs per window
    ip_high = first_high(time, wave["v(xana.xcomp.ip)"], half, strobes)
    in_high = first_high(time, wave["v(xana.xcomp.in)"], half, strobes)
    both = np.isfinite(ip_high) & np.isfinite(in_high)

    # first crossing in each window, backed by its own output
    windows, first = np.unique(window[inside], return_index=True)
    first = np.nonzero(inside)[0][first]
    backing = np.where(rising[first], ip_high[windows], in_high[windows])
    decisions = np.count_nonzero((backing <= changes[first]) & ~both[windows])

    unmoved = np.count_nonzero(np.delete(both, windows))
    return int(changes.size - decisions + unmoved)


def rearm_count(wave, vdda):
    """Rising crossings of the comparator's armed node while the strobe is high."""
    require_columns(wave, ("v(xana.strobe)", "v(xana.xcomp.armed)"))
    time = wave["time"]
    half = vdda / 2
    strobe_rises(wave, half)
    rises = crossings(time, wave["v(xana.xcomp.armed)"], half, rising=True)
    return int(np.count_nonzero(np.interp(rises, time, wave["v(xana.strobe)"]) > half))


@dataclass
class Conversion:
    """Events, code and reference X of one recorded conversion."""
    release: float
    start: float
    finish: float
    fine_end: float
    rises: np.ndarray
    falls: np.ndarray
    coarse: int
    bits: list
    x_code: float
    phi1_ends: np.ndarray
    phi2_ends: np.ndarray
    vbe: float
    dvbe: float
    ve1_phi1: float
    range_err: int

    @property
    def x_true(self):
        return self.vbe / self.dvbe


def read_conversion(wave, vddd, fine_cycles):
    """Decode a conversion recorded from pd release to done.

    wave holds time, v(clk), v(pd), v(init), v(done), v(bit), v(bitv), v(rerr), v(c4) to
    v(c0), v(xana.ve1) and v(xana.ve5). VBE and dVBE are averaged over the phase ends of
    the fine cycles whose bits were counted.
    """
    time = wave["time"]
    half = vddd / 2

    def level(name, instants):
        return logic(time, wave[f"v({name})"], instants, half)

    rises = crossings(time, wave["v(clk)"], half, rising=True)
    falls = crossings(time, wave["v(clk)"], half, rising=False)
    release = one_crossing(time, wave["v(pd)"], half, False, "pd release")
    start = one_crossing(time, wave["v(init)"], half, False, "first SAR step")
    finish = one_crossing(time, wave["v(done)"], half, True, "end of conversion")

    # Fine bits: bit_valid is high for one cycle after each fine decision
    edges = rises[(rises > start) & (rises < finish + LOGIC_READ)]
    reads = edges + LOGIC_READ
    valid = level("bitv", reads)
    bits = [int(b) for b in level("bit", reads)[valid == 1]]
    end_read = [finish + LOGIC_READ]
    coarse = code_from_bits([level(f"c{i}", end_read)[0] for i in range(4, -1, -1)])
    x_code = decode_x(coarse, bits, fine_cycles)

    # Fine window: the cycles whose bits were counted
    fine_edges = edges[valid == 1]
    first = fine_edges[0] - PERIOD
    last = fine_edges[-1]
    phi1_ends = falls[(falls > first) & (falls < last)] - PHASE_END
    phi2_ends = rises[(rises > first + 1e-6) & (rises <= last + 1e-9)] - PHASE_END
    ends = np.concatenate([phi1_ends, phi2_ends])
    ve1 = sample(time, wave["v(xana.ve1)"], ends)
    ve5 = sample(time, wave["v(xana.ve5)"], ends)

    return Conversion(
        release=release, start=start, finish=finish, fine_end=float(last),
        rises=rises, falls=falls, coarse=coarse, bits=bits, x_code=x_code,
        phi1_ends=phi1_ends, phi2_ends=phi2_ends,
        vbe=float(np.mean(ve1)), dvbe=float(np.mean(ve5 - ve1)),
        ve1_phi1=float(np.mean(ve1[:len(phi1_ends)])),
        range_err=int(level("rerr", end_read)[0]))
