# ==============================================================================
# records.py : long model records at every sign-off corner
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from scripts import spectrum                                    # noqa: E402

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
SOURCES = ["rtl/blep_cal.sv", "model/blep_tx_model.sv", "model/blep_record_tb.sv"]
SEED    = 1
PULSES  = 1024
PERIOD  = 20
FIGURES = ["code", "cal_ok", "model_carrier_ghz"]


class RecordError(RuntimeError):
    pass


def run_corner(program, params, out, corner):
    record = os.path.join(out, corner + ".txt")
    done = subprocess.run(["vvp", "-n", program, "+params=" + params, "+seed=%d" % SEED,
                           "+pulses=%d" % PULSES, "+record=" + record,
                           "+trace=" + os.path.join(out, corner + "_trace.txt")],
                          capture_output=True, text=True)
    with open(os.path.join(out, corner + ".log"), "w") as log:
        log.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RecordError("%s: model run failed: %s" % (corner, (done.stderr or done.stdout).strip()[-400:]))

    values = {}
    for name in FIGURES + ["pulses"]:
        found = re.findall(r"^%s = (\S+)$" % name, done.stdout, re.M)
        if len(found) != 1:
            raise RecordError("%s: model run printed %d values of %s" % (corner, len(found), name))
        values[name] = float(found[0])
    if values["pulses"] != PULSES:
        raise RecordError("%s: record holds %g pulses, asked %d" % (corner, values["pulses"], PULSES))
    try:
        values.update(spectrum.measure(record, PERIOD))
    except spectrum.SpectrumError as error:
        raise RecordError("%s: %s" % (corner, error))
    return values


def main():
    parser = argparse.ArgumentParser(description="model records at every sign-off corner")
    parser.add_argument("--run", required=True, help="sign-off run folder holding spec/cal/CORNER/params.txt")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    # parameters of every corner first
    params = {corner: os.path.join(args.run, "spec", "cal", corner, "params.txt") for corner in CORNERS}
    missing = [path for path in params.values() if not os.path.isfile(path)]
    if missing:
        raise RecordError("no model parameters: %s" % ", ".join(missing))

    os.makedirs(args.out, exist_ok=True)
    program = os.path.join(args.out, "record.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", program] + [os.path.join(ROOT, path) for path in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError("model does not compile: %s" % (done.stderr or done.stdout).strip())

    rows = []
    for corner in CORNERS:
        values = run_corner(program, params[corner], args.out, corner)
        rows.append("%-10s %4d %6d %11.4f %10.4f %8.4f %7.4f %8.4f" % (
            corner, values["code"], values["cal_ok"], values["model_carrier_ghz"],
            values["centre_ghz"], values["bw10_ghz"], values["low_ghz"], values["high_ghz"]))
        print(rows[-1])
        sys.stdout.flush()

    with open(os.path.join(args.out, "records.txt"), "w") as out:
        out.write("# Model records of %d BPSK pulses at 50 Mpulse/s (seed %d), written by\n" % (PULSES, SEED))
        out.write("# scripts/records.py from the cal bench parameters in %s\n" % args.run)
        out.write("# corner  code cal_ok carrier_ghz centre_ghz bw10_ghz low_ghz high_ghz\n")
        out.write("\n".join(rows) + "\n")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print("records: %s" % error, file=sys.stderr)
        sys.exit(1)
