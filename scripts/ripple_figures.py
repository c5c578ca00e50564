#!/usr/bin/env python3
import argparse
import sys

from waveforms import MeasurementError, print_figures, read_wrdata, release_figures


def main():
    parser = argparse.ArgumentParser(description="Prints the output edges and release glitches of one rail ramp with ripple.")
    parser.add_argument("file", help="wrdata file with a line of names")
    parser.add_argument("--rail", default="v(rail)")
    parser.add_argument("--out", default="v(rst_n)")
    parser.add_argument("--ramp", default="v(ramp)", help="the source's ramp without ripple")
    arguments = parser.parse_args()

    try:
        rail, out, ramp = read_wrdata(arguments.file, [arguments.rail, arguments.out, arguments.ramp])
        figures = release_figures(rail, out, ramp)
    except MeasurementError as error:
        sys.exit(f"ripple_figures: {error}")

    print_figures(figures, ["edges", "glitches"])


if __name__ == "__main__":
    main()
