"""Figures of a converted record"""

import numpy as np

from .converter import ideal_code


class RecordError(ValueError):
    pass


def _same_length(codes, other, what):
    codes, other = np.asarray(codes), np.asarray(other)
    if codes.ndim != 1 or codes.size == 0:
        raise RecordError("no codes in the record")
    if codes.shape != other.shape:
        raise RecordError(f"{codes.size} codes against {other.size} {what}")
    return codes, other


def code_errors(codes, differential):
    """Code minus the ideal quantizer's code of each sample's input."""
    codes, differential = _same_length(codes, differential, "input samples")
    return codes.astype(int) - ideal_code(differential)


def code_error_lsb(codes, differential):
    """Largest code error in LSB over the record."""
    return int(np.max(np.abs(code_errors(codes, differential))))


def sndr_db(codes, cycles, length):
    """SNDR of a coherent record of `length` codes holding `cycles` input periods, without a window."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size != length:
        raise RecordError(f"the record holds {codes.size} codes, not {length}")
    if not 0 < cycles < length / 2 or np.gcd(int(cycles), int(length)) != 1:
        raise RecordError(f"{cycles} cycles in {length} samples is not a coherent record")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise RecordError("no signal at the input frequency")
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def missing_codes(codes, expected):
    """Codes of `expected` that the record never produced."""
    produced = set(int(code) for code in np.asarray(codes).ravel())
    if not produced:
        raise RecordError("no codes in the record")
    return sorted(set(int(code) for code in expected) - produced)


def reversals(codes):
    """Steps whose code is below the code of the step before."""
    codes = np.asarray(codes, dtype=int)
    if codes.size < 2:
        raise RecordError("a staircase needs two steps or more")
    return int(np.sum(np.diff(codes) < 0))


def code_shift_lsb(quiet, disturbed):
    """Largest distance of a disturbed code from the code that the quiet conversions agree on."""
    quiet, disturbed = np.asarray(quiet, dtype=int), np.asarray(disturbed, dtype=int)
    if quiet.size == 0 or disturbed.size == 0:
        raise RecordError("the ripple record needs quiet and disturbed conversions")
    values, counts = np.unique(quiet, return_counts=True)
    if np.count_nonzero(counts == counts.max()) > 1:
        raise RecordError(f"the quiet conversions agree on no single code: {quiet.tolist()}")
    reference = values[np.argmax(counts)]
    return int(max(np.max(np.abs(quiet - reference)), np.max(np.abs(disturbed - reference))))


def crossings(time, wave, level, rising=True):
    """Times at which a wave crosses a level in one direction, linearly interpolated."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.size != wave.size or time.size < 2:
        raise RecordError("a wave needs matching time points, two or more")
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, wave, instants):
    """A wave interpolated at given instants, which must lie inside the record."""
    time, instants = np.asarray(time, dtype=float), np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise RecordError("an instant lies outside the record")
    return np.interp(instants, time, wave)


def margin_ns(track_edges, decisions, settled):
    """Smallest of next track edge less the later of last decision and DAC settling, in ns."""
    track_edges, decisions, settled = (np.asarray(x, dtype=float) for x in (track_edges, decisions, settled))
    if not track_edges.size or track_edges.shape != decisions.shape or decisions.shape != settled.shape:
        raise RecordError("edges, decisions and settling times must be given for every conversion")
    if np.any(np.isnan(decisions)) or np.any(np.isnan(settled)):
        raise RecordError("a conversion has no last decision or no settling time")
    return float(np.min(track_edges - np.maximum(decisions, settled)) * 1e9)


def settling_time(time, wave, start, end, tolerance):
    """Last time in [start, end] at which a wave lies farther than tolerance from its value at end."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    window = (time >= start) & (time <= end)
    if not np.any(window):
        raise RecordError("the settling window holds no time point")
    final = np.interp(end, time, wave)
    outside = np.nonzero(window & (np.abs(wave - final) > tolerance))[0]
    return float(start if outside.size == 0 else time[min(outside[-1] + 1, time.size - 1)])


def average_power_mw(time, supplies, start, end):
    """Mean power delivered by sources over [start, end]: supplies maps name to (volts, current into the circuit)."""
    time = np.asarray(time, dtype=float)
    if not supplies:
        raise RecordError("no supply currents given")
    if not time[0] <= start < end <= time[-1]:
        raise RecordError("the power window lies outside the record")
    window = (time >= start) & (time <= end)
    grid = np.concatenate([[start], time[window], [end]])
    total = np.zeros_like(grid)
    for name, (volts, current) in supplies.items():
        current = np.asarray(current, dtype=float)
        if current.size != time.size:
            raise RecordError(f"current of {name} does not match the time points")
        total += np.interp(grid, time, np.asarray(volts, dtype=float) * current)
    return float(np.trapezoid(total, grid) / (end - start) * 1e3)
