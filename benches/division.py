# ==============================================================================
# division.py : prescaler division at every code of blep_tx
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benchlib import BenchError, corner, cpu_minutes, divides, figure, sweep


def main():
    settings = corner()
    swept = sweep(settings, range(32), "division")
    for code in range(32):
        print("code %2d  %.4f GHz  counted %.4f GHz  ring cycles in a div period %s"
              % (code, swept[code]["f_ghz"], swept[code]["counted_ghz"], swept[code]["period"]))

    missed = [code for code in range(32) if not divides(swept[code])]
    if missed:
        print("codes that do not divide by 32: %s" % " ".join(str(code) for code in missed))
    figure("miscount_codes", len(missed), 3)
    figure("cpu_min", cpu_minutes(), 3)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print("division: %s" % error, file=sys.stderr)
        sys.exit(1)
