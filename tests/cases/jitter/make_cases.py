# writes the waveform cases of tests/jitter.test: python3 tests/cases/jitter/make_cases.py
import os

folder = os.path.dirname(os.path.abspath(__file__))
seed = [12345]


def draw():
    seed[0] = (seed[0] * 1103515245 + 12345) % 2147483648
    return seed[0] / 2147483648.0


def write(name, edges, stop, period=250e-9):
    rows = ["# written by tests/cases/jitter/make_cases.py", "time v(clk)", "%.12e %.12f" % (0.0, 0.0)]
    ramp = 5e-9
    slope = 1.2 / (2 * ramp)
    for edge in edges:
        before = 0.5e-9 + 4e-9 * draw()
        after = 0.5e-9 + 4e-9 * draw()
        fall = edge + period / 2
        for time, value in ((edge - ramp, 0.0), (edge - before, 0.6 - slope * before),
                            (edge + after, 0.6 + slope * after), (edge + ramp, 1.2),
                            (fall - ramp, 1.2), (fall + ramp, 0.0)):
            rows.append("%.12e %.12f" % (time, value))
    rows.append("%.12e %.12f" % (stop, 0.0))
    with open(os.path.join(folder, name), "w") as channel:
        channel.write("\n".join(rows) + "\n")


def edges_of(periods, first=100e-9):
    edges = [first]
    for period in periods:
        edges.append(edges[-1] + period)
    return edges


T = 250e-9
write("periodic.txt", edges_of([T] * 40), 10.5e-6)
write("ten_periods.txt", edges_of([T] * 10), 3e-6)
write("nine_periods.txt", edges_of([T] * 9), 3e-6)
write("stopped.txt", edges_of([T] * 5), 10e-6)
write("alternate_50ps.txt", edges_of([T + 50e-12, T - 50e-12] * 20), 10.5e-6)
write("alternate_100ps.txt", edges_of([T + 100e-12, T - 100e-12] * 20), 10.5e-6)
calm = [T + 20e-12, T - 20e-12] * 10
rough = [T + 80e-12, T - 80e-12] * 10
write("calm_then_rough.txt", edges_of(calm + rough), 10.5e-6)
write("rough_then_calm.txt", edges_of(rough + calm), 10.5e-6)
