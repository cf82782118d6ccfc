# ==============================================================================
# cal.py : code sweep, calibration search and model record on blep_tx
# ==============================================================================

import math
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benchlib import (RATIO, RING_STOP_NS, ROOT, BenchError, corner, cpu_minutes, figure, largest_step_pct,
                      pick_code, points, run_ngspice, sweep, write_deck, write_table)
from scripts import measure
from scripts.waveform import read_wrdata

PERIODS     = 5
START_HALFS = 8
SETTLE      = 2e-9
LOAD_OHM    = 50.0
SEED        = 1
PULSES      = 64
SYMBOL_NS   = 20


def timed(label, step, *args):
    began = time.time()
    result = step(*args)
    print("run %s: %.0f s" % (label, time.time() - began))
    sys.stdout.flush()
    return result


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

def periods(settings, code, table_ghz, name):
    """Ring start and frequency over PERIODS div periods, blep_tx in calibration mode."""
    stop = 0.5e-9 + SETTLE + (PERIODS + 0.75) * RATIO / (table_ghz * 1e9)
    deck = write_deck(settings, "periods.sp", name, {"code": code, "stop": "%.4gn" % (stop * 1e9)})
    run_ngspice(settings, deck)
    os.replace(os.path.join(settings["dir"], "periods.txt"), os.path.join(settings["dir"], name + ".txt"))
    return ring_start(read_wrdata(os.path.join(settings["dir"], name + ".txt")), float(settings["vdd"]), name)


def ring_start(wave, vdd, name):
    """Half periods in ns after ring enable, and the frequency in GHz over PERIODS div periods."""
    t = wave.time
    enable = measure.crossings(t, wave["v(xtx.ring_en)"], vdd / 2, "rise")
    if len(enable) != 1:
        raise BenchError("%s: ring_en rose %d times, expected once" % (name, len(enable)))
    ring = measure.crossings(t, wave["v(xtx.p2)"] - wave["v(xtx.n2)"])
    ring = ring[ring > enable[0]]
    if len(ring) < START_HALFS:
        raise BenchError("%s: %d ring crossings after enable" % (name, len(ring)))
    start = [(ring[0] - enable[0]) * 1e9] + list((ring[1:START_HALFS] - ring[:START_HALFS - 1]) * 1e9)

    # Either direction may come first, so n periods span 2n crossings. A
    # prescaler that does not divide by 32 leaves the frequency unmeasured, and
    # the sweep's figures still stand.
    edges = measure.crossings(t, wave["v(div)"], vdd / 2)
    edges = edges[edges > enable[0] + SETTLE]
    if len(edges) < 2 * PERIODS + 1:
        print("%s: %d div edges after the ring settled, need %d" % (name, len(edges), 2 * PERIODS + 1))
        return None, start
    first, last = edges[0], edges[2 * PERIODS]
    halves = int(((ring >= first) & (ring < last)).sum())
    if abs(halves - 2 * RATIO * PERIODS) > 1:
        print("%s: %d ring half periods in %d div periods, expected %d"
              % (name, halves, PERIODS, 2 * RATIO * PERIODS))
        return None, start
    return RATIO * PERIODS / ((last - first) * 1e9), start


def window(settings, code):
    """Length of win after one sym edge, blep_tx in burst mode."""
    deck = write_deck(settings, "burst.sp", "burst", {"code": code})
    run_ngspice(settings, deck)
    wave = read_wrdata(os.path.join(settings["dir"], "burst.txt"))
    vdd = float(settings["vdd"])
    t = wave.time
    sym = measure.crossings(t, wave["v(sym)"], vdd / 2, "rise")
    opens = measure.crossings(t, wave["v(xtx.win)"], vdd / 2, "rise")
    closes = measure.crossings(t, wave["v(xtx.win)"], vdd / 2, "fall")
    if len(sym) != 1 or len(opens) != 1 or len(closes) != 1 or not sym[0] < opens[0] < closes[0]:
        raise BenchError("burst: %d sym edges, win opened %d and closed %d times"
                         % (len(sym), len(opens), len(closes)))
    return (closes[0] - opens[0]) * 1e9


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not found:
        raise BenchError("'%s' is not a SPICE number" % text)
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def coils(settings):
    """Inductance and series loss of the shaper's two coils, from the netlist."""
    with open(settings["netlist"]) as source:
        text = source.read()
    found = re.search(r"^\.subckt shaper .*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise BenchError("no shaper in %s" % settings["netlist"])
    parts = {"l": [], "r": []}
    for line in found.group(0).splitlines():
        fields = line.split()
        if not fields or fields[0][0].lower() not in parts:
            continue
        if len(fields) < 4 or any(field.lower() not in ("m=1",) for field in fields[4:]):
            raise BenchError("shaper line not read: %s" % line)
        parts[fields[0][0].lower()].append(spice_number(fields[3]))
    if len(parts["l"]) != 2 or len(parts["r"]) != 2:
        raise BenchError("shaper has %d coils and %d resistors, expected 2 each"
                         % (len(parts["l"]), len(parts["r"])))
    return sum(parts["l"]), sum(parts["r"])


def tank(settings, inductance, resistance):
    """Tail current, then the shaper's and the driver's capacitance at 4 GHz."""
    deck = write_deck(settings, "tank.sp", "tank")
    rows = points(run_ngspice(settings, deck))
    merged = {key: value for row in rows for key, value in row.items()}
    need = ("tail_ma", "freq_hz", "driven_re", "driven_im", "bare_re", "bare_im")
    missing = [key for key in need if key not in merged or not math.isfinite(merged[key])]
    if missing:
        raise BenchError("tank: no %s" % ", ".join(missing))
    omega = 2 * math.pi * merged["freq_hz"]
    bare = 1 / complex(merged["bare_re"], merged["bare_im"])
    driven = 1 / complex(merged["driven_re"], merged["driven_im"])
    capacitor = bare - 1 / LOAD_OHM - 1 / complex(resistance, omega * inductance)
    driver = driven - bare
    return {"tail_ma": merged["tail_ma"], "shaper_c_pf": capacitor.imag / omega * 1e12,
            "driver_c_pf": driver.imag / omega * 1e12,
            "driver_r_ohm": 1 / driver.real if driver.real > 0 else math.inf}


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def write_params(settings, table, code, start, values):
    path = os.path.join(settings["dir"], "params.txt")
    with open(path, "w") as out:
        out.write("# blep_tx at %s, from this bench's transistor runs\n" % settings["corner"])
        for key in range(32):
            out.write("f_ghz      %2d %.6f\n" % (key, table[key]))
        out.write("start_code %d\n" % code)
        for index, half in enumerate(start):
            out.write("start_ns   %2d %.6f\n" % (index, half))
        for key in ("window_ns", "tank_l_nh", "tank_c_pf", "tank_r_ohm", "load_ohm", "tail_ma"):
            out.write("%-10s %.6g\n" % (key, values[key]))
    return path


def model_record(settings, params):
    """blep_cal around the model: calibration, then the pulse record and its figures."""
    workdir = settings["dir"]
    program = os.path.join(workdir, "record.vvp")
    sources = [os.path.join(ROOT, path) for path in
               ("rtl/blep_cal.sv", "model/blep_tx_model.sv", "model/blep_record_tb.sv")]
    missing = [path for path in sources if not os.path.isfile(path)]
    if missing:
        raise BenchError("no %s" % ", ".join(missing))
    done = subprocess.run(["iverilog", "-g2012", "-o", program] + sources,
                          cwd=workdir, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError("model does not compile: %s" % (done.stderr.strip() or done.stdout.strip()))

    record = os.path.join(workdir, "record.txt")
    done = subprocess.run(["vvp", "-n", program, "+params=" + params, "+seed=%d" % SEED,
                           "+pulses=%d" % PULSES, "+record=" + record,
                           "+trace=" + os.path.join(workdir, "trace.txt")],
                          cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, "record.log"), "w") as out:
        out.write(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^(FATAL|ERROR)", done.stdout + done.stderr, re.M):
        raise BenchError("model run failed: %s" % (done.stderr.strip() or done.stdout.strip())[-400:])

    values = {}
    for key in ("code", "cal_ok", "cal_time_us", "model_freq_ghz", "model_carrier_ghz", "pulses"):
        found = re.findall(r"^%s = (\S+)$" % key, done.stdout, re.M)
        if len(found) != 1:
            raise BenchError("model run printed %d values of %s" % (len(found), key))
        try:
            values[key] = float(found[0])
        except ValueError:
            raise BenchError("model run printed %s = %s" % (key, found[0]))
        if not math.isfinite(values[key]):
            raise BenchError("model run printed %s = %s" % (key, found[0]))
    if values["pulses"] != PULSES:
        raise BenchError("model record holds %g pulses, asked %d" % (values["pulses"], PULSES))
    return values, record


def spectrum(record):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "spectrum.py"), record,
                           "--period-ns", str(SYMBOL_NS)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(done.stderr.strip() or "spectrum failed")
    values = {}
    for key in ("centre_ghz", "bw10_ghz", "low_ghz", "high_ghz"):
        found = re.findall(r"^%s = (\S+)$" % key, done.stdout, re.M)
        if len(found) != 1:
            raise BenchError("spectrum printed %d values of %s" % (len(found), key))
        values[key] = float(found[0])
        if not math.isfinite(values[key]):
            raise BenchError("spectrum printed %s = %s" % (key, found[0]))
    return values


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    settings = corner()

    # ring frequency at every code, then blep_cal's search on that table
    swept = timed("sweep", sweep, settings, range(32), "sweep", RING_STOP_NS, False)
    table = {code: swept[code]["f_ghz"] for code in range(32)}
    for code in range(32):
        print("code %2d  %.4f GHz" % (code, table[code]))
    frequencies = [table[code] for code in range(32)]

    figure("f_min_ghz", min(frequencies))
    figure("f_max_ghz", max(frequencies))
    figure("step_max_pct", largest_step_pct(frequencies))
    code, _, cal_ok = pick_code(write_table(settings, table))
    figure("code", code, 3)
    figure("search_cal_ok", cal_ok, 3)

    # transistor runs for the model
    search_freq, start = timed("periods", periods, settings, code, table[code], "periods%02d" % code)
    print("start: %s ns at code %d" % (" ".join("%.4f" % half for half in start), code))
    values = {"window_ns": timed("burst", window, settings, code)}
    values["tank_l_nh"], values["tank_r_ohm"] = coils(settings)
    values["tank_l_nh"] *= 1e9
    values.update(timed("tank", tank, settings, values["tank_l_nh"] * 1e-9, values["tank_r_ohm"]))
    values["tank_c_pf"] = values["shaper_c_pf"] + values["driver_c_pf"]
    values["load_ohm"] = LOAD_OHM
    for key in ("window_ns", "tank_l_nh", "tank_c_pf", "tank_r_ohm", "tail_ma"):
        if not math.isfinite(values[key]) or values[key] <= 0:
            raise BenchError("%s = %g is no model parameter" % (key, values[key]))

    # model
    params = write_params(settings, table, code, start, values)
    model, record = timed("model", model_record, settings, params)
    band = timed("spectrum", spectrum, record)

    # The model's own search may land on a neighbour; compare where it landed
    model_code = int(model["code"])
    if model_code == code:
        pick_freq = search_freq
    else:
        pick_freq, _ = timed("periods", periods, settings, model_code, table[model_code],
                             "periods%02d" % model_code)

    figure("model_centre_ghz", band["centre_ghz"], 5)
    figure("model_bw10_ghz", band["bw10_ghz"], 5)
    figure("model_low_ghz", band["low_ghz"], 5)
    figure("model_high_ghz", band["high_ghz"], 5)
    if pick_freq is None:
        print("model_error_pct: not measured, div does not count 32 ring cycles a period at code %d"
              % model_code)
    else:
        figure("model_error_pct", abs(model["model_freq_ghz"] - pick_freq) / pick_freq * 100)
        figure("pick_freq_ghz", pick_freq, 6)
    figure("model_code", model_code, 3)
    figure("cal_ok", model["cal_ok"], 3)
    figure("cal_time_us", model["cal_time_us"])
    figure("model_freq_ghz", model["model_freq_ghz"], 6)
    if search_freq is not None:
        figure("search_freq_ghz", search_freq, 6)
    figure("model_carrier_ghz", model["model_carrier_ghz"], 5)
    for key in ("window_ns", "tail_ma", "tank_l_nh", "tank_r_ohm", "tank_c_pf", "shaper_c_pf",
                "driver_c_pf", "driver_r_ohm"):
        figure(key, values[key])
    figure("cpu_min", cpu_minutes(), 3)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print("cal: %s" % error, file=sys.stderr)
        sys.exit(1)
