#!/usr/bin/env python3
# python3 blocks/clock4m/benches/noise_samples.py OUT [--model PATH] [--seed N] [--columns N] [--step SECONDS] [--stop SECONDS]

import argparse
import os
import random
import sys


def main(arguments):
    parser = argparse.ArgumentParser(prog="noise_samples.py")
    parser.add_argument("out")
    parser.add_argument("--model")
    parser.add_argument("--seed", type=int, default=17)
    parser.add_argument("--columns", type=int, default=6)
    parser.add_argument("--step", type=float, default=1e-9)
    parser.add_argument("--stop", type=float, default=17.5e-6)
    options = parser.parse_args(arguments)
    if options.columns < 1 or options.step <= 0 or options.stop <= options.step:
        parser.error("columns must be 1 or more and 0 < step < stop")

    # one fixed-seed draw per column and time step, read by ngspice's filesource
    draw = random.Random(options.seed)
    count = int(round(options.stop / options.step)) + 1
    with open(options.out, "w") as channel:
        channel.write("# unit-variance gaussian samples, seed %d, written by blocks/clock4m/benches/noise_samples.py\n"
                      % options.seed)
        for index in range(count):
            values = " ".join("%.6f" % draw.gauss(0.0, 1.0) for _ in range(options.columns))
            channel.write("%.9e %s\n" % (index * options.step, values))

    # the filesource model that reads the file, by its absolute path, for the testbench to include
    if options.model:
        zeros = " ".join(["0"] * options.columns)
        ones = " ".join(["1"] * options.columns)
        with open(options.model, "w") as channel:
            channel.write("* written by blocks/clock4m/benches/noise_samples.py\n")
            channel.write(".model noise_samples filesource (file=\"%s\" amploffset=[%s] amplscale=[%s]"
                          " timeoffset=0 timescale=1 timerelative=false amplstep=false)\n"
                          % (os.path.abspath(options.out), zeros, ones))


if __name__ == "__main__":
    main(sys.argv[1:])
