#!/usr/bin/env python3
import argparse
import sys

from waveforms import MeasurementError, lag_figures, print_figures, read_wrdata, release_figures

PRINTED = {
    "ramp": ["trigger_v", "reassert_v", "hysteresis_v", "function"],
    "ripple": ["edges", "glitches"],
    "lag": ["rise_v", "fall_v", "trigger_dc_v", "reassert_dc_v", "hysteresis_dc_v"],
}


def figures_of(path, arguments):
    rail, out, ramp = read_wrdata(path, [arguments.rail, arguments.out, arguments.ramp])
    return release_figures(rail, out, ramp)


def main():
    parser = argparse.ArgumentParser(description="Prints the release figures of one rail ramp: trigger, reassert, hysteresis "
                                                 "and function (ramp), output edges and release glitches (ripple), or the "
                                                 "lag of each edge against a slow ramp of the same deck (lag).")
    parser.add_argument("bench", choices=sorted(PRINTED))
    parser.add_argument("file", help="wrdata file with a line of names")
    parser.add_argument("slow_file", nargs="?", help="lag only: the slow ramp's wrdata file")
    parser.add_argument("--rail", default="v(rail)")
    parser.add_argument("--out", default="v(rst_n)")
    parser.add_argument("--ramp", default="v(ramp)", help="the source's ramp without ripple")
    arguments = parser.parse_args()
    if (arguments.bench == "lag") != (arguments.slow_file is not None):
        parser.error("the slow ramp's file is given with lag, and only with lag")

    try:
        figures = figures_of(arguments.file, arguments)
        if arguments.bench == "lag":
            slow = figures_of(arguments.slow_file, arguments)
            for failure in slow["failures"]:
                print(f"note: slow ramp: {failure}", file=sys.stderr)
            figures = lag_figures(figures, slow) | {"failures": figures["failures"]}
    except MeasurementError as error:
        sys.exit(f"release_figures: {error}")

    print_figures(figures, PRINTED[arguments.bench])
    for failure in figures["failures"]:
        print(f"note: {failure}", file=sys.stderr)


if __name__ == "__main__":
    main()
