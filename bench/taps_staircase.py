#!/usr/bin/env python3
"""Prints the VOUT staircase and the strobe and clear sources of bench/taps.sp, which holds its output."""

import sys

period = float(sys.argv[1]) if len(sys.argv) > 1 else 20.0
start, edge = 20.0, 0.2
levels = [-20.0] + [float(depth) for depth in range(-20, 26)]
levels += [25.0 + 0.5 * n for n in range(1, 97)]
levels += [float(depth) for depth in range(74, 121)]
fire = start + period - 14.0
print(f"vfire firesource 0 pulse(0 {{vdd}} {fire:g}n 200p 200p 8.8n {period:g}n)")
print(f"vclear clearsource 0 pulse({{vdd}} 0 {fire + 11.0 - period:g}n 200p 200p {period - 4.2:g}n {period:g}n)")
points = [f"0 {1.40 - levels[0] / 1e3:.4f}"]
for n in range(1, len(levels)):
    when = start + n * period
    points.append(f"{when:g}n {1.40 - levels[n - 1] / 1e3:.4f} {when + edge:g}n {1.40 - levels[n] / 1e3:.4f}")
lines = [" ".join(points[index:index + 4]) for index in range(0, len(points), 4)]
print("vsense sensesource 0 pwl(" + lines[0])
for line in lines[1:]:
    print("+ " + line)
print("+ )")
print(len(levels), "levels, stop", start + len(levels) * period, "ns, fire at", fire, file=sys.stderr)
