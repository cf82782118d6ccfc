# ==============================================================================
# test_measure.py : tests of the waveform reader and measurements
# ==============================================================================

import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scripts import measure                                     # noqa: E402
from scripts.waveform import WaveformError, read_wrdata          # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------------

def tone(freq, amplitude=0.1, stop=5e-9, step=1e-12):
    t = np.arange(0, stop, step)
    v = amplitude * np.sin(2 * np.pi * freq * t)
    return t, v, -v


def pulse(t, start):
    s = t - start
    return np.exp(-((s - 1e-9) / 0.4e-9) ** 2) * np.sin(2 * np.pi * 4e9 * s)


def fails(call, *words):
    try:
        call()
    except ValueError as error:
        for word in words:
            assert word in str(error), f"'{word}' missing from: {error}"
        return error
    raise AssertionError("no error raised")


def write_case(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Carrier frequency
# ------------------------------------------------------------------------------

def test_ngspice_tone_file(tmp_path):
    # a real wrdata file, written by ngspice at test time
    shutil.copy(CASES / "tone.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "tone.sp"], cwd=tmp_path, check=True, capture_output=True)
    wave = read_wrdata(tmp_path / "tone_4ghz.txt")
    assert wave.names == ["time", "v(xtx.p2)", "v(xtx.n2)"]
    t, vp, vn = wave.time, wave["v(xtx.p2)"], wave["v(xtx.n2)"]
    assert abs(measure.carrier_ghz(t, vp, vn, 3.2e-9) / 4.0 - 1) < 1e-3
    assert measure.period_error_ps(t, vp, vn, 3.2e-9) < 0.5


def test_carrier_known_tones():
    for freq in (4e9, 2e9, 4.3e9):
        t, vp, vn = tone(freq)
        assert abs(measure.carrier_ghz(t, vp, vn, 4.9e-9) / (freq / 1e9) - 1) < 1e-3


def test_carrier_uses_cycles_before_stop():
    t = np.arange(0, 6e-9, 1e-12)
    v = np.where(t < 2.5e-9, np.sin(2 * np.pi * 4e9 * t), np.sin(2 * np.pi * 2e9 * (t - 2.5e-9)))
    assert abs(measure.carrier_ghz(t, v, -v, 2.45e-9) - 4.0) < 4e-3
    assert abs(measure.carrier_ghz(t, v, -v, 6e-9) - 2.0) < 2e-3


def test_carrier_shift_steady_tone():
    t, vp, vn = tone(4e9)
    assert abs(measure.carrier_shift_pct(t, vp, vn, 4.9e-9)) < 0.01


def test_carrier_shift_chirp_sign():
    # 0.5 GHz per ns: six cycles near 5.3 GHz move by +0.96 % a half period
    # later; reversed, six cycles near 3.5 GHz move by -2.0 %
    t = np.arange(0, 5e-9, 0.5e-12)
    phase = 2 * np.pi * (3.0e9 * t + 0.25e18 * t ** 2)
    v = np.sin(phase)
    rising = measure.carrier_shift_pct(t, v, -v, 4.9e-9)
    falling = measure.carrier_shift_pct(t[-1] - t[::-1], v[::-1], -v[::-1], 4.9e-9)
    assert 0.7 < rising < 1.2
    assert -2.4 < falling < -1.6


def test_carrier_shift_too_few_crossings():
    t, vp, vn = tone(4e9, stop=1.55e-9)
    fails(lambda: measure.carrier_shift_pct(t, vp, vn, 1.55e-9), "need 14")


def test_carrier_only_after_start():
    # 13 crossings exist before the stop, but only 8 after the start
    t, vp, vn = tone(4e9, stop=5e-9)
    assert abs(measure.carrier_ghz(t, vp, vn, 4.9e-9, 1.0e-9) - 4.0) < 4e-3
    fails(lambda: measure.carrier_ghz(t, vp, vn, 4.9e-9, 3.8e-9), "need 13")
    fails(lambda: measure.carrier_shift_pct(t, vp, vn, 4.9e-9, 3.8e-9), "need 14")


def test_carrier_period_error():
    t = np.arange(0, 5e-9, 0.5e-12)
    v = np.sin(2 * np.pi * 4e9 * t + 0.1 * np.sin(2 * np.pi * 0.5e9 * t))
    assert measure.period_error_ps(t, v, -v, 4.9e-9) > 1.0


def test_carrier_too_few_crossings():
    t, vp, vn = tone(4e9, stop=1.4e-9)
    fails(lambda: measure.carrier_ghz(t, vp, vn, 1.4e-9), "need 13")


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossing_direction():
    t = np.array([0.0, 0.3, 1.0, 1.2, 2.0])
    x = np.array([-1.0, -0.4, 1.0, 0.6, -1.0])
    assert np.allclose(measure.crossings(t, x, direction="rise"), [0.3 + 0.7 * 0.4 / 1.4])
    assert np.allclose(measure.crossings(t, x, direction="fall"), [1.2 + 0.8 * 0.6 / 1.6])
    assert np.allclose(measure.crossings(-t[::-1] + 2, x[::-1], direction="rise"), [2 - 1.2 - 0.8 * 0.6 / 1.6])
    assert len(measure.crossings(t, -x, direction="rise")) == 1
    assert measure.crossings(t, -x, direction="rise")[0] > 1.0
    assert len(measure.crossings(t, x)) == 2
    assert np.allclose(measure.crossings(t, x, level=0.5, direction="fall"), [1.2 + 0.8 * 0.1 / 1.6])
    fails(lambda: measure.crossings(t, x, direction="up"), "direction")


# ------------------------------------------------------------------------------
# Division
# ------------------------------------------------------------------------------

def divided(freq, ratio, stop=40e-9, step=2e-12, delay=0.3e-9):
    t = np.arange(0, stop, step)
    vp = 0.5 + 0.45 * np.sin(2 * np.pi * freq * t)
    vn = 1.0 - vp
    div = np.where(np.sin(2 * np.pi * freq / ratio * (t - delay)) > 0, 1.8, 0.0)
    return t, vp, vn, div


def test_div_periods_known_ratio():
    t, vp, vn, div = divided(4e9, 32)
    counts, edges = measure.div_periods(t, vp, vn, div, 0.9)
    assert np.allclose(counts, [32, 32, 32, 32], atol=0.01)
    assert np.allclose(np.diff(edges), 8e-9, rtol=1e-3)


def test_div_periods_ring_edge_on_div_edge():
    # div edges exactly on ring crossings, where a plain count reads 31 or 33
    t, vp, vn, div = divided(4e9, 32, delay=0.0)
    counts, _ = measure.div_periods(t, vp, vn, div, 0.9)
    assert np.allclose(counts, 32, atol=0.01)


def test_div_periods_half_periods():
    t, vp, vn, div = divided(4e9, 32)
    counts, edges = measure.div_periods(t, vp, vn, div, 0.9, direction="both")
    assert np.allclose(counts, 16, atol=0.01) and len(counts) == 9
    assert np.allclose(np.diff(edges), 4e-9, rtol=1e-3)
    fails(lambda: measure.div_periods(t, vp, vn, div, 0.9, direction="up"), "direction")


def test_div_periods_factor_of_two():
    t, vp, vn, div = divided(4e9, 64)
    assert np.allclose(measure.div_periods(t, vp, vn, div, 0.9)[0], [64, 64], atol=0.01)
    t, vp, vn, div = divided(4e9, 16)
    assert np.allclose(measure.div_periods(t, vp, vn, div, 0.9)[0], 16, atol=0.01)


def test_div_periods_swapped_ring_same_count():
    t, vp, vn, div = divided(5e9, 32)
    swapped = measure.div_periods(t, vn, vp, div, 0.9)[0]
    assert np.allclose(swapped, measure.div_periods(t, vp, vn, div, 0.9)[0], atol=0.01)


def pulses(t, edges_ns):
    div = np.zeros_like(t)
    for edge in np.array(edges_ns) * 1e-9:
        div[(t >= edge) & (t < edge + 2e-9)] = 1.8
    return div


def test_div_periods_uneven_division():
    t, vp, vn, _ = divided(4e9, 32)
    div = pulses(t, [2.1, 10.1, 19.1, 27.1])
    assert np.allclose(measure.div_periods(t, vp, vn, div, 0.9)[0], [32, 36, 32], atol=0.01)


def test_div_periods_from_start():
    t, vp, vn, _ = divided(4e9, 32)
    div = pulses(t, [1.1, 8.1, 16.1, 24.1])
    assert np.allclose(measure.div_periods(t, vp, vn, div, 0.9)[0], [28, 32, 32], atol=0.01)
    counts, found = measure.div_periods(t, vp, vn, div, 0.9, t_start=2.5e-9)
    assert np.allclose(counts, [32, 32], atol=0.01) and np.isclose(found[0], 8.1e-9, atol=1e-11)


def test_div_periods_no_edge():
    t, vp, vn, _ = divided(4e9, 32)
    counts, edges = measure.div_periods(t, vp, vn, np.zeros_like(t), 0.9)
    assert counts == [] and len(edges) == 0


def test_div_periods_garbled():
    t, vp, vn, div = divided(4e9, 32)
    fails(lambda: measure.div_periods(t, vp, vn, div[:-5], 0.9), "samples")
    fails(lambda: measure.div_periods(t[::-1], vp, vn, div, 0.9), "increase")


# ------------------------------------------------------------------------------
# Settling and peak
# ------------------------------------------------------------------------------

def test_settle_step_envelope():
    t = np.arange(0, 4e-9, 0.25e-12)
    s = t - 1e-9
    envelope = np.where(s < 0.5e-9, 0.3, 1.0) * (s >= 0)
    v = 0.05 * envelope * np.sin(2 * np.pi * 4e9 * s)
    expected = 0.5 + math.asin(0.9) / (2 * math.pi * 4e9) * 1e9
    assert abs(measure.settle_ns(t, v, -v, 1e-9, 3.9e-9) - expected) < 1e-3


def test_settle_exponential_envelope():
    t = np.arange(0, 5e-9, 0.5e-12)
    s = np.maximum(t - 1e-9, 0)
    v = 0.05 * (1 - np.exp(-s / 0.2e-9)) * np.sin(2 * np.pi * 4e9 * s)
    result = measure.settle_ns(t, v, -v, 1e-9, 4.9e-9)
    assert 0.2 * math.log(10) <= result <= 0.2 * math.log(10) + 0.125


def test_settle_ignores_held_level():
    # a ring held fully unbalanced, released into a growing oscillation at 0.4 ns
    t = np.arange(0, 4e-9, 0.25e-12)
    s = t - 1.4e-9
    held = np.where(t < 1e-9, 0.0, 0.05)
    growing = 0.05 * np.where(s < 0.5e-9, 0.3, 1.0) * np.cos(2 * np.pi * 4e9 * s)
    v = np.where(s < 0, held, growing)
    result = measure.settle_ns(t, v, -v, 1e-9, 3.9e-9)
    assert 0.85 < result < 0.95


def test_peak_in_interval():
    t, vp, vn = tone(4e9, amplitude=0.075)
    vp = np.where(t > 4e-9, 2 * vp, vp)
    assert abs(measure.peak_mv(t, vp, vn, 1e-9, 3.5e-9) - 150.0) < 0.1
    assert abs(measure.peak_mv(t, vp, vn, 1e-9, 4.9e-9) - 225.0) < 0.2


# ------------------------------------------------------------------------------
# Correlation
# ------------------------------------------------------------------------------

def test_correlation_sign():
    t_one = np.arange(0, 5e-9, 0.5e-12)
    t_zero = np.arange(20e-9, 25e-9, 0.5e-12)
    one = (t_one, pulse(t_one, 1e-9), 1e-9, 2.2e-9)
    zero = (t_zero, -pulse(t_zero, 21e-9), 21e-9, 2.2e-9)
    same = (t_zero, pulse(t_zero, 21e-9), 21e-9, 2.2e-9)
    assert abs(measure.correlate_pulses(one, zero) + 1) < 1e-6
    assert abs(measure.correlate_pulses(one, same) - 1) < 1e-6

    quarter = (t_zero, pulse(t_zero, 21e-9 + 62.5e-12), 21e-9, 2.2e-9)
    assert abs(measure.correlate_pulses(one, quarter)) < 0.1


def test_correlation_bad_pulses():
    t = np.arange(0, 3e-9, 1e-12)
    inside = (t, pulse(t, 0), 0.0, 2.2e-9)
    fails(lambda: measure.correlate_pulses(inside, (t, pulse(t, 0), 1e-9, 2.2e-9)), "outside")
    fails(lambda: measure.correlate_pulses(inside, (t, 0 * t, 0.0, 2.2e-9)), "zero")


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def test_energy_sign_and_count():
    t = np.linspace(0, 40e-9, 4001)
    v = np.full_like(t, 1.8)
    drawn = np.full_like(t, -1e-3)
    assert abs(measure.energy_pj(t, v, drawn, 5e-9, 25e-9, 1) - 36.0) < 1e-9
    assert abs(measure.energy_pj(t, v, drawn, 5.05e-9, 25.05e-9, 2) - 18.0) < 1e-9
    assert abs(measure.energy_pj(t, v, -drawn, 5e-9, 25e-9, 1) + 36.0) < 1e-9


def test_energy_burst():
    t = np.linspace(0, 40e-9, 40001)
    current = np.where((t >= 10e-9) & (t <= 30e-9), -1e-3, 0.0)
    assert abs(measure.energy_pj(t, 1.8 + 0 * t, current, 0, 40e-9, 1) - 36.0) < 0.01
    fails(lambda: measure.energy_pj(t, 1.8 + 0 * t, current, 0, 50e-9, 1), "outside")


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def test_band_edges_known_shape():
    freq = np.linspace(0, 10, 1001)
    psd = np.where(freq < 4, -10 * (4 - freq), -5 * (freq - 4))
    assert np.allclose(measure.band_edges(freq, psd), (4.5, 3.0, 3.0, 6.0))
    assert np.allclose(measure.band_edges(freq, psd, drop_db=5), (4.25, 1.5, 3.5, 5.0))
    fails(lambda: measure.band_edges(freq, psd, drop_db=35), "high side")


def test_spectrum_gated_tone():
    for freq in (4e9, 2e9):
        t = np.arange(0, 100e-9, 1e-12)
        v = np.where((t >= 40e-9) & (t < 42e-9), np.sin(2 * np.pi * freq * (t - 40e-9)), 0.0)

        # A 2 ns gate gives a sinc squared whose -10 dB width is 1.4752 / 2 ns. The
        # image at minus the tone frequency pulls the centre down by up to 0.6% at 2 GHz.
        centre, width, low, high = measure.band_edges(*measure.spectrum(t, v, window=None))
        assert abs(centre / (freq / 1e9) - 1) < 1e-2
        assert abs(width - 0.7376) < 0.02
        assert abs((low + high) / 2 - centre) < 1e-12

        centre, width, low, high = measure.band_edges(*measure.spectrum(t, v))
        assert abs(centre / (freq / 1e9) - 1) < 1e-2

        centre, width, low, high = measure.band_edges(*measure.spectrum(t, v, smooth_ghz=0.1))
        assert abs(centre / (freq / 1e9) - 1) < 1e-2
        assert 0.7 < width < 0.85


# ------------------------------------------------------------------------------
# Worst of several runs
# ------------------------------------------------------------------------------

def test_worst_both_orders():
    assert measure.worst([120.0, 95.0], "lower") == 95.0
    assert measure.worst([95.0, 120.0], "lower") == 95.0
    assert measure.worst([-0.95, -0.91], "higher") == -0.91
    assert measure.worst([-0.91, -0.95], "higher") == -0.91
    fails(lambda: measure.worst([], "lower"), "worst")
    fails(lambda: measure.worst([1.0, float("nan")], "lower"), "worst")
    fails(lambda: measure.worst([1.0], "min"), "lower or higher")


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

GOOD = "time v(p) v(n)\n0 0 0\n1e-12 0.1 -0.1\n2e-12 0.2 -0.2\n"


def test_read_good_file():
    with tempfile.TemporaryDirectory() as folder:
        wave = read_wrdata(write_case(folder, "good.txt", GOOD))
        assert np.allclose(wave.time, [0, 1e-12, 2e-12])
        assert np.allclose(wave["v(n)"], [0, -0.1, -0.2])
        error = fails(lambda: wave["v(q)"], "good.txt", "v(q)")
        assert isinstance(error, WaveformError)


def test_read_bad_files():
    bad = {
        "empty.txt":     ("", "empty"),
        "blank.txt":     ("\n  \n", "empty"),
        "noheader.txt":  ("0 0 0\n1e-12 0.1 -0.1\n", "header"),
        "norows.txt":    ("time v(p) v(n)\n", "no data rows"),
        "columns.txt":   ("time v(p) v(n)\n0 0 0\n1e-12 0.1\n", "line 3: 2 columns"),
        "extra.txt":     ("time v(p) v(n)\n0 0 0\n1e-12 0.1 -0.1 0.3\n", "line 3: 4 columns"),
        "garbled.txt":   ("time v(p) v(n)\n0 0 0\n1e-12 0.1 -0.1x\n", "line 3: '-0.1x'"),
        "nan.txt":       ("time v(p) v(n)\n0 0 0\n1e-12 nan 0\n", "not a finite"),
        "backwards.txt": ("time v(p) v(n)\n0 0 0\n2e-12 0.1 0\n1e-12 0.2 0\n", "line 4: time"),
        "stalled.txt":   ("time v(p) v(n)\n0 0 0\n0 0.1 0\n", "line 3: time"),
        "repeated.txt":  ("time v(p) v(p)\n0 0 0\n", "repeated"),
    }
    with tempfile.TemporaryDirectory() as folder:
        for name, (text, word) in bad.items():
            path = write_case(folder, name, text)
            error = fails(lambda: read_wrdata(path), name, word)
            assert isinstance(error, WaveformError)
        fails(lambda: read_wrdata(Path(folder) / "absent.txt"), "absent.txt", "no such")


def test_fine_steps_late_in_a_run(tmp_path):
    # each bench that writes a waveform prints enough digits for femtosecond steps at 217 ns
    benches = sorted((CASES.parents[1] / "benches").glob("*.sp"))
    written = [path for path in benches if "wrdata" in path.read_text()]
    assert written, "no bench writes a waveform"
    deck = (CASES / "fine_steps.sp").read_text()
    for bench in written:
        digits = re.findall(r"^option numdgt=(\d+)$", bench.read_text(), re.M)
        assert len(digits) == 1, f"{bench.name} sets its digits {len(digits)} times"
        (tmp_path / "fine_steps.sp").write_text(deck.replace("DIGITS", digits[0]))
        subprocess.run(["ngspice", "-b", "fine_steps.sp"], cwd=tmp_path, check=True, capture_output=True)
        wave = read_wrdata(tmp_path / "fine_steps.txt")
        assert wave.time[-1] > 218e-9
        assert np.diff(wave.time).min() < 1e-13, f"{bench.name}: the case took no step under 0.1 ps"


def test_seven_digits_fail_the_reader(tmp_path):
    # the reader keeps its check: times printed alike are never taken as a waveform
    (tmp_path / "fine_steps.sp").write_text((CASES / "fine_steps.sp").read_text().replace("DIGITS", "7"))
    subprocess.run(["ngspice", "-b", "fine_steps.sp"], cwd=tmp_path, check=True, capture_output=True)
    fails(lambda: read_wrdata(tmp_path / "fine_steps.txt"), "time does not increase")
