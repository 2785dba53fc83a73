#!/usr/bin/env python3
"""Prints the VOUT, strobe and clear sources of bench/taps.sp (staircase) or bench/taps_ramp.sp (ramp), which hold its output."""

import sys

VREF = 1.40
START = 20.0
EDGE = 0.2
REPEAT = 20.0
IDLE = 1000.0
STAIRCASE = [float(depth) for depth in range(21, 78)]
RAMP = [28.0 + 0.5 * n for n in range(85)]
SLOPES = [2.5, 15.0]


def volts(depth):
    return f"{VREF - depth / 1e3:.5f}"


def pulses(fires):
    """fire high for 8.8 ns from each time, qclr high from 7 to 11 ns after it and at the start"""
    fire = ["0 0"]
    clear = ["0 {vdd}", "5n {vdd}", f"{5 + EDGE:g}n 0"]
    for when in fires:
        fire += [f"{when:g}n 0", f"{when + EDGE:g}n {{vdd}}", f"{when + 8.8:g}n {{vdd}}", f"{when + 8.8 + EDGE:g}n 0"]
        clear += [f"{when + 7:g}n 0", f"{when + 7 + EDGE:g}n {{vdd}}", f"{when + 11:g}n {{vdd}}", f"{when + 11 + EDGE:g}n 0"]
    return fire, clear


def staircase():
    """each level: an idle of IDLE ns, one strobe, and a second strobe REPEAT ns later at the same level"""
    points = [f"0 {volts(STAIRCASE[0])}"]
    fires = []
    slot = IDLE + 2 * REPEAT
    for n, depth in enumerate(STAIRCASE):
        begin = START + n * slot
        if n:
            points += [f"{begin:g}n {volts(STAIRCASE[n - 1])}", f"{begin + EDGE:g}n {volts(depth)}"]
        fires += [begin + IDLE, begin + IDLE + REPEAT]
    return points, fires, START + len(STAIRCASE) * slot


def ramp():
    """one strobe every REPEAT ns, VOUT falling through each level 1 ns after the fire edge, near the strobe;
    the first level of each ramp is strobed twice, so every level read follows a strobe 20 ns before it"""
    points = [f"0 {volts(RAMP[0] - 3 * SLOPES[0])}"]
    fires = []
    when = START
    for slope in SLOPES:
        for depth in RAMP[:1] + RAMP:
            crossing = when + 1.0
            points += [f"{crossing - 3:g}n {volts(depth - 3 * slope)}", f"{crossing + 3:g}n {volts(depth + 3 * slope)}",
                       f"{when + 10:g}n {volts(depth + 3 * slope)}"]
            fires.append(when)
            when += REPEAT
    return points, fires, when


def source(name, nodes, points):
    lines = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
    text = [f"{name} {nodes} pwl({lines[0]}"] + ["+ " + line for line in lines[1:]] + ["+ )"]
    return "\n".join(text)


def main(argv):
    kind = argv[1] if len(argv) > 1 else "staircase"
    points, fires, stop = staircase() if kind == "staircase" else ramp()
    fire, clear = pulses(fires)
    print(source("vfire", "firesource 0", fire))
    print(source("vclear", "clearsource 0", clear))
    print(source("vsense", "sensesource 0", points))
    print(f"{len(fires)} strobes, stop {stop:g} ns", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv)
