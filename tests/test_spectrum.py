# ==============================================================================
# test_spectrum.py : tests of the pulse record spectrum
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts import spectrum                                    # noqa: E402

STEP   = 5e-12
PERIOD = 20e-9


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def gaussian_pulse(s, freq, sigma):
    return np.exp(-0.5 * (s / sigma) ** 2) * np.cos(2 * np.pi * freq * s)


def train(tones, pulses=16, seed=1):
    """BPSK train, one pulse each period 3 ns after its start; tones are (amplitude, GHz, sigma ns)."""
    signs = np.random.default_rng(seed).choice([-1.0, 1.0], pulses)
    t = np.arange(int(round((pulses * PERIOD + 1e-9) / STEP))) * STEP
    v = np.zeros_like(t)
    for k, sign in enumerate(signs):
        s = t - (k * PERIOD + 3e-9)
        for amplitude, ghz, sigma in tones:
            v += sign * amplitude * gaussian_pulse(s, ghz * 1e9, sigma * 1e-9)
    return t, v


def write_record(path, t, v):
    with open(path, "w") as out:
        out.write("# t_ns vout_v\n")
        for time, value in zip(t, v):
            out.write(f"{time * 1e9:.3f} {value:.6e}\n")
    return path


def bw10_ghz(sigma_ns):
    # power falls as exp(-(2 pi sigma df)^2), so -10 dB lies at df = sqrt(ln 10) / (2 pi sigma)
    return math.sqrt(math.log(10)) / (math.pi * sigma_ns)


def fails(call, *words):
    try:
        call()
    except spectrum.SpectrumError as error:
        for word in words:
            assert word in str(error), f"'{word}' missing from: {error}"
        return error
    raise AssertionError("no error raised")


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "spectrum.py"), *map(str, args)],
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Known band
# ------------------------------------------------------------------------------

def test_gaussian_train_centre_and_width(tmp_path):
    record = write_record(tmp_path / "train.txt", *train([(0.1, 4.0, 0.4)]))
    figures = spectrum.measure(record, 20)
    width = bw10_ghz(0.4)
    assert abs(figures["centre_ghz"] - 4.0) < 0.01
    assert abs(figures["bw10_ghz"] / width - 1) < 0.01
    assert abs(figures["low_ghz"] - (4.0 - width / 2)) < 0.01
    assert abs(figures["high_ghz"] - (4.0 + width / 2)) < 0.01


def test_width_follows_pulse_length(tmp_path):
    # twice the pulse length halves the band; a higher carrier moves it
    short = spectrum.measure(write_record(tmp_path / "a.txt", *train([(0.1, 4.0, 0.4)])), 20)
    long = spectrum.measure(write_record(tmp_path / "b.txt", *train([(0.1, 6.0, 0.8)])), 20)
    assert abs(long["bw10_ghz"] / bw10_ghz(0.8) - 1) < 0.02
    assert abs(short["bw10_ghz"] / long["bw10_ghz"] - 2) < 0.05
    assert abs(long["centre_ghz"] - 6.0) < 0.01


def test_command_prints_figures(tmp_path):
    record = write_record(tmp_path / "train.txt", *train([(0.1, 4.0, 0.4)], pulses=4))
    done = run(record, "--period-ns", 20)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["centre_ghz", "bw10_ghz", "low_ghz", "high_ghz"]
    assert abs(float(figures["centre_ghz"]) - 4.0) < 0.01
    assert abs(float(figures["bw10_ghz"]) / bw10_ghz(0.4) - 1) < 0.01


# ------------------------------------------------------------------------------
# Peak and band around it
# ------------------------------------------------------------------------------

def test_band_follows_the_stronger_lobe(tmp_path):
    # the weaker lobe is 6 dB down, above -10 dB, yet apart from the peak's band
    low_first = spectrum.measure(write_record(tmp_path / "a.txt", *train([(0.1, 3.0, 0.4), (0.05, 6.0, 0.4)])), 20)
    high_first = spectrum.measure(write_record(tmp_path / "b.txt", *train([(0.05, 3.0, 0.4), (0.1, 6.0, 0.4)])), 20)
    assert abs(low_first["centre_ghz"] - 3.0) < 0.01
    assert abs(high_first["centre_ghz"] - 6.0) < 0.01
    for figures in (low_first, high_first):
        assert abs(figures["bw10_ghz"] / bw10_ghz(0.4) - 1) < 0.02


def test_band_edges_on_a_slope():
    freq = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    rising = np.array([0.0, 0.05, 0.2, 1.0, 0.6, 0.08, 0.0])
    low, high = spectrum.band(freq, rising)
    assert abs(low - (1.0 + 0.05 / 0.15)) < 1e-12
    assert abs(high - (4.0 + 0.5 / 0.52)) < 1e-12
    low, high = spectrum.band(6.0 - freq[::-1], rising[::-1])
    assert abs(high - (6.0 - 1.0 - 0.05 / 0.15)) < 1e-12
    assert abs(low - (6.0 - 4.0 - 0.5 / 0.52)) < 1e-12


def test_band_needs_both_edges():
    freq = np.arange(5.0)
    fails(lambda: spectrum.band(freq, np.array([1.0, 0.5, 0.2, 0.05, 0.0])), "lowest")
    fails(lambda: spectrum.band(freq, np.array([0.0, 0.05, 0.2, 0.5, 1.0])), "highest")
    fails(lambda: spectrum.band(freq, np.zeros(5)), "no power")


def test_segments_are_averaged(tmp_path):
    # pulses of two lengths alternate; the mean lies between the two widths
    t, narrow = train([(0.1, 4.0, 0.4)], pulses=8)
    _, wide = train([(0.1, 4.0, 0.8)], pulses=8)
    v = np.where((t // PERIOD) % 2 == 0, narrow, wide)
    figures = spectrum.measure(write_record(tmp_path / "mixed.txt", t, v), 20)
    assert bw10_ghz(0.8) * 1.05 < figures["bw10_ghz"] < bw10_ghz(0.4) * 0.95


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

def test_missing_record(tmp_path):
    fails(lambda: spectrum.measure(tmp_path / "none.txt", 20), "no such record")
    done = run(tmp_path / "none.txt", "--period-ns", 20)
    assert done.returncode != 0 and "no such record" in done.stderr


def test_empty_record(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "comment.txt").write_text("# t_ns vout_v\n")
    for name in ("empty.txt", "comment.txt"):
        fails(lambda: spectrum.measure(tmp_path / name, 20), "empty")
        assert run(tmp_path / name, "--period-ns", 20).returncode != 0


def test_garbled_record(tmp_path):
    t, v = train([(0.1, 4.0, 0.4)], pulses=2)
    good = write_record(tmp_path / "good.txt", t, v).read_text().splitlines()
    cases = {"word.txt": "1.000 volts", "three.txt": "1.000 0.1 0.2", "nan.txt": "1.000 nan"}
    for name, line in cases.items():
        lines = list(good)
        lines[100] = line
        (tmp_path / name).write_text("\n".join(lines) + "\n")
        fails(lambda: spectrum.measure(tmp_path / name, 20), "line 101")
        done = run(tmp_path / name, "--period-ns", 20)
        assert done.returncode != 0 and "line 101" in done.stderr


def test_non_uniform_record(tmp_path):
    t, v = train([(0.1, 4.0, 0.4)], pulses=2)
    gap = write_record(tmp_path / "gap.txt", np.delete(t, 500), np.delete(v, 500))
    fails(lambda: spectrum.measure(gap, 20), "sample 501")
    back = np.array(t)
    back[300], back[301] = back[301], back[300]
    fails(lambda: spectrum.measure(write_record(tmp_path / "back.txt", back, v), 20), "sample 301")
    assert run(gap, "--period-ns", 20).returncode != 0


def test_record_shorter_than_a_period(tmp_path):
    t, v = train([(0.1, 4.0, 0.4)], pulses=1)
    short = write_record(tmp_path / "short.txt", t[:2000], v[:2000])
    fails(lambda: spectrum.measure(short, 20), "no whole")
    fails(lambda: spectrum.measure(short, 0.0123), "whole number")


# ------------------------------------------------------------------------------
# Band of a simulator's bursts
# ------------------------------------------------------------------------------

def simulator_times(stop, seed=3):
    # uneven steps of 2 to 20 ps, as a transient run takes them
    steps = np.random.default_rng(seed).uniform(2e-12, 20e-12, int(stop / 5e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t < stop]


def bursts(t, sigma_ns, freq_ghz=4.0, count=8, first=40e-9):
    signs = [1, 1, -1, -1, 1, -1, 1, -1]
    v = np.zeros_like(t)
    for k in range(count):
        s = t - (first + k * PERIOD + 2e-9)
        v += signs[k % 8] * 0.15 * gaussian_pulse(s, freq_ghz * 1e9, sigma_ns * 1e-9)
    return v


def test_burst_band_known_pulse():
    t = simulator_times(205e-9)
    figures = spectrum.burst_band(t, bursts(t, 0.4), 39e-9, PERIOD, 8)
    assert abs(figures["bw10_ghz"] / bw10_ghz(0.4) - 1) < 0.02
    assert abs(figures["centre_ghz"] - 4.0) < 0.01


def test_burst_band_follows_pulse_length():
    t = simulator_times(205e-9)
    short = spectrum.burst_band(t, bursts(t, 0.4), 39e-9, PERIOD, 8)
    long = spectrum.burst_band(t, bursts(t, 0.8, freq_ghz=4.5), 39e-9, PERIOD, 8)
    assert abs(short["bw10_ghz"] / long["bw10_ghz"] - 2) < 0.05
    assert abs(long["centre_ghz"] - 4.5) < 0.01


def test_burst_band_bad_waveforms():
    t = simulator_times(205e-9)
    v = bursts(t, 0.4)
    fails(lambda: spectrum.burst_band([], [], 39e-9, PERIOD, 8), "waveform")
    fails(lambda: spectrum.burst_band(t, v[:-1], 39e-9, PERIOD, 8), "waveform")
    garbled = np.array(v)
    garbled[1000] = np.nan
    fails(lambda: spectrum.burst_band(t, garbled, 39e-9, PERIOD, 8), "not finite")
    stalled = np.array(t)
    stalled[500] = stalled[499]
    fails(lambda: spectrum.burst_band(stalled, v, 39e-9, PERIOD, 8), "does not increase")
    fails(lambda: spectrum.burst_band(t, v, 39e-9, PERIOD, 9), "outside")
    fails(lambda: spectrum.burst_band(t, np.zeros_like(t), 39e-9, PERIOD, 8), "no power")
