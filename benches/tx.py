# ==============================================================================
# tx.py : blep_tx on transistors at the picked code
# ==============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benchlib import RATIO, BenchError, corner, cpu_minutes, figure, run_ngspice, search, write_deck
from scripts import measure, spectrum
from scripts.waveform import read_wrdata

PATTERN   = [1, 1, 0, 0, 1, 0, 1, 0]
WAKE      = 30e-9
SLOW_SYM  = [WAKE + 10e-9 + 20e-9 * k for k in range(8)]
FAST_SYM  = [WAKE + 170e-9 + 10e-9 * k for k in range(8)]
RINGDOWN  = 1e-9
PULSE     = 3.2e-9
MIN_PEAK  = 0.05
MIN_MATCH = 0.5
SYMBOL    = 20e-9
BAND_LEAD = 1e-9


def resample(t, v, t0, t1, step=1e-12):
    grid = t0 + step * np.arange(int(round((t1 - t0) / step)))
    return np.interp(grid, t, v)


def bursts(wave, vdd, starts):
    """Window, peak, carrier and output pulse of the burst after each symbol edge."""
    t = wave.time
    ring_en = wave["v(xtx.ring_en)"]
    rises = measure.crossings(t, ring_en, vdd / 2, "rise")
    falls = measure.crossings(t, ring_en, vdd / 2, "fall")
    p2, n2 = wave["v(xtx.p2)"], wave["v(xtx.n2)"]
    txp, txn = wave["v(txp)"], wave["v(txn)"]
    edges = measure.crossings(t, p2 - n2)

    results = []
    for start, bit in zip(starts, PATTERN):
        rise = rises[(rises > start) & (rises < start + 1e-9)]
        if len(rise) != 1:
            results.append({"bit": bit})
            continue
        rise = rise[0]
        fall = falls[falls > rise][0]
        burst = {
            "bit": bit, "rise": rise, "fall": fall,
            "pulse": resample(t, txp - txn, rise, rise + PULSE),
            "peak": measure.peak_mv(t, txp, txn, rise, fall + RINGDOWN),
            "crossings": int(np.sum((edges > rise) & (edges < fall))),
        }

        # A burst with fewer than six whole cycles in its window has no carrier
        try:
            burst.update(carrier=measure.carrier_ghz(t, p2, n2, fall, rise),
                         settle=measure.settle_ns(t, p2, n2, rise, fall))
        except measure.MeasureError as error:
            print("symbol at %.1f ns: %s" % (start * 1e9, error))

        # The shift needs one half period more than the window may hold
        try:
            burst["shift"] = measure.carrier_shift_pct(t, p2, n2, fall, rise)
        except measure.MeasureError:
            pass
        results.append(burst)
    return results


def judge(symbols, reference):
    """Sign of each burst against the data-weighted mean pulse; None where no burst."""
    for burst in symbols:
        burst["sent"] = None
        if "pulse" not in burst or burst["peak"] < MIN_PEAK * 1e3 or not np.any(reference):
            continue
        match = measure.correlation(burst["pulse"], reference)
        if abs(match) >= MIN_MATCH:
            burst["sent"] = 1 if match > 0 else 0


def division_errors(wave, vdd):
    """One error unless every div period after 5 ns holds 32 ring cycles."""
    periods, edges = measure.div_periods(wave.time, wave["v(xtx.p1)"], wave["v(xtx.n1)"],
                                         wave["v(div)"], vdd / 2, 5e-9)
    if len(edges) < 3:
        print("division: %d div edges after 5 ns" % len(edges))
        return 1
    print("division: ring cycles in a div period %s" % ["%.2f" % period for period in periods])
    return 0 if all(abs(period - RATIO) < 0.5 for period in periods) else 1


def analyse(settings, typical):
    """Figures of the burst run and the division run in the bench's folder."""
    vdd = float(settings["vdd"])
    wave = read_wrdata(os.path.join(settings["dir"], "tx_bursts.txt"))
    symbols = bursts(wave, vdd, SLOW_SYM)
    fast = bursts(wave, vdd, FAST_SYM) if typical else []

    # The '1' pulse is the mean of the bursts, each taken with the sign of its bit. A macro
    # that ignores its data gives a zero reference and fails every symbol.
    shaped = [b for b in symbols if "pulse" in b]
    if not shaped:
        raise BenchError("no burst opened a window")
    reference = sum((1 if b["bit"] else -1) * b["pulse"] for b in shaped)
    judge(symbols + fast, reference)

    errors = 0
    for index, burst in enumerate(symbols + fast):
        if burst["sent"] != burst["bit"] or "carrier" not in burst:
            errors += 1
        print("symbol %2d  bit %d  sent %s  %s" % (index, burst["bit"], burst["sent"],
              "" if "carrier" not in burst else "window %.3f ns  peak %.1f mV  carrier %.4f GHz  settle %.3f ns"
              % ((burst["fall"] - burst["rise"]) * 1e9, burst["peak"], burst["carrier"], burst["settle"])))
    errors += division_errors(read_wrdata(os.path.join(settings["dir"], "tx_division.txt")), vdd)

    # Every burst that opened a window counts for the pulse figures, and those
    # with six whole cycles for the carrier figures
    opened = [burst for burst in symbols if "pulse" in burst]
    judged = [burst for burst in opened if "carrier" in burst]
    if not judged:
        raise BenchError("no burst with a carrier to measure")
    t = wave.time
    out = wave["v(txp)"] - wave["v(txn)"]
    ones = [b for b in opened if b["bit"] == 1]
    zeros = [b for b in opened if b["bit"] == 0]
    correlations = [measure.correlate_pulses((t, out, one["rise"], 3.2e-9), (t, out, zero["rise"], 3.2e-9))
                    for one, zero in zip(ones, zeros)]
    supply = wave["v(vsup)"]
    current = -wave["i(vsense)"]
    idle = [np.mean(current[(t > start - 6e-9) & (t < start - 1e-9)]) for start in SLOW_SYM[1:]]

    # Mean spectrum of the 50 Mpulse/s bursts, one symbol period each from
    # just before its sym edge
    try:
        band = spectrum.burst_band(t, out, SLOW_SYM[0] - BAND_LEAD, SYMBOL, len(SLOW_SYM))
    except spectrum.SpectrumError as error:
        raise BenchError("burst spectrum: %s" % error)

    carriers = [b["carrier"] for b in judged]
    figure("carrier_ghz", max(carriers, key=lambda f: abs(f - 4.0)), 5)
    figure("settle_ns", measure.worst([b["settle"] for b in judged], "higher"))
    figure("peak_mv", measure.worst([b["peak"] for b in opened], "lower"))
    figure("corr", measure.worst(correlations, "higher"))
    figure("energy_pj", measure.energy_pj(t, supply, current, WAKE + 5e-9, WAKE + 165e-9, 8))
    if typical:
        figure("energy100_pj", measure.energy_pj(t, supply, current, WAKE + 165e-9, WAKE + 245e-9, 8))
    figure("errors", errors, 3)
    figure("window_ns", min((b["fall"] - b["rise"]) * 1e9 for b in opened))
    figure("crossings", min(b["crossings"] for b in opened), 3)
    figure("idle_ua", -max(idle, key=abs) * 1e6)
    figure("tx_bw10_ghz", band["bw10_ghz"], 5)
    shifts = [b["shift"] for b in judged if "shift" in b]
    if shifts:
        figure("carrier_shift_pct", max(shifts, key=abs))
    else:
        print("carrier_shift_pct: no window holds the 14 crossings it needs")


def main():
    settings = corner()
    typical = settings["corner"] == "tt"

    code, cal_ok, measured = search(settings)
    for key in sorted(measured):
        print("search: code %2d  %.4f GHz" % (key, measured[key]["f_ghz"]))
    print("search: code %d, cal_ok %d" % (code, cal_ok))

    # The 100 Mpulse/s symbols run at typical only
    span = "250n" if typical else "170n"
    deck = write_deck(settings, "tx.sp", "tx", {"code": code, "wake": "%gn" % (WAKE * 1e9), "span": span})
    run_ngspice(settings, deck, minutes=38)

    analyse(settings, typical)
    figure("code", code, 3)
    figure("cal_ok", cal_ok, 3)
    figure("cpu_min", cpu_minutes(), 3)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print("tx: %s" % error, file=sys.stderr)
        sys.exit(1)
