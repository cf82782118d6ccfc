# ==============================================================================
# benchlib.py : shared steps of the cal and tx command benches
# ==============================================================================

import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from scripts import measure                # noqa: E402
from scripts.waveform import read_wrdata   # noqa: E402

RATIO        = 32
SETTLE_NS    = 2.5
STEP_BOUND   = 1.03
RING_STOP_NS = 8.0

# Two sweep runs side by side only where four or more cores are free to the bench. On two
# cores signoff already runs two benches at once, and a third and fourth simulation there
# raised cal's CPU time by 9 to 30 %.
SWEEP_RUNS = 2 if len(os.sched_getaffinity(0)) >= 4 else 1

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
setcs sourcepath = ( $sourcepath '%s' )
""" % ROOT


class BenchError(RuntimeError):
    pass


def corner():
    """Corner settings that signoff passes to a command bench."""
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
            "SIGNOFF_VDD", "SIGNOFF_IBIAS_UA")
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: %s unset" % ", ".join(missing))
    return {name[8:].lower(): os.environ[name] for name in need}


def write_deck(settings, body, name, params=None):
    """Deck = corner header, leaf netlists, the macro, fixture, then the bench body."""
    lines = ["* %s at %s" % (name, settings["corner"]),
             ".include %s" % settings["header"],
             ".include %s" % settings["netlist"],
             ".include %s/spice/blep_tx.spice" % ROOT,
             ".include %s/benches/fixture.spice" % ROOT]
    for key, value in (params or {}).items():
        lines.append(".param %s=%s" % (key, value))
    with open(os.path.join(ROOT, "benches", body)) as source:
        text = source.read().split("\n", 1)[1]
    for key, value in (params or {}).items():
        text = re.sub(r"^\.param %s=.*$" % key, "* %s set above" % key, text, flags=re.M)
    path = os.path.join(settings["dir"], name + ".sp")
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n" + text)
    return path


def run_ngspice(settings, deck, minutes=38):
    workdir = settings["dir"]
    init_path = os.path.join(workdir, ".spiceinit")
    if not os.path.isfile(init_path) or open(init_path).read() != SPICEINIT:
        with open(init_path, "w") as init:
            init.write(SPICEINIT)
    log = deck[:-3] + ".log"
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError("ngspice timed out on %s" % deck)
    text = done.stdout + done.stderr
    with open(log, "w") as out:
        out.write(text)
    errors = [line for line in text.splitlines() if re.match(r"\s*Error\b", line)]
    if done.returncode != 0 or errors:
        raise BenchError("ngspice failed on %s: %s" % (deck, (errors or ["exit %d" % done.returncode])[0]))
    return text


def points(text):
    """Rows echoed as 'point name = value name = value ...'."""
    rows = []
    for line in text.splitlines():
        if line.startswith("point "):
            pairs = re.findall(r"(\w+) = (\S*)", line)
            row = {}
            for key, value in pairs:
                try:
                    row[key] = float(value)
                except ValueError:
                    raise BenchError("unreadable value in: %s" % line)
            rows.append(row)
    return rows


# ------------------------------------------------------------------------------
# Code sweep and search
# ------------------------------------------------------------------------------

def sweep_deck(settings, codes, name, first_stop_ns, divide):
    deck = write_deck(settings, "sweep.sp", name, {"first_stop": "%.4gn" % first_stop_ns,
                                                      "settle_time": "%gn" % SETTLE_NS,
                                                      "divide": 1 if divide else 0})
    with open(deck) as source:
        text = source.read()
    loop = re.compile(r"^foreach k [\d ]+$", re.M)
    if len(loop.findall(text)) != 1:
        raise BenchError("sweep.sp has no single code loop")
    with open(deck, "w") as out:
        out.write(loop.sub("foreach k " + " ".join(str(code) for code in codes), text))
    return deck


def sweep(settings, codes=range(32), name="sweep", first_stop_ns=20.0, divide=True):
    """Each code asked, blep_tx in calibration mode: the continuous ring frequency and where
    the next code's run may stop, and with divide the frequency that blep_cal counts
    (RATIO x div's) and the ring cycles in div's first whole period once the ring has settled."""
    codes = list(codes)

    # Interleaved groups run side by side, each code stopping on the code two below it,
    # since signoff runs the corners of a fault one after another
    groups = [group for group in (codes[start::SWEEP_RUNS] for start in range(SWEEP_RUNS)) if group]
    if len(groups) == 1:
        decks = [sweep_deck(settings, codes, name, first_stop_ns, divide)]
    else:
        decks = [sweep_deck(settings, group, "%s%d" % (name, index), first_stop_ns, divide)
                 for index, group in enumerate(groups)]
    with ThreadPoolExecutor(len(decks)) as pool:
        texts = list(pool.map(lambda deck: run_ngspice(settings, deck), decks))

    vdd = float(settings["vdd"])
    result = {}
    for row in (row for text in texts for row in points(text)):
        code = int(row["code"])
        frequency = row.get("f_ghz")
        if frequency is None or not math.isfinite(frequency) or frequency <= 0:
            raise BenchError("code %d has no frequency" % code)
        result[code] = {"f_ghz": frequency, "stop_ns": row.get("stop_ns", math.nan)}
        if not divide:
            continue
        wave = read_wrdata(os.path.join(settings["dir"], "sweep_code%d.txt" % code))
        try:
            halves, edges = measure.div_periods(wave.time, wave["v(xtx.p1)"], wave["v(xtx.n1)"],
                                                wave["v(div)"], vdd / 2, SETTLE_NS * 1e-9, "both")
        except measure.MeasureError as error:
            raise BenchError("code %d: %s" % (code, error))

        # The first whole div period after the ring settled, from one edge to the next of the
        # same direction, since div's rising and falling edges come through different delays
        period = [round(halves[0] + halves[1], 2)] if len(halves) >= 2 else []

        # The frequency that blep_cal would count, over the same period
        if len(edges) >= 3:
            counted = RATIO / (edges[2] - edges[0]) / 1e9
        elif len(edges) == 2:
            counted = RATIO / 2 / (edges[1] - edges[0]) / 1e9
        else:
            counted = 0.0
        result[code].update(counted_ghz=counted, period=period)
    if sorted(result) != sorted(codes):
        raise BenchError("sweep gave codes %s, asked %s" % (sorted(result), sorted(codes)))
    return result


def divides(entry):
    """True where div's first whole period after the ring settled held RATIO ring cycles."""
    return len(entry["period"]) == 1 and abs(entry["period"][0] - RATIO) < 0.5


def write_table(settings, table, name="table.txt", what="continuous ring frequency"):
    """Table file for the search; codes not measured read 0 GHz."""
    path = os.path.join(settings["dir"], name)
    with open(path, "w") as out:
        out.write("# code  f_ghz (%s, blep_tx in calibration mode, %s)\n" % (what, settings["corner"]))
        for code in range(32):
            out.write("%2d %.5f\n" % (code, table.get(code, 0.0)))
    return path


def largest_step_pct(frequencies):
    return max(abs(high - low) / min(high, low) * 100.0
               for low, high in zip(frequencies, frequencies[1:]))


def pick_code(table_path):
    """blep_cal's search on a table: the picked code, the codes it counted in order, and cal_ok."""
    done = subprocess.run(["bash", os.path.join(ROOT, "tb", "pick_code.sh"), table_path],
                          cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"^code = (\d+)$", done.stdout, re.M)
    ok = re.search(r"^cal_ok = ([01])$", done.stdout, re.M)
    visits = [int(code) for code in re.findall(r"^visit = (\d+)$", done.stdout, re.M)]
    if done.returncode != 0 or not found or not ok or not visits:
        raise BenchError("search failed: %s" % (done.stderr.strip() or done.stdout.strip()))
    return int(found.group(1)), visits, int(ok.group(1))


def search(settings):
    """blep_cal's search on the continuous ring frequency, measuring only the codes it visits.

    Each pass runs the search on the codes measured so far and measures the first code it
    visits that has no figure yet, since every decision before that one rests on
    measured figures. The pick is final when the search visits no unmeasured code."""
    measured = {}
    for _ in range(33):
        table = {code: entry["f_ghz"] for code, entry in measured.items()}
        code, visits, cal_ok = pick_code(write_table(settings, table))
        missing = [visit for visit in visits if visit not in measured]
        if not missing:
            return code, cal_ok, measured

        # A higher code runs faster, so its crossings come before the nearest code's below.
        # Below every measured code, each code down may slow the ring by STEP_BOUND at most.
        timed = [key for key in measured if math.isfinite(measured[key]["stop_ns"])]
        below = [key for key in timed if key < missing[0]]
        above = [key for key in timed if key > missing[0]]
        if below:
            stop = measured[max(below)]["stop_ns"]
        elif above:
            nearest = min(above)
            stop = min(15.0, 0.3 + (measured[nearest]["stop_ns"] - 0.3) * STEP_BOUND ** (nearest - missing[0]))
        else:
            stop = RING_STOP_NS
        measured.update(sweep(settings, [missing[0]], "code%02d" % missing[0], stop, False))
    raise BenchError("search did not settle on measured codes")


def cpu_minutes():
    """CPU time of this bench and every simulation it waited for, user and system."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60.0


def figure(name, value, digits=4):
    print("%s = %.*g" % (name, digits, value))
    sys.stdout.flush()
