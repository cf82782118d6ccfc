# ==============================================================================
# spectrum.py : -10 dB band of a pulse record's power spectrum
# ==============================================================================

import argparse
import math
import os
import sys

import numpy as np

RESOLUTION_HZ = 5e6
STEP_TOLERANCE = 0.01


class SpectrumError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def read_record(path):
    """Times in s and voltages of a 't_ns vout_v' record, one sample a line."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise SpectrumError(f"{path}: no such record")
    times, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2:
                raise SpectrumError(f"{path}: line {number}: {len(fields)} fields, expected 't_ns vout_v'")
            try:
                pair = [float(field) for field in fields]
            except ValueError:
                raise SpectrumError(f"{path}: line {number}: '{text}' is not two numbers") from None
            if not all(math.isfinite(value) for value in pair):
                raise SpectrumError(f"{path}: line {number}: '{text}' is not finite")
            times.append(pair[0] * 1e-9)
            values.append(pair[1])
    if len(times) < 2:
        raise SpectrumError(f"{path}: {len(times)} samples, the record is empty")

    # uniform sampling
    t = np.array(times)
    steps = np.diff(t)
    step = float(np.median(steps))
    if step <= 0:
        raise SpectrumError(f"{path}: time does not increase")
    bad = np.nonzero(np.abs(steps - step) > STEP_TOLERANCE * step)[0]
    if len(bad):
        raise SpectrumError(f"{path}: sample {bad[0] + 2} is {steps[bad[0]] * 1e12:.3f} ps after the one "
                            f"before, the record steps {step * 1e12:.3f} ps")
    return t, np.array(values), step


# ------------------------------------------------------------------------------
# Power spectral density
# ------------------------------------------------------------------------------

def psd(v, step, period):
    """Frequencies in Hz and the mean periodogram of the record's whole symbol periods."""
    length = int(round(period / step))
    if abs(length * step - period) > STEP_TOLERANCE * step:
        raise SpectrumError(f"period {period * 1e9:g} ns is no whole number of {step * 1e12:g} ps samples")
    count = len(v) // length
    if count < 1:
        raise SpectrumError(f"record of {len(v) * step * 1e9:g} ns holds no whole {period * 1e9:g} ns period")

    # Each segment holds one whole pulse and its ring-down, so zero padding
    # samples that pulse's own spectrum finer than 1 / period.
    points = max(length, int(math.ceil(1.0 / (RESOLUTION_HZ * step))))
    segments = np.asarray(v[:count * length], dtype=float).reshape(count, length)
    total = np.zeros(points // 2 + 1)
    for first in range(0, count, 64):
        spectra = np.fft.rfft(segments[first:first + 64], n=points, axis=1)
        total += np.sum(np.abs(spectra) ** 2, axis=0)
    return np.fft.rfftfreq(points, step), total * step / (count * period)


def band(freq, power, fraction=0.1):
    """Low and high edges of the contiguous band around the peak above fraction of it."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(power, dtype=float)
    if freq.shape != power.shape or len(freq) < 3:
        raise SpectrumError("spectrum needs at least three points")
    peak = int(np.argmax(power))
    if not power[peak] > 0:
        raise SpectrumError("spectrum has no power")
    level = fraction * power[peak]

    below = np.nonzero(power[:peak] < level)[0]
    if not len(below):
        raise SpectrumError("the band reaches the lowest frequency")
    i = below[-1]
    low = freq[i] + (freq[i + 1] - freq[i]) * (level - power[i]) / (power[i + 1] - power[i])

    above = np.nonzero(power[peak:] < level)[0]
    if not len(above):
        raise SpectrumError("the band reaches the highest frequency")
    j = peak + above[0]
    high = freq[j - 1] + (freq[j] - freq[j - 1]) * (power[j - 1] - level) / (power[j - 1] - power[j])
    return float(low), float(high)


def burst_band(t, v, first, period, count, step=5e-12):
    """-10 dB band of the mean spectrum of count symbol periods from first, in GHz.

    t and v are a simulator's waveform at its own time points; the span is
    resampled at step before the periodogram."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise SpectrumError(f"waveform of {t.shape} times and {v.shape} values")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SpectrumError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise SpectrumError("waveform time does not increase")
    if count < 1:
        raise SpectrumError(f"{count} symbol periods asked")
    last = first + count * period
    if first < t[0] or last > t[-1]:
        raise SpectrumError(f"symbols from {first * 1e9:g} to {last * 1e9:g} ns lie outside the "
                            f"waveform, {t[0] * 1e9:g} to {t[-1] * 1e9:g} ns")
    grid = first + step * np.arange(int(round(count * period / step)))
    return figures(*psd(np.interp(grid, t, v), step, period))


def figures(freq, power):
    """Centre, width and edges in GHz of the -10 dB band of a spectrum."""
    low, high = band(freq, power)
    return {"centre_ghz": (low + high) / 2e9, "bw10_ghz": (high - low) / 1e9,
            "low_ghz": low / 1e9, "high_ghz": high / 1e9}


def measure(path, period_ns):
    _, v, step = read_record(path)
    return figures(*psd(v, step, period_ns * 1e-9))


def main(argv=None):
    parser = argparse.ArgumentParser(description="-10 dB band of a pulse record")
    parser.add_argument("record")
    parser.add_argument("--period-ns", type=float, required=True)
    args = parser.parse_args(argv)
    if not args.period_ns > 0:
        parser.error("--period-ns must be positive")
    try:
        result = measure(args.record, args.period_ns)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name in ("centre_ghz", "bw10_ghz", "low_ghz", "high_ghz"):
        print(f"{name} = {result[name]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
