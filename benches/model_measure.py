"""Model measurements"""

import math
import re

import numpy as np

from measure import MeasureError

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
# A measure that fails leaves this value, or more, behind in the decks.
SENTINEL = 1e8


def deck_figures(text, names):
    """The named figures that a deck printed, each exactly once, finite and below the sentinel.

    Fails on any line of the log that reports an error, because ngspice goes on after a failed
    measure and keeps its old value."""
    errors = [line.strip() for line in text.splitlines()
              if line.strip().lower().startswith(("error", "pperror")) or "simulation(s) aborted" in line.lower()]
    if errors:
        raise MeasureError(f"the deck reported an error: {errors[0]}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"{match.group(1)} is not a number: {match.group(2)}") from error
            if not math.isfinite(value) or abs(value) >= SENTINEL:
                raise MeasureError(f"{match.group(1)} = {match.group(2)}, its measure did not run")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the deck printed no {', '.join(missing)}")
    return found


def cubic_fit(amplitudes, values, offset=0.0):
    """c1 and c3 of values - offset = c1 A + c3 A^3, by least squares over nonzero amplitudes."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    values = np.asarray(values, dtype=float) - offset
    if amplitudes.shape != values.shape:
        raise MeasureError("the cubic fit needs as many values as amplitudes")
    if np.unique(amplitudes[amplitudes != 0]).size < 2:
        raise MeasureError("the cubic fit needs two different nonzero amplitudes")
    basis = np.column_stack([amplitudes, amplitudes ** 3])
    (c1, c3), *_ = np.linalg.lstsq(basis, values, rcond=None)
    if c1 <= 0:
        raise MeasureError(f"the transfer falls with amplitude (c1 = {c1:.4g})")
    return float(c1), float(c3)


def limiter_transfer(amplitudes, lo_weight, rf_weight, lo_amp):
    """Mean current of both bridges per unit of bridge current, for ideal limiters and an in-phase
    RF amplitude. A's high time grows by 2 d at each period, where lo_weight lo_amp sin(w d) =
    rf_weight A cos(2 w d), and B's alike, so the mean is 8 d / T. Phases are in radians of the LO."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    angle = rf_weight * amplitudes / (lo_weight * lo_amp)
    for _ in range(30):
        f = lo_weight * lo_amp * np.sin(angle) - rf_weight * amplitudes * np.cos(2 * angle)
        df = lo_weight * lo_amp * np.cos(angle) + 2 * rf_weight * amplitudes * np.sin(2 * angle)
        angle = angle - f / df
    return 8 * angle / (2 * math.pi)


def mixer_calibration(amplitudes, currents, offset, lo_weight, rf_weight, lo_amp):
    """Bridge current and extra cubic term that make ideal limiters match the measured transfer.

    Returns the bridge current (unit of currents), the cubic coefficient to add to the RF path
    (per volt squared) and the measured c1 and c3."""
    c1, c3 = cubic_fit(amplitudes, currents, offset)
    ideal = limiter_transfer(amplitudes, lo_weight, rf_weight, lo_amp)
    k1, k3 = cubic_fit(amplitudes, ideal)
    return c1 / k1, c3 / c1 - k3 / k1, c1, c3


def unit_currents(patterns, currents):
    """Offset and unit currents from the differential current of select patterns.

    A unit pushes its current into the positive virtual ground with its select low and pulls it
    with its select high, so current = offset + sum over units of (1 - 2 sel) I_unit."""
    patterns = np.asarray(patterns, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if patterns.ndim != 2 or patterns.shape[0] != currents.size:
        raise MeasureError("the unit fit needs one pattern for each current")
    basis = np.column_stack([np.ones(currents.size), 1 - 2 * patterns])
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise MeasureError("the patterns do not separate the units")
    solution, *_ = np.linalg.lstsq(basis, currents, rcond=None)
    offset, units = float(solution[0]), solution[1:]
    if np.any(units <= 0):
        raise MeasureError(f"a unit current is not positive: {units}")
    return offset, [float(unit) for unit in units]


def comparator_timing(chopped_rise, chopped_fall, unchopped_rise, unchopped_fall, crossed_when_held):
    """Internal rise and fall delays of a chopped comparator, in the unit given.

    With the chop running both crossings use the internal rising edge, so the falling output shows
    the rise delay alone. With clk held, a comparator whose chopper is then straight (A) shows its
    fall delay on the falling output, and one that is then crossed (B) on the rising output, which
    also carries the asymmetry after the output crossing (chopped rise minus chopped fall)."""
    rise = chopped_fall
    after = chopped_rise - chopped_fall
    fall = unchopped_rise - after if crossed_when_held else unchopped_fall
    for value in (rise, fall):
        if not 0 < value < 20:
            raise MeasureError(f"a comparator delay of {value:.4g} lies outside 0 to 20 ns")
    return rise, fall


def blackman_harris(count):
    """Four-term Blackman-Harris window, -92 dB side lobes."""
    n = np.arange(count)
    phase = 2 * math.pi * n / count
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


LOBE = 4


def sndr_db(samples, tone_bin, band_bin):
    """SNDR of a coherent tone at tone_bin over bins 1 to band_bin, from a Blackman-Harris spectrum.

    The tone takes its bin and LOBE bins each side, and bins 0 to LOBE (the DC lobe) are left out."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 64 or not np.all(np.isfinite(samples)):
        raise MeasureError("the spectrum needs 64 finite samples or more")
    if not 2 * LOBE < tone_bin <= band_bin - LOBE or band_bin >= count // 2:
        raise MeasureError(f"tone bin {tone_bin} does not fit inside the band of {band_bin} bins")
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * blackman_harris(count))) ** 2
    signal = spectrum[tone_bin - LOBE:tone_bin + LOBE + 1].sum()
    inband = spectrum[LOBE + 1:band_bin + 1].sum()
    error = inband - signal
    if signal <= 0 or error <= 0:
        raise MeasureError("the tone or the error has no power")
    return 10 * math.log10(signal / error)


def worst(values):
    """Lowest of the figures; fails on none or on one that is not finite."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no figures, or one that is not finite")
    return min(values)


def best(values):
    """Highest of the figures; fails on none or on one that is not finite."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no figures, or one that is not finite")
    return max(values)


def gain_error_pct(model, transistor):
    """Distance of the model's figure from the transistors', in percent of the latter."""
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor == 0:
        raise MeasureError("the gain error needs two finite figures and a transistor figure other than zero")
    return abs(model - transistor) / abs(transistor) * 100


def codes_fs(codes, levels=3):
    """Codes in full scale, (2 code - levels) / levels, each between -1 and 1."""
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0 or codes.min() < 0 or codes.max() > levels or np.any(codes != np.round(codes)):
        raise MeasureError("codes must be whole numbers from 0 to %d" % levels)
    return (2 * codes - levels) / levels
