"""Figures from simulated waveforms and frequency responses"""

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from the data given."""


def _checked(*arrays):
    arrays = [np.asarray(array) for array in arrays]
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1 or lengths.pop() < 2:
        raise MeasureError("arrays must be of one length, with two points or more")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("data holds nan or inf")
    return arrays


# Waveforms

def _resampled(time, value, start, stop, points):
    time, value = _checked(time, value)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def tone(time, value, frequency, start, stop):
    """Complex amplitude of one frequency over [start, stop], which should hold whole periods."""

    # Resample uniformly at 64 points per period of the highest frequency asked for
    points = max(4096, int(np.ceil((stop - start) * frequency * 64)))
    grid, sampled = _resampled(time, value, start, stop, points)
    return 2.0 * np.mean(sampled * np.exp(-2j * np.pi * frequency * grid))


def spectrum(time, value, start, stop, points=16384):
    """Peak amplitude at every multiple of 1 / (stop - start) up to half the resampling rate.

    The window should hold whole periods of every tone, because no window function is applied.
    """
    _, sampled = _resampled(time, value, start, stop, points)
    amplitude = 2.0 * np.abs(np.fft.rfft(sampled)) / points
    amplitude[0] /= 2
    if points % 2 == 0:
        amplitude[-1] /= 2
    return np.arange(len(amplitude)) / (stop - start), amplitude


def thd_db(time, value, fundamental, start, stop, harmonics=10):
    """Total harmonic distortion in dBc, harmonics 2 to `harmonics`, over whole periods."""
    periods = (stop - start) * fundamental
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:g} periods, not a whole number")
    first = abs(tone(time, value, fundamental, start, stop))
    if first == 0:
        raise MeasureError("no fundamental")
    rest = [abs(tone(time, value, order * fundamental, start, stop)) for order in range(2, harmonics + 1)]
    return 10 * np.log10(sum(part**2 for part in rest) / first**2)


def gain_db(time, source, output, frequency, start, stop):
    """Gain of one tone from source to output, in dB."""
    into = abs(tone(time, source, frequency, start, stop))
    if into == 0:
        raise MeasureError("no tone at the source")
    return 20 * np.log10(abs(tone(time, output, frequency, start, stop)) / into)


def image_rejection_db(time, source, output, frequency, image, start, stop):
    """How much further the image falls below the tone at the output than at the source, in dB."""
    return gain_db(time, source, output, frequency, start, stop) - gain_db(time, source, output, image, start, stop)


def _whole_periods(frequencies, start, stop):
    for frequency in frequencies:
        periods = (stop - start) * frequency
        if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
            raise MeasureError(f"the window holds {periods:g} periods of {frequency:g} Hz, not a whole number")


def intermodulation(time, value, first, second, start, stop):
    """Amplitudes of the two tones and of the third-order products 2 f1 - f2 and 2 f2 - f1, keyed by frequency."""
    if first <= 0 or second <= 0 or first == second:
        raise MeasureError("two distinct positive tones are needed")
    products = (2 * first - second, 2 * second - first)
    if min(products) <= 0:
        raise MeasureError("a third-order product falls at or below 0 Hz")
    _whole_periods((first, second) + products, start, stop)
    return {frequency: abs(tone(time, value, frequency, start, stop)) for frequency in (first, second) + products}


def im3_dbc(time, value, first, second, start, stop):
    """The worse third-order product against the weaker tone, in dBc."""
    found = intermodulation(time, value, first, second, start, stop)
    weaker = min(found[first], found[second])
    if weaker == 0:
        raise MeasureError("a tone is missing from the waveform")
    worse = max(found[2 * first - second], found[2 * second - first])
    return float(20 * np.log10(max(worse, 1e-30) / weaker))


def compression_db(small_signal_db, large_signal_db):
    """How far a large tone's gain falls below the small-signal gain, in dB, positive for compression."""
    for number in (small_signal_db, large_signal_db):
        if not np.isfinite(number):
            raise MeasureError("a gain is not finite")
    return float(small_signal_db - large_signal_db)


def swing(time, current, rest, start, stop):
    """Largest |i - rest| / |rest| over [start, stop], from the simulated points themselves."""
    time, current = _checked(time, current)
    if not np.isfinite(rest) or rest == 0:
        raise MeasureError("the current at rest is zero or not finite")
    inside = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or np.count_nonzero(inside) < 2:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.max(np.abs(current[inside] - rest)) / abs(rest))


# Frequency responses

def magnitude_at(frequency, response, at):
    """|response| at one frequency, interpolated in log frequency."""
    frequency, response = _checked(frequency, response)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.abs(response)))))


def bandwidth_hz(frequency, response, reference=10e6):
    """First frequency above the reference where the gain falls 3 dB below the gain there."""
    frequency, response = _checked(frequency, response)
    level = magnitude_at(frequency, response, reference) / np.sqrt(2)
    decibels = 20 * np.log10(np.abs(response) / level)
    above = frequency > reference
    below = np.nonzero(above & (decibels < 0))[0]
    if not len(below) or below[0] == 0:
        raise MeasureError("the response never falls 3 dB within the sweep")
    index = below[0]
    fraction = decibels[index - 1] / (decibels[index - 1] - decibels[index])
    return float(np.exp(np.log(frequency[index - 1]) + fraction * np.log(frequency[index] / frequency[index - 1])))


def attenuation_db(frequency, response, at=600e6, reference=10e6):
    """How far the gain at `at` lies below the gain at the reference, in dB."""
    return float(20 * np.log10(magnitude_at(frequency, response, reference) / magnitude_at(frequency, response, at)))


def peaking_db(frequency, response, reference=10e6):
    """Largest gain above the reference gain from the reference up to the -3 dB edge, in dB, 0 where there is none."""
    frequency, response = _checked(frequency, response)
    level = magnitude_at(frequency, response, reference)

    # A response that never falls 3 dB within the sweep is taken over the whole sweep
    falls = np.any((frequency > reference) & (np.abs(response) < level / np.sqrt(2)))
    edge = bandwidth_hz(frequency, response, reference) if falls else frequency[-1]
    band = (frequency >= reference) & (frequency <= edge)
    if not np.any(band):
        return 0.0
    return max(0.0, float(20 * np.log10(np.abs(response[band]).max() / level)))


def best_code(bandwidths, target=150e6):
    """The trim code whose bandwidth lies nearest the target; the lower code wins a tie."""
    if not bandwidths:
        raise MeasureError("no code was simulated")
    return min(sorted(bandwidths), key=lambda code: abs(bandwidths[code] - target))


# Loop stability

def tian_loop_gain(voltage_run, current_run):
    """Loop gain from Tian's probe.

    Each run is (v, i): v is the node voltage on the probe's + side, where the current source injects, and i is
    the current through the probe's voltage source from + to -. The voltage run drives the source with 1 V, the
    current run drives the current source with 1 A.
    """
    v1, i1 = (np.asarray(part, dtype=complex) for part in voltage_run)
    v2, i2 = (np.asarray(part, dtype=complex) for part in current_run)
    _checked(v1, i1, v2, i2)
    mixed = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1 / (1 - 1 / mixed)


def phase_margin_deg(frequency, loop_gain):
    """Worst phase margin over every crossing of unity loop gain."""
    frequency, loop_gain = _checked(frequency, loop_gain)
    magnitude = np.log(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    crossings = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    if not len(crossings):
        raise MeasureError("the loop gain never crosses unity within the sweep")
    margins = []
    for index in crossings:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        margins.append(180 + phase[index] + fraction * (phase[index + 1] - phase[index]))
    return float(min(margins))


# Mode changes

def falling_edge(time, value):
    """Time at which a signal that starts high first falls through half its starting value."""
    time, value = _checked(time, value)
    if value[0] <= 0:
        raise MeasureError("the signal does not start high")
    below = np.nonzero(value < value[0] / 2)[0]
    if not len(below):
        raise MeasureError("the signal never falls through half its starting value")
    after = below[0]
    return float(np.interp(value[0] / 2, [value[after], value[after - 1]], [time[after], time[after - 1]]))


def settling_time(time, value, band, start, settled):
    """Time from start until value stays within band of its mean over the last settled seconds.

    Returns (time, settled value). The last sample outside the band is joined to the next one inside
    it by a straight line, and the time is taken where that line crosses the band's edge.
    """
    time, value = _checked(time, value)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if band <= 0 or settled <= 0:
        raise MeasureError("the band and the settled window must be positive")
    window = time >= time[-1] - settled
    if time[-1] - settled <= start or window.sum() < 2:
        raise MeasureError(f"the settled window of {settled:g} s does not lie after the start at {start:g} s")
    final = float(np.mean(value[window]))
    error = np.abs(value - final)
    outside = np.nonzero((error > band) & (time >= start))[0]
    if not len(outside):
        raise MeasureError(f"the signal stays within {band:g} of its settled value from {start:g} s, so it shows no change")
    last = outside[-1]
    if window[last]:
        raise MeasureError(f"the signal is still outside {band:g} of its mean in the last {settled:g} s of the run")
    crossing = np.interp(band, [error[last + 1], error[last]], [time[last + 1], time[last]])
    return float(crossing - start), final
