from collections import namedtuple

import numpy as np

from .pattern import CARRIER_HZ

Eye = namedtuple("Eye", "eye centre top bottom")
Modulation = namedtuple("Modulation", "amax amin amplitude mi")


# SAMPLING

def _check_window(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(
            f"window {start:.6g} to {stop:.6g} s lies outside the record "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")


def sample_at(time, signal, times):
    times = np.asarray(times, float)
    if times.size and (times.min() < time[0] or times.max() > time[-1]):
        raise ValueError("sample time outside the record")
    return np.interp(times, time, signal)


def window_mean(time, signal, start, stop):
    """Time average of a sampled signal over [start, stop], trapezoid rule."""
    _check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                        [np.interp(stop, time, signal)]))
    return np.trapezoid(y, t) / (stop - start)


def crossings(time, signal, level, edge):
    """Times at which signal crosses level on the given edge, linearly interpolated."""
    offset = np.asarray(signal, float) - level
    if edge == "rising":
        index = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    elif edge == "falling":
        index = np.flatnonzero((offset[:-1] >= 0) & (offset[1:] < 0))
    else:
        raise ValueError(f"edge must be rising or falling, not {edge!r}")
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


# BIT ERRORS

def strobed_data(time, valid, data, level):
    """Rising edge of each valid pulse and data at the pulse's middle.

    data changes on the same clock edge that raises valid, so it is read halfway
    through the pulse rather than at its edge. A pulse that the end of the record
    cuts is left out, and the caller's strobe count then decides whether the record
    was long enough. Any other pulse without both edges fails.
    """
    rises = crossings(time, valid, level, "rising")
    falls = crossings(time, valid, level, "falling")
    falls = falls[falls > rises[0]] if rises.size else falls
    if rises.size == falls.size + 1 and valid[-1] > level:
        rises = rises[:-1]
    if rises.size != falls.size or np.any(falls <= rises):
        raise ValueError(f"{rises.size} valid pulses start but {falls.size} end")
    bits = (sample_at(time, data, (rises + falls) / 2) > level).astype(int)
    return rises, bits


def match_strobes(strobe_times, bit_starts, bit_period, latency, skip=0):
    """Index of the one valid strobe that reports each bit after the first `skip`.

    The strobe for a bit is expected `latency` after the bit's end and is
    looked for within half a bit either side of that instant.
    """
    strobe_times = np.asarray(strobe_times, float)
    if np.any(np.diff(strobe_times) <= 0):
        raise ValueError("strobe times must increase")
    expected = np.asarray(bit_starts, float)[skip:] + bit_period + latency
    first = np.searchsorted(strobe_times, expected - bit_period / 2, side="left")
    last = np.searchsorted(strobe_times, expected + bit_period / 2, side="left")

    for bit, count in enumerate(last - first, start=skip):
        if count != 1:
            found = "no valid strobe" if count == 0 else f"{count} valid strobes"
            raise ValueError(f"{found} for bit {bit}")
    return first


def bit_errors(strobe_times, strobe_data, expected, bit_starts, bit_period, latency, skip=0):
    """Errors among the bits after the first `skip` (the preamble), which are not counted."""
    expected = np.asarray(expected)
    strobe_data = np.asarray(strobe_data)
    if expected.shape != np.shape(bit_starts):
        raise ValueError("one start time is needed for every expected bit")
    if strobe_data.shape != np.shape(strobe_times):
        raise ValueError("one data value is needed for every strobe")
    if not np.all(np.isin(strobe_data, (0, 1))):
        raise ValueError("strobe data must be 0 or 1")

    index = match_strobes(strobe_times, bit_starts, bit_period, latency, skip)
    return int(np.count_nonzero(strobe_data[index] != expected[skip:]))


# EYE AND MARGIN

def eye_opening(levels, bits):
    """Eye of vavg - venv at the kept decisions: lowest 1 minus highest 0."""
    levels = np.asarray(levels, float)
    bits = np.asarray(bits)
    ones = levels[bits == 1]
    zeros = levels[bits == 0]
    if not ones.size or not zeros.size:
        raise ValueError("the eye needs at least one 1 and one 0")
    top, bottom = ones.min(), zeros.max()
    return Eye(top - bottom, (top + bottom) / 2, top, bottom)


def gain_per_pct(eye, mi):
    return eye / (100 * mi)


def margin_ok(eye, centre, offset):
    return int(eye >= 2 * (abs(centre) + abs(offset)))


# CARRIER

def carrier_amplitude(time, signal, start, stop, carrier_hz=CARRIER_HZ):
    """Mean peak amplitude of the carrier over the whole periods in [start, stop].

    A sine at the carrier frequency, with an offset, is fitted to each period
    by least squares, so the result does not depend on where the samples fall.
    """
    periods = int(np.floor((stop - start) * carrier_hz + 1e-6))
    if periods < 1:
        raise ValueError("window shorter than one carrier period")
    stop = start + periods / carrier_hz
    _check_window(time, start, stop)

    inside = (time >= start) & (time < stop)
    cycles = (time[inside] - start) * carrier_hz
    period = np.minimum(cycles.astype(int), periods - 1)
    if np.bincount(period, minlength=periods).min() < 4:
        raise ValueError("fewer than 4 samples in a carrier period")

    # PER-PERIOD LEAST SQUARES
    basis = np.stack([np.sin(2 * np.pi * cycles), np.cos(2 * np.pi * cycles),
                      np.ones_like(cycles)], axis=1)
    y = signal[inside]
    gram = np.empty((periods, 3, 3))
    right = np.empty((periods, 3))
    for row in range(3):
        right[:, row] = np.bincount(period, basis[:, row] * y, minlength=periods)
        for column in range(3):
            gram[:, row, column] = np.bincount(
                period, basis[:, row] * basis[:, column], minlength=periods)
    fit = np.linalg.solve(gram, right[..., None])[..., 0]

    return float(np.hypot(fit[:, 0], fit[:, 1]).mean())


def modulation(time, signal, bits, bit_starts, bit_period, guard=1e-6, carrier_hz=CARRIER_HZ):
    """Amax, Amin, their mean and MI from the differential voltage at rfp/rfn.

    The first `guard` seconds of every bit are left out while the tank settles.
    """
    bits = np.asarray(bits)
    if bits.shape != np.shape(bit_starts):
        raise ValueError("one start time is needed for every bit")
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise ValueError("MI needs at least one 1 and one 0")
    per_bit = np.array([carrier_amplitude(time, signal, start + guard, start + bit_period, carrier_hz)
                        for start in bit_starts])
    amax = per_bit[bits == 1].mean()
    amin = per_bit[bits == 0].mean()
    return Modulation(amax, amin, (amax + amin) / 2, (amax - amin) / (amax + amin))


# CURRENT AND LEVELS

def average_current(time, current, start, stop):
    return window_mean(time, current, start, stop)


def settled_level(time, venv, vavg, start, stop, carrier_hz=CARRIER_HZ):
    """Mean of venv - vavg over the whole carrier periods from start up to stop."""
    periods = int(np.floor((stop - start) * carrier_hz + 1e-6))
    if periods < 1:
        raise ValueError("window shorter than one carrier period")
    return window_mean(time, np.asarray(venv) - np.asarray(vavg), start, start + periods / carrier_hz)


# DECISION PHASE AND KICK

def decision_times(first_rise, period, stop):
    """Clock edges up to stop, rising (side r) and falling (side f) in turn, with their side."""
    count = int(np.floor((stop - first_rise) / (period / 2))) + 1
    times = first_rise + period / 2 * np.arange(count)
    return times, np.where(np.arange(count) % 2 == 0, "r", "f")


def kept_decision_offset(time, qr, qf, bits, starts, first_rise, period, half, settle=4e-6):
    """Time from a bit's start to the decision that bit_recovery's rule keeps.

    For the first rising and the first falling transition of the bits, the first new
    decision is the first one after the data edge that reads the new bit; qr holds the
    decisions of rising clock edges and qf those of falling ones, each read `settle` after
    its edge. The kept decision lies a clock after the later of the two.
    """
    times, sides = decision_times(first_rise, period, time[-1] - settle)
    first_new = {}
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1] or bits[index] in first_new:
            continue
        after = np.flatnonzero(times > starts[index])[:4]
        for position in after:
            q = qr if sides[position] == "r" else qf
            read = sample_at(time, q, [times[position] + settle])[0]
            if int(read > half) == bits[index]:
                first_new[bits[index]] = times[position] - starts[index]
                break
        else:
            raise ValueError(f"no decision reads bit {index} within a bit of its edge")
    if len(first_new) < 2:
        raise ValueError("the bits need a rising and a falling transition")
    return max(first_new.values()) + period


def kick(time, signal, edge, fit=2e-6, window=2e-6):
    """Largest departure of signal from its linear trend over `window` after a clock edge.

    The trend is fitted over `fit` before the edge.
    """
    _check_window(time, edge - fit, edge + window)
    before = (time >= edge - fit) & (time < edge)
    after = (time >= edge) & (time < edge + window)
    if before.sum() < 3 or after.sum() < 3:
        raise ValueError("too few samples around the clock edge")
    slope, intercept = np.polyfit(time[before] - edge, signal[before], 1)
    return float(np.max(np.abs(signal[after] - (intercept + slope * (time[after] - edge)))))
