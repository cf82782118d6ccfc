# ==============================================================================
# measure.py : waveform measurements for the transmitter benches
# ==============================================================================

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def _arrays(t, *signals):
    t = np.asarray(t, dtype=float)
    out = [np.asarray(x, dtype=float) for x in signals]
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError("time needs at least two samples")
    for x in out:
        if x.shape != t.shape:
            raise MeasureError(f"signal has {x.shape} samples, time has {t.shape}")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, out


def _window(t, x, t0, t1):
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"interval {t0:g} to {t1:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    inside = (t > t0) & (t < t1)
    times  = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    return times, values


def _last_crossings(t, vp, vn, t_stop, count, t_start=None):
    t, (vp, vn) = _arrays(t, vp, vn)
    times = crossings(t, vp - vn)
    times = times[times <= t_stop]
    if t_start is not None:
        times = times[times >= t_start]
    if len(times) < count:
        raise MeasureError(f"{len(times)} crossings of vp and vn before {t_stop:g} s, need {count}")
    return times[-count:]


# ------------------------------------------------------------------------------
# Crossings and carrier
# ------------------------------------------------------------------------------

def crossings(t, x, level=0.0, direction="both"):
    if direction not in ("both", "rise", "fall"):
        raise MeasureError(f"direction '{direction}' is not both, rise or fall")
    t, (x,) = _arrays(t, x)
    s = x - level

    # A sample exactly on the level counts as above it, so a touch is never counted twice.
    rise = (s[:-1] < 0) & (s[1:] >= 0)
    fall = (s[:-1] >= 0) & (s[1:] < 0)
    pick = {"both": rise | fall, "rise": rise, "fall": fall}[direction]
    i = np.nonzero(pick)[0]
    return t[i] + (t[i + 1] - t[i]) * s[i] / (s[i] - s[i + 1])


def div_periods(t, vp, vn, div, level, t_start=None, direction="rise"):
    """Ring cycles between successive div edges of the direction asked, from the first such
    edge after t_start, and those edges. Each span is divided by the mean period of the rising
    crossings of vp - vn inside it, so a ring edge that lines up with a div edge is not
    counted twice or missed."""
    t, (vp, vn, div) = _arrays(t, vp, vn, div)
    edges = crossings(t, div, level, direction)
    if t_start is not None:
        edges = edges[edges >= t_start]
    ring = crossings(t, vp - vn, 0.0, "rise")
    cycles = []
    for start, end in zip(edges, edges[1:]):
        inside = ring[(ring >= start) & (ring < end)]
        if len(inside) < 2:
            cycles.append(0.0)
            continue
        cycles.append(float((end - start) * (len(inside) - 1) / (inside[-1] - inside[0])))
    return cycles, edges


def carrier_ghz(t, vp, vn, t_stop, t_start=None):
    times = _last_crossings(t, vp, vn, t_stop, 13, t_start)
    return float(6.0 / (times[-1] - times[0]) / 1e9)


def carrier_shift_pct(t, vp, vn, t_stop, t_start=None):
    # The six cycles moved one half period earlier; a burst still settling reads a shift.
    times = _last_crossings(t, vp, vn, t_stop, 14, t_start)
    late = 6.0 / (times[-1] - times[-13])
    early = 6.0 / (times[-2] - times[-14])
    return float((late - early) / early * 100.0)


def period_error_ps(t, vp, vn, t_stop):
    periods = np.diff(_last_crossings(t, vp, vn, t_stop, 13)[::2])
    return float((periods.max() - periods.min()) * 1e12)


# ------------------------------------------------------------------------------
# Amplitude
# ------------------------------------------------------------------------------

def settle_ns(t, vp, vn, t_enable, t_stop):
    t, (vp, vn) = _arrays(t, vp, vn)
    times, swing = _window(t, np.abs(vp - vn), t_enable, t_stop)

    # half-cycle peaks
    edges = crossings(t, vp - vn)
    edges = edges[(edges >= t_enable) & (edges <= t_stop)]
    if len(edges) < 4:
        raise MeasureError(f"{max(len(edges) - 1, 0)} whole half cycles before {t_stop:g} s, need 3")
    peaks = [swing[(times >= a) & (times <= b)].max(initial=0.0) for a, b in zip(edges[:-1], edges[1:])]
    final = float(np.mean(peaks[-3:]))

    # first reach of 90 percent; the held level before the first crossing is no oscillation
    level = 0.9 * final
    above = np.nonzero((swing >= level) & (times >= edges[0]))[0]
    if len(above) == 0 or final <= 0:
        raise MeasureError("amplitude never reaches 90% of its final value")
    k = above[0]
    if k == 0:
        return 0.0
    reach = times[k - 1] + (times[k] - times[k - 1]) * (level - swing[k - 1]) / (swing[k] - swing[k - 1])
    return float((reach - t_enable) * 1e9)


def peak_mv(t, vp, vn, t0, t1):
    t, (vp, vn) = _arrays(t, vp, vn)
    times, difference = _window(t, vp - vn, t0, t1)
    return float(np.abs(difference).max() * 1e3)


# ------------------------------------------------------------------------------
# Pulse correlation
# ------------------------------------------------------------------------------

def correlation(a, b):
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if a.shape != b.shape or a.size == 0:
        raise MeasureError(f"pulses of {a.shape} and {b.shape} samples cannot be correlated")
    norm = np.sqrt(np.sum(a * a) * np.sum(b * b))
    if norm == 0:
        raise MeasureError("a pulse is all zero")
    return float(np.sum(a * b) / norm)


def correlate_pulses(pulse_one, pulse_zero, step=1e-12):
    resampled = []
    for t, v, t_start, length in (pulse_one, pulse_zero):
        t, (v,) = _arrays(t, v)
        grid = t_start + np.arange(int(round(length / step)) + 1) * step
        if grid[0] < t[0] or grid[-1] > t[-1] * (1 + 1e-12):
            raise MeasureError(f"pulse from {t_start:g} s for {length:g} s lies outside its record")
        resampled.append(np.interp(grid, t, v))
    return correlation(*resampled)


# ------------------------------------------------------------------------------
# Supply energy
# ------------------------------------------------------------------------------

def energy_pj(t, v_supply, i_supply, t0, t1, pulses):
    # ngspice gives a source's current flowing into its + terminal, which is negative
    # while the source delivers power, so the energy drawn is minus the integral of v*i.
    if pulses <= 0:
        raise MeasureError(f"pulse count {pulses} is not positive")
    t, (v_supply, i_supply) = _arrays(t, v_supply, i_supply)
    times, power = _window(t, -v_supply * i_supply, t0, t1)
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(times))
    return float(energy / pulses * 1e12)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def spectrum(t, v, step=1e-12, window="hann", smooth_ghz=0.0):
    if window not in ("hann", None):
        raise MeasureError(f"window '{window}' is not hann or None")
    t, (v,) = _arrays(t, v)
    grid = np.arange(t[0], t[-1], step)
    samples = np.interp(grid, t, v)
    samples = samples - samples.mean()
    weights = np.hanning(len(grid)) if window == "hann" else np.ones(len(grid))

    # one-sided power density
    power = np.abs(np.fft.rfft(samples * weights)) ** 2 / (np.sum(weights ** 2) / step)
    power[1:] *= 2
    freq_ghz = np.fft.rfftfreq(len(grid), step) / 1e9

    # Averaging neighbouring bins stands in for Welch averaging on a short random-data record.
    if smooth_ghz > 0:
        width = max(1, int(round(smooth_ghz / (freq_ghz[1] - freq_ghz[0]))))
        power = np.convolve(power, np.ones(width) / width, mode="same")
    return freq_ghz, 10 * np.log10(power + 1e-300)


def band_edges(freq_ghz, psd_db, drop_db=10.0):
    freq_ghz = np.asarray(freq_ghz, dtype=float)
    psd_db = np.asarray(psd_db, dtype=float)
    if freq_ghz.shape != psd_db.shape or len(freq_ghz) < 3:
        raise MeasureError("spectrum needs matching frequency and power arrays of three bins or more")

    # peak, skipping the DC bin
    k = 1 + int(np.argmax(psd_db[1:]))
    level = psd_db[k] - drop_db

    # walk out from the peak to each edge
    edges = []
    for stride, side in ((-1, "low"), (1, "high")):
        j = k
        while 1 <= j + stride < len(psd_db) and psd_db[j + stride] >= level:
            j += stride
        outer = j + stride
        if not 1 <= outer < len(psd_db):
            raise MeasureError(f"spectrum does not fall {drop_db:g} dB below its peak on the {side} side")
        fraction = (psd_db[j] - level) / (psd_db[j] - psd_db[outer])
        edges.append(freq_ghz[j] + fraction * (freq_ghz[outer] - freq_ghz[j]))
    low, high = edges
    return float((low + high) / 2), float(high - low), float(low), float(high)


# ------------------------------------------------------------------------------
# Worst of several runs
# ------------------------------------------------------------------------------

def worst(values, worse):
    if worse not in ("lower", "higher"):
        raise MeasureError(f"worse '{worse}' is not lower or higher")
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"cannot pick a worst of {values.tolist()}")
    return float(values.min() if worse == "lower" else values.max())
