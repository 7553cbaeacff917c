#!/usr/bin/env python3
"""Turns the make sim variables CORNER, VDD and TEMP into signoff sim arguments."""

import argparse
import sys

# locked corner names, and the corner that each process name selects
CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot", "sf": "sf_cold", "fs": "fs_hot"}
VDD_RANGE = (1.62, 1.98)
TEMP_RANGE = (-40.0, 100.0)


class UsageError(ValueError):
    pass


def corner_name(name):
    if name in CORNERS.values():
        return name
    if name in CORNERS:
        return CORNERS[name]
    choices = ", ".join(list(CORNERS.values()) + [name for name in CORNERS if name not in CORNERS.values()])
    raise UsageError(f"unknown corner '{name}': use one of {choices}")


def bounded(label, text, low, high, unit):
    try:
        value = float(text)
    except ValueError:
        raise UsageError(f"{label}={text!r} is not a number: give {label} in {unit}, {low:g} to {high:g}") from None
    if not low <= value <= high:
        raise UsageError(f"{label}={value:g} is outside the range {low:g} to {high:g} {unit}")
    return value


def arguments(corner, vdd="", temp=""):
    words = ["--corner", corner_name(corner)]
    if vdd:
        words += ["--at", f"vdd={bounded('VDD', vdd, *VDD_RANGE, 'V'):g}"]
    if temp:
        words += ["--at", f"temp={bounded('TEMP', temp, *TEMP_RANGE, 'C'):g}"]
    return words


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", default="")
    parser.add_argument("--temp", default="")
    args = parser.parse_args()
    try:
        print(" ".join(arguments(args.corner.strip(), args.vdd.strip(), args.temp.strip())))
    except UsageError as error:
        print(error, file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
