#!/usr/bin/env python3
import argparse
import re
import sys

from waveforms import MeasurementError, current_figures, print_figures, read_wrdata, release_figures


def parse_files(items):
    files = {}
    for item in items:
        code, _, path = item.partition("=")
        if not re.fullmatch(r"[01]{3}", code) or not path:
            raise MeasurementError(f"'{item}' is not CODE=PATH with a three-bit code")
        if code in files:
            raise MeasurementError(f"code {code} is given twice")
        files[code] = path
    return files


def main():
    parser = argparse.ArgumentParser(description="Prints the supply current of the monitor, one ramp file per trim code.")
    parser.add_argument("files", nargs="+", metavar="CODE=PATH", help="wrdata file of one trim code, such as 100=current_100.dat")
    parser.add_argument("--rail", default="v(rail)")
    parser.add_argument("--out", default="v(rst_n)")
    parser.add_argument("--current", default="i(vprobe)")
    # A 0 V probe with its + node on the rail side reads drawn current as positive. The supplying
    # source itself reads it as negative, so its column needs --sign -1.
    parser.add_argument("--sign", type=float, choices=[1.0, -1.0], default=1.0, help="drawn current = sign * column")
    parser.add_argument("--vdd", type=float, default=1.8)
    arguments = parser.parse_args()

    try:
        files = parse_files(arguments.files)
        peaks = {}
        for code, path in files.items():
            time, rail, out, current = read_wrdata(path, ["time", arguments.rail, arguments.out, arguments.current])
            release = release_figures(rail, out, rail)
            if "reassert_v" not in release:
                print(f"note: code {code} does not release and reassert, so its current is not measured", file=sys.stderr)
                peaks[code] = None
                continue
            figures = current_figures(time, rail, arguments.sign * current, release["trigger_v"], release["reassert_v"], arguments.vdd)
            peaks[code] = figures.get("peak_na")
            print_figures({f"{name[:-3]}_{code}_na": value for name, value in figures.items()},
                          [f"{name}_{code}_na" for name in ("peak", "above_trigger", "top")])
    except MeasurementError as error:
        sys.exit(f"current_figures: {error}")

    if all(value is not None for value in peaks.values()):
        print_figures({"peak_na": max(peaks.values())}, ["peak_na"])


if __name__ == "__main__":
    main()
