"""Loop measurements"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("crossings needs two equal arrays of two points or more")
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    span = value[index + 1] - value[index]
    share = -value[index] / span
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, value, instants):
    """Values at the given instants, linearly interpolated."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the record")
    return np.interp(instants, time, value)


def codes_at(time, bits, instants, threshold):
    """Number of bits above threshold at each instant (0 to 3 for the quantizer)."""
    levels = [sample(time, bit, instants) > threshold for bit in bits]
    return np.sum(levels, axis=0).astype(int)


def window(codes, settle, count):
    """The count codes after settle codes; fails on a short record."""
    codes = np.asarray(codes)
    if codes.size < settle + count:
        raise MeasureError(f"{codes.size} codes, {settle + count} needed")
    return codes[settle:settle + count]


def mean_fs(codes, levels=3):
    """Mean code in full scale, (2 mean - levels) / levels."""
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0:
        raise MeasureError("no codes")
    if codes.min() < 0 or codes.max() > levels:
        raise MeasureError("a code lies outside 0 to %d" % levels)
    return (2 * codes.mean() - levels) / levels


def slope_ratio(y_low, y_high, amp_low, amp_high, full_scale):
    """Slope of y between two amplitudes over the design slope 1 / full_scale."""
    if amp_high == amp_low:
        raise MeasureError("two equal amplitudes give no slope")
    return (y_high - y_low) / (amp_high - amp_low) * full_scale


def monotonic(values):
    """1 when every value is above the one before, else 0."""
    values = list(values)
    if len(values) < 2:
        raise MeasureError("monotonic needs two values or more")
    return int(all(later > earlier for earlier, later in zip(values, values[1:])))


def worst_delay(sampling_edges, switch_edges):
    """Longest time from a sampling edge to the next switching edge after it."""
    sampling_edges = np.sort(np.asarray(sampling_edges, dtype=float))
    switch_edges = np.sort(np.asarray(switch_edges, dtype=float))
    if sampling_edges.size == 0 or switch_edges.size == 0:
        raise MeasureError("no edges to time")
    delays = []
    for edge in switch_edges:
        before = sampling_edges[sampling_edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise MeasureError("no switching edge follows a sampling edge")
    return max(delays)


def settle_cycle(codes, levels=3):
    """Index of the first code that is neither end code, or -1 when none is."""
    for index, code in enumerate(codes):
        if 0 < code < levels:
            return index
    return -1


def corrected_mean(y_mean, dv_start, dv_end, cycles, step_diff, levels=3):
    """Mean code corrected by the change of the integrator's differential output.

    One code step moves the output by step_diff, so a window of cycles that ends
    dv higher than it started had (2 / levels) * dv / step_diff / cycles more
    input than its mean code says.
    """
    if cycles <= 0 or step_diff <= 0:
        raise MeasureError("cycles and code step must be positive")
    return y_mean + (2.0 / levels) * (dv_end - dv_start) / (step_diff * cycles)


def dac_lag(register_edges, switch_edges, period):
    """Median time from a register edge to the DAC switching edges that follow it within a period."""
    register_edges = np.sort(np.asarray(register_edges, dtype=float))
    lags = []
    for edge in np.asarray(switch_edges, dtype=float):
        before = register_edges[register_edges <= edge]
        if before.size and edge - before[-1] < period:
            lags.append(edge - before[-1])
    if not lags:
        raise MeasureError("no DAC switching edge follows a register edge")
    return float(np.median(lags))


def code_step_fit(dv, codes):
    """Integrator step for one code, from the change of its output over each cycle.

    dv[n] is the change over the cycle in which the DAC held codes[n], so
    dv[n] = input - step * codes[n] for a constant input. Returns the step and the
    rms residual of the least-squares fit.
    """
    dv = np.asarray(dv, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if dv.shape != codes.shape or dv.size < 3:
        raise MeasureError("the step fit needs equal arrays of three cycles or more")
    if np.ptp(codes) == 0:
        raise MeasureError("the step fit needs two different codes in its window")
    slope, intercept = np.polyfit(codes, dv, 1)
    residual = dv - (intercept + slope * codes)
    step = -slope
    if step <= 0:
        raise MeasureError(f"the output falls less for a higher code (step {step:.4g})")
    return step, float(np.sqrt(np.mean(residual ** 2)))


def compression(y0, y_low, y_high, u_low, u_high):
    """c of y = y0 + g u - c u^3 through three means, u in full scale."""
    if not 0 < u_low < u_high:
        raise MeasureError("compression needs two rising amplitudes above zero")
    return ((y_high - y0) * u_low - (y_low - y0) * u_high) / (u_low ** 3 * u_high - u_high ** 3 * u_low)


def code_jumps(codes):
    """Number of consecutive codes that differ by two levels or more."""
    codes = np.asarray(codes, dtype=int)
    if codes.size < 2:
        raise MeasureError("code jumps need two codes or more")
    return int(np.count_nonzero(np.abs(np.diff(codes)) >= 2))


def average(time, value, start, stop):
    """Time average of value over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, value)
    return np.trapezoid(level, grid) / (stop - start)


def integrate_noise(freq, density, low, high):
    """RMS of a noise density (unit per root hertz) from low to high, log-log interpolated."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 2:
        raise MeasureError("noise needs two equal arrays")
    if np.any(np.diff(freq) <= 0) or not (freq[0] <= low < high <= freq[-1]):
        raise MeasureError("band lies outside the frequencies, or they do not rise")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("a noise density is negative or not finite")
    grid = np.geomspace(low, high, 2000)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300) ** 2)))
    return math.sqrt(np.trapezoid(power, grid))
