#!/usr/bin/env python3
import argparse
import sys

from waveforms import MeasurementError, print_figures, read_wrdata, release_figures

PRINTED = {
    "ramp": ["trigger_v", "reassert_v", "hysteresis_v", "function"],
    "ripple": ["edges", "glitches"],
}


def main():
    parser = argparse.ArgumentParser(description="Prints the release figures of one rail ramp: trigger, reassert, hysteresis "
                                                 "and function (ramp), or output edges and release glitches (ripple).")
    parser.add_argument("bench", choices=sorted(PRINTED))
    parser.add_argument("file", help="wrdata file with a line of names")
    parser.add_argument("--rail", default="v(rail)")
    parser.add_argument("--out", default="v(rst_n)")
    parser.add_argument("--ramp", default="v(ramp)", help="the source's ramp without ripple")
    arguments = parser.parse_args()

    try:
        rail, out, ramp = read_wrdata(arguments.file, [arguments.rail, arguments.out, arguments.ramp])
        figures = release_figures(rail, out, ramp)
    except MeasurementError as error:
        sys.exit(f"release_figures: {error}")

    print_figures(figures, PRINTED[arguments.bench])
    for failure in figures["failures"]:
        print(f"note: {failure}", file=sys.stderr)


if __name__ == "__main__":
    main()
