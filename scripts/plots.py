# ==============================================================================
# plots.py : datasheet plots from a sign-off run
# ==============================================================================

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from scripts import spectrum
from scripts.waveform import read_wrdata

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
SYMBOL_NS = 20.0


def need(path):
    if not os.path.isfile(path):
        sys.exit("plots: no %s" % path)
    return path


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="#555555")


def save(figure, out, name):
    path = os.path.join(out, name)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print("wrote %s" % path)


# ------------------------------------------------------------------------------
# Frequency against code
# ------------------------------------------------------------------------------

def frequency_code(run, out, label):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for name in CORNERS:
        table = np.loadtxt(need(os.path.join(run, "spec", "cal", name, "table.txt")), comments="#")
        if table.shape != (32, 2):
            sys.exit("plots: table of %s holds %s values" % (name, table.shape))
        axes.plot(table[:, 0], table[:, 1], marker=".", label=name)
    axes.axhspan(3.7, 4.3, color="#dddddd", zorder=0, label="3.7 to 4.3 GHz")
    axes.set_xlabel("code")
    axes.set_ylabel("continuous frequency (GHz)")
    axes.set_xlim(0, 31)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, "cal bench, blep_tx in calibration mode, extracted core; %s" % label)
    save(figure, out, "frequency_code.png")


# ------------------------------------------------------------------------------
# Burst at the load
# ------------------------------------------------------------------------------

def burst(run, out, label):
    wave = read_wrdata(need(os.path.join(run, "spec", "tx", "tt", "tx_bursts.txt")))
    t = wave.time * 1e9
    vout = (wave["v(txp)"] - wave["v(txn)"]) * 1e3
    enable = wave["v(xtx.ring_en)"]
    rising = np.nonzero((enable[1:] > enable.max() / 2) & (enable[:-1] <= enable.max() / 2))[0]
    if len(rising) < 3:
        sys.exit("plots: fewer than three bursts in the tx record")
    begin = t[rising[-3]] - 1.0
    shown = (t >= begin) & (t <= begin + 8.0)
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.plot(t[shown] - begin, vout[shown], linewidth=0.8)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("txp - txn (mV)")
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footnote(figure, "tx bench at tt, extracted core, other blocks schematic, 50 ohm load; %s" % label)
    save(figure, out, "burst.png")


# ------------------------------------------------------------------------------
# Spectrum of the 64-pulse record
# ------------------------------------------------------------------------------

def spectrum_plot(run, out, label):
    _, v, step = spectrum.read_record(need(os.path.join(run, "spec", "cal", "tt", "record.txt")))
    freq, power = spectrum.psd(v, step, SYMBOL_NS * 1e-9)
    low, high = spectrum.band(freq, power)
    level = 10 * np.log10(power / power.max())
    shown = freq <= 12e9
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(freq[shown] / 1e9, level[shown], linewidth=0.9)
    axes.axvspan(3.1, 10.6, color="#dddddd", zorder=0, label="3.1 to 10.6 GHz")
    axes.axhline(-10, color="k", linewidth=0.6, linestyle="--")
    axes.axvline(low / 1e9, color="r", linewidth=0.6)
    axes.axvline(high / 1e9, color="r", linewidth=0.6)
    axes.set_ylim(-40, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power spectral density (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footnote(figure, "model, 64-pulse BPSK record at 50 Mpulse/s, tt, cal bench; %s" % label)
    save(figure, out, "spectrum.png")


# ------------------------------------------------------------------------------
# Calibration trace
# ------------------------------------------------------------------------------

def trace(run, out, label):
    rows = np.loadtxt(need(os.path.join(run, "spec", "cal", "tt", "trace.txt")), ndmin=2)
    if rows.shape[1] != 5 or len(rows) < 2:
        sys.exit("plots: calibration trace has shape %s" % (rows.shape,))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0))
    top.step(rows[:, 0], rows[:, 1], where="post")
    top.set_ylabel("code")
    top.set_ylim(-1, 32)
    top.grid(alpha=0.3)
    bottom.step(rows[:, 0], rows[:, 2], where="post", label="cal")
    bottom.step(rows[:, 0], rows[:, 3] * 0.9, where="post", label="busy (x0.9)")
    bottom.set_ylabel("level")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    bottom.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footnote(figure, "blep_cal around the model, tt, cal bench; %s" % label)
    save(figure, out, "cal_trace.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("--run", default="build/signoff/blep")
    parser.add_argument("--label", required=True, help="the run that made the figures")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    frequency_code(args.run, args.out, args.label)
    burst(args.run, args.out, args.label)
    spectrum_plot(args.run, args.out, args.label)
    trace(args.run, args.out, args.label)


if __name__ == "__main__":
    main()
