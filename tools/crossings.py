#!/usr/bin/env python3
# python3 tools/crossings.py FILE [--signal NAME] [--threshold VOLTS] [--cycles N] [--edge rise|fall]
# FILE: a header line naming time and the signals, then rows of numbers, as ngspice's wrdata
# writes with wr_vecnames and wr_singlescale

import argparse
import math
import sys


class Refused(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Refused(message)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Refused("%s: '%s' is not a number" % (where, text))
    if not math.isfinite(value):
        raise Refused("%s: '%s' is not a finite number" % (where, text))
    return value


def read_columns(path, signal):
    try:
        with open(path) as channel:
            lines = channel.read().splitlines()
    except OSError as problem:
        raise Refused("cannot read %s: %s" % (path, problem.strerror))

    # header; blank lines and lines that start with '#' (a file's note on where it came from)
    # are skipped
    numbered = [(index + 1, line.split()) for index, line in enumerate(lines)
                if line.strip() and not line.lstrip().startswith("#")]
    if not numbered:
        raise Refused("%s: no header line" % path)
    line_number, names = numbered[0]
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise Refused("%s: no header line (line %d holds a number)" % (path, line_number))
    if len(names) < 2:
        raise Refused("%s: the header names no signal after %s" % (path, names[0]))
    if signal is None:
        column = 1
    elif signal in names[1:]:
        column = names.index(signal, 1)
    else:
        raise Refused("%s: no signal %s among %s" % (path, signal, " ".join(names[1:])))

    # rows
    times = []
    values = []
    for line_number, fields in numbered[1:]:
        where = "%s: line %d" % (path, line_number)
        if len(fields) != len(names):
            raise Refused("%s: %d values for %d columns" % (where, len(fields), len(names)))
        row = [number(field, where) for field in fields]
        if times and row[0] <= times[-1]:
            raise Refused("%s: time %s does not increase" % (where, fields[0]))
        times.append(row[0])
        values.append(row[column])
    if not times:
        raise Refused("%s: no data rows" % path)
    return times, values


# interpolated crossings as (time, rising), where at or above the threshold is high
def find_crossings(times, values, threshold):
    crossings = []
    for k in range(1, len(times)):
        before = values[k - 1] >= threshold
        after = values[k] >= threshold
        if before == after:
            continue
        share = (threshold - values[k - 1]) / (values[k] - values[k - 1])
        crossings.append((times[k - 1] + share * (times[k] - times[k - 1]), after))
    return crossings


def measure(crossings, cycles, rising):
    edges = [index for index, crossing in enumerate(crossings) if crossing[1] == rising]
    if len(edges) < cycles + 1:
        return len(edges), 0.0, 0.0
    first = edges[-cycles - 1]
    last = edges[-1]
    start = crossings[first][0]
    span = crossings[last][0] - start

    # high time over the window
    high = 0.0
    for index in range(first, last):
        time, kind = crossings[index]
        if kind:
            high += crossings[index + 1][0] - time
    return len(edges), cycles / span / 1e6, 100.0 * high / span


def main(arguments):
    parser = Parser(prog="crossings.py")
    parser.add_argument("file")
    parser.add_argument("--signal")
    parser.add_argument("--threshold", default="0.6")
    parser.add_argument("--cycles", default="8")
    parser.add_argument("--edge", default="rise", choices=["rise", "fall"])
    options = parser.parse_args(arguments)

    threshold = number(options.threshold, "--threshold")
    try:
        cycles = int(options.cycles)
    except ValueError:
        raise Refused("--cycles: '%s' is not a whole number" % options.cycles)
    if cycles <= 0:
        raise Refused("--cycles: %d is not positive" % cycles)

    times, values = read_columns(options.file, options.signal)
    crossings = find_crossings(times, values, threshold)
    count, frequency, duty = measure(crossings, cycles, options.edge == "rise")
    print("crossings = %d" % count)
    print("freq_mhz = %.9g" % frequency)
    print("duty_pct = %.9g" % duty)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Refused as problem:
        sys.stderr.write("crossings: %s\n" % problem)
        sys.exit(1)
