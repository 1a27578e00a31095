#!/usr/bin/env python3
# python3 tools/jitter.py FILE --start SECONDS --supply VOLTS [--signal NAME] [--prefix TEXT] [--sized-by LOG]
#
# With --sized-by, the run's log must print each noise current that the bench sized from its
# .noise runs (NOISE_CURRENTS, in nA) once, as a positive number: a noise run whose sizing
# failed runs without noise and would read the numerical floor as its jitter

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from crossings import Parser, Refused, find_crossings, number, read_columns

# fewer periods than this is a stopped output
LEAST_PERIODS = 10
STOPPED_PS = 1e6
NOISE_CURRENTS = ("feed_noise_na", "ring_noise_na")


def rising_edges(times, values, threshold, start):
    return [time for time, rising in find_crossings(times, values, threshold) if rising and time >= start]


def period_figures(edges):
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    if len(periods) < LEAST_PERIODS:
        return len(periods), 0.0, STOPPED_PS
    mean = sum(periods) / len(periods)
    spread = math.sqrt(sum((period - mean) ** 2 for period in periods) / len(periods))
    return len(periods), mean * 1e9, spread * 1e12


def require_sizing(path):
    try:
        with open(path) as channel:
            lines = channel.read().splitlines()
    except OSError as problem:
        raise Refused("cannot read %s: %s" % (path, problem.strerror))
    for name in NOISE_CURRENTS:
        found = [line.split("=", 1)[1].strip() for line in lines
                 if "=" in line and line.split("=", 1)[0].strip() == name]
        if len(found) != 1:
            raise Refused("%s prints %s %d times, not once: the noise was not sized" % (path, name, len(found)))
        value = number(found[0], "%s: %s" % (path, name))
        if value <= 0:
            raise Refused("%s: %s is %s, not positive: the noise was not sized" % (path, name, found[0]))


def main(arguments):
    parser = Parser(prog="jitter.py")
    parser.add_argument("file")
    parser.add_argument("--start", required=True)
    parser.add_argument("--supply", required=True)
    parser.add_argument("--signal")
    parser.add_argument("--prefix", default="")
    parser.add_argument("--sized-by")
    options = parser.parse_args(arguments)

    start = number(options.start, "--start")
    supply = number(options.supply, "--supply")
    if supply <= 0:
        raise Refused("--supply: %s is not positive" % options.supply)
    if options.prefix and not options.prefix.replace("_", "").isalnum():
        raise Refused("--prefix: '%s' is not a name" % options.prefix)

    if options.sized_by is not None:
        require_sizing(options.sized_by)
    times, values = read_columns(options.file, options.signal)
    count, period, jitter = period_figures(rising_edges(times, values, supply / 2, start))
    print("%speriod_jitter_ps = %.9g" % (options.prefix, jitter))
    print("%speriod_ns = %.9g" % (options.prefix, period))
    print("%speriods = %d" % (options.prefix, count))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Refused as problem:
        sys.stderr.write("jitter: %s\n" % problem)
        sys.exit(1)
