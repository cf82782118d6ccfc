# ==============================================================================
# test_model.py : tests of the real-number model and its record bench
# ==============================================================================

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LINEAR = CASES / "model_linear.txt"
SOURCES = ["rtl/blep_cal.sv", "model/blep_tx_model.sv", "model/blep_record_tb.sv"]

SYMBOL_NS = 20.0
SAMPLE_NS = 0.005


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    program = folder / "record.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + SOURCES,
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return program


def simulate(program, *plusargs):
    return subprocess.run(["vvp", "-n", str(program)] + [str(arg) for arg in plusargs],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def figures(text):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M)}


def parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if len(fields) == 2:
            values[fields[0]] = float(fields[1])
        elif len(fields) == 3 and fields[0] == "f_ghz":
            values[("f_ghz", int(fields[1]))] = float(fields[2])
    return values


@pytest.fixture(scope="module")
def record(bench, tmp_path_factory):
    folder = tmp_path_factory.mktemp("record")
    path = folder / "record.txt"
    done = simulate(bench, f"+params={LINEAR}", "+seed=5", "+pulses=16", f"+record={path}")
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.loadtxt(path)
    return figures(done.stdout), data[:, 0], data[:, 1]


# ------------------------------------------------------------------------------
# Calibration and frequency
# ------------------------------------------------------------------------------

def test_calibration_picks_code_13(record):
    # Code 13 runs at 4.005 GHz and counts 4.005 x 4000 / 32 = 500.6, the nearest to 500
    found, _, _ = record
    assert found["code"] == 13
    assert found["cal_ok"] == 1
    assert 39.0 < found["cal_time_us"] < 41.0
    assert found["model_freq_ghz"] == pytest.approx(4.005, rel=1e-3)
    assert found["model_carrier_ghz"] == pytest.approx(4.005, rel=1e-3)
    assert found["pulses"] == 16


@pytest.mark.parametrize("code", [0, 20, 31])
def test_forced_code_runs_at_table(bench, code):
    done = simulate(bench, f"+params={LINEAR}", "+seed=1", f"+force_code={code}")
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done.stdout)
    table = parameters(LINEAR)
    assert found["code"] == code
    assert found["model_freq_ghz"] == pytest.approx(table[("f_ghz", code)], rel=1e-3)


# ------------------------------------------------------------------------------
# Record and tank
# ------------------------------------------------------------------------------

def first_burst(times):
    return times[0] + 1.0


def test_record_is_uniform_and_spans_the_pulses(record):
    _, times, _ = record
    steps = np.diff(times)
    assert np.allclose(steps, SAMPLE_NS, atol=1e-6)
    assert times[-1] - times[0] == pytest.approx(15 * SYMBOL_NS + 21.0, abs=1e-6)


def test_ring_down_follows_tank_time_constant(record):
    # Envelope of the free tank decays as exp(-t R_total / 2L), where the load
    # across C adds L / (R_load C) in series with the coil's own loss
    _, times, volts = record
    values = parameters(LINEAR)
    inductance = values["tank_l_nh"] * 1e-9
    capacitance = values["tank_c_pf"] * 1e-12
    total = values["tank_r_ohm"] + inductance / (values["load_ohm"] * capacitance)
    expected_ns = 2 * inductance / total * 1e9

    start = first_burst(times) + values["window_ns"] + 0.1
    keep = (times > start) & (times < start + 1.5)
    t, v = times[keep], np.abs(volts[keep])
    peak_times = []
    peak_logs = []
    for i in range(1, len(v) - 1):
        if v[i] >= v[i - 1] and v[i] > v[i + 1]:
            low, mid, high = np.log(v[i - 1]), np.log(v[i]), np.log(v[i + 1])
            offset = 0.5 * (low - high) / (low - 2 * mid + high)
            peak_times.append(t[i] + offset * SAMPLE_NS)
            peak_logs.append(mid - 0.25 * (low - high) * offset)
    assert len(peak_times) >= 8
    slope = np.polyfit(peak_times, peak_logs, 1)[0]
    assert -1 / slope == pytest.approx(expected_ns, rel=0.03)


def test_settled_peak_matches_square_drive(record):
    # Half the tail crosses the floating tank as a square wave at the carrier
    _, times, volts = record
    values = parameters(LINEAR)
    frequency = values[("f_ghz", 13)] * 1e9
    inductance = values["tank_l_nh"] * 1e-9
    capacitance = values["tank_c_pf"] * 1e-12
    phase = np.linspace(0, 2 * np.pi, 4001)
    steady = np.zeros_like(phase)
    for n in range(1, 60, 2):
        w = 2 * np.pi * frequency * n
        impedance = 1 / (1j * w * capacitance + 1 / values["load_ohm"]
                         + 1 / (values["tank_r_ohm"] + 1j * w * inductance))
        amplitude = 4 / (math.pi * n) * 0.5 * values["tail_ma"] * 1e-3
        steady += amplitude * np.abs(impedance) * np.sin(n * phase + np.angle(impedance))
    expected = np.max(np.abs(steady))

    start = first_burst(times) + values["window_ns"]
    keep = (times > start - 0.5) & (times < start)
    assert np.max(np.abs(volts[keep])) == pytest.approx(expected, rel=0.02)
    assert 0.14 < expected < 0.17


def test_pulses_carry_the_data_sign(record):
    _, times, volts = record
    per_symbol = int(round(SYMBOL_NS / SAMPLE_NS))
    offset = int(round(1.0 / SAMPLE_NS))
    first = volts[offset:offset + per_symbol]
    signs = []
    for p in range(16):
        pulse = volts[offset + p * per_symbol:offset + (p + 1) * per_symbol]
        signs.append(np.dot(pulse, first) / np.dot(first, first))
    assert np.allclose(np.abs(signs), 1.0, atol=1e-3)
    assert min(signs) < 0 < max(signs)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def variant(tmp_path, name, change):
    lines = LINEAR.read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(change(lines)) + "\n")
    return path


BROKEN = {
    "missing_key": lambda lines: [x for x in lines if not x.startswith("tank_c_pf")],
    "missing_code": lambda lines: [x for x in lines if not x.startswith("f_ghz  31")],
    "duplicate": lambda lines: lines + ["tail_ma      7.0"],
    "unknown_key": lambda lines: lines + ["tank_q       10"],
    "zero_value": lambda lines: [x.replace("2.2", "0") if x.startswith("window_ns") else x
                                 for x in lines],
    "extra_field": lambda lines: [x + " 1" if x.startswith("load_ohm") else x for x in lines],
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_parameter_file_fails(bench, tmp_path, name):
    path = variant(tmp_path, name + ".txt", BROKEN[name])
    done = simulate(bench, f"+params={path}", "+seed=1", f"+record={tmp_path / 'r.txt'}")
    assert done.returncode != 0
    assert "code =" not in done.stdout


@pytest.mark.parametrize("path", [CASES / "model_garbled.txt", CASES / "model_missing.txt"])
def test_garbled_or_missing_file_fails(bench, tmp_path, path):
    done = simulate(bench, f"+params={path}", "+seed=1", f"+record={tmp_path / 'r.txt'}")
    assert done.returncode != 0
    assert "blep_tx_model" in done.stdout + done.stderr
    assert "code =" not in done.stdout


@pytest.mark.parametrize("drop", ["params", "seed", "record"])
def test_missing_plusarg_fails(bench, tmp_path, drop):
    given = {"params": f"+params={LINEAR}", "seed": "+seed=1",
             "record": f"+record={tmp_path / 'r.txt'}"}
    done = simulate(bench, *[value for key, value in given.items() if key != drop])
    assert done.returncode != 0
    assert "code =" not in done.stdout


def test_unwritable_record_fails(bench, tmp_path):
    done = simulate(bench, f"+params={LINEAR}", "+seed=1",
                    f"+record={tmp_path / 'no_folder' / 'r.txt'}")
    assert done.returncode != 0
