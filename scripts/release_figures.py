#!/usr/bin/env python3
import argparse
import sys

from waveforms import MeasurementError, grid_figures, lag_figures, print_figures, read_wrdata, release_figures

PRINTED = {
    "ramp": ["trigger_v", "reassert_v", "hysteresis_v", "function"],
    "ripple": ["edges", "glitches"],
    "lag": ["rise_v", "fall_v", "trigger_dc_v", "reassert_dc_v", "hysteresis_dc_v"],
    "grid": ["trigger_v", "reassert_v", "hysteresis_v", "early_v", "trigger_reference_v"],
}
SECOND_FILE = {"lag": "slow ramp", "grid": "reference ramp"}


def figures_of(path, arguments):
    rail, out, ramp = read_wrdata(path, [arguments.rail, arguments.out, arguments.ramp])
    return release_figures(rail, out, ramp)


def main():
    parser = argparse.ArgumentParser(description="Prints the release figures of one rail ramp: trigger, reassert, hysteresis "
                                                 "and function (ramp), output edges and release glitches (ripple), the "
                                                 "lag of each edge against a slow ramp of the same deck (lag), or "
                                                 "function and the trigger against the grid's slowest ramp (grid).")
    parser.add_argument("bench", choices=sorted(PRINTED))
    parser.add_argument("file", help="wrdata file with a line of names")
    parser.add_argument("slow_file", nargs="?", help="lag and grid only: the slow or reference ramp's wrdata file")
    parser.add_argument("--rail", default="v(rail)")
    parser.add_argument("--out", default="v(rst_n)")
    parser.add_argument("--ramp", default="v(ramp)", help="the source's ramp without ripple")
    arguments = parser.parse_args()
    if (arguments.bench in SECOND_FILE) != (arguments.slow_file is not None):
        parser.error("a second file is given with lag and grid, and only with them")

    try:
        figures = figures_of(arguments.file, arguments)
        if arguments.bench == "lag":
            slow = figures_of(arguments.slow_file, arguments)
            for failure in slow["failures"]:
                print(f"note: slow ramp: {failure}", file=sys.stderr)
            figures = lag_figures(figures, slow) | {"failures": figures["failures"]}
        elif arguments.bench == "grid":
            reference = figures_of(arguments.slow_file, arguments)
            # function goes out before early_v is taken, so a ramp that never releases still shows its 0
            print_figures(figures, ["function"])
            figures = figures | grid_figures(figures, reference)
    except MeasurementError as error:
        sys.exit(f"release_figures: {error}")

    print_figures(figures, PRINTED[arguments.bench])
    for failure in figures["failures"]:
        print(f"note: {failure}", file=sys.stderr)


if __name__ == "__main__":
    main()
