# ==============================================================================
# cal.py : code sweep and calibration search on blep_tx
# ==============================================================================

import sys

from benchlib import BenchError, corner, figure, largest_step_pct, pick_code, sweep, write_table


def main():
    settings = corner()
    table = sweep(settings)
    frequencies = [table[code] for code in range(32)]
    for code, frequency in enumerate(frequencies):
        print("code %2d  %.4f GHz" % (code, frequency))

    figure("f_min_ghz", min(frequencies))
    figure("f_max_ghz", max(frequencies))
    figure("step_max_pct", largest_step_pct(frequencies))
    figure("code", pick_code(write_table(settings, table))[0], 3)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print("cal: %s" % error, file=sys.stderr)
        sys.exit(1)
