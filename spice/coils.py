#!/usr/bin/env python3
# Tank coil inductances

"""Partial-inductance (Greenhouse) calculation of snapquad's two tank coils.

Each pair's coil is a two-turn symmetric square spiral on TopMetal2 with interleaved
turns and its centre tap on the star node P. The script sizes the spiral so that each
half presents HALF_TARGET in the quadrature mode, then writes the self and mutual
inductances of the four halves into spice/coils.spice.

Usage: python3 spice/coils.py [--check]
"""

import math
import sys
from pathlib import Path

MU0_4PI = 1e-7                       # H/m

# planned geometry, um
WIDTH = 2.0                          # TopMetal2 line width, the rule minimum: narrower lines couple the halves more
SPACE = 2.0                          # turn-to-turn gap, the rule minimum
THICKNESS = 3.0                      # TopMetal2
PORT_GAP = 6.0                       # opening at the ports and the crossover
CORE_SPAN = 60.0                     # drawn core between the two coils' port sides
LEAD = 8.0                           # port and tap leads into the core

HALF_TARGET = 50e-12                 # each half in the quadrature mode
F_Q = 80e9
Q_COIL = 12.0

OUTPUT = Path(__file__).with_name("coils.spice")


def bar_self(length, width, thickness):
    """Self inductance of a straight rectangular bar, Greenhouse's form of Grover's."""
    l, wt = length * 1e-6, (width + thickness) * 1e-6
    return 2 * MU0_4PI * l * (math.log(2 * l / wt) + 0.50049 + wt / (3 * l))


def _f(u, d):
    return u * math.asinh(u / d) - math.hypot(u, d)


def parallel_mutual(a1, a2, b1, b2, d):
    """Mutual inductance of two parallel filaments along one axis, spans [a1, a2], [b1, b2]."""
    d = max(d, 1e-3)
    s = _f(a2 - b1, d) - _f(a2 - b2, d) - _f(a1 - b1, d) + _f(a1 - b2, d)
    return MU0_4PI * s * 1e-6


class Segment:
    def __init__(self, start, end, half):
        self.start, self.end, self.half = start, end, half

    @property
    def axis(self):
        return 0 if self.start[1] == self.end[1] else 1

    @property
    def length(self):
        return abs(self.end[0] - self.start[0]) + abs(self.end[1] - self.start[1])


def mutual(s, t):
    if s.axis != t.axis:
        return 0.0
    k, o = s.axis, 1 - s.axis
    sign_s = 1 if s.end[k] > s.start[k] else -1
    sign_t = 1 if t.end[k] > t.start[k] else -1
    a1, a2 = sorted((s.start[k], s.end[k]))
    b1, b2 = sorted((t.start[k], t.end[k]))
    distance = abs(s.start[o] - t.start[o])
    return sign_s * sign_t * parallel_mutual(a1, a2, b1, b2, distance)


def polyline(points, half):
    return [Segment(points[i], points[i + 1], half) for i in range(len(points) - 1)]


def spiral(outer):
    """Segments of one coil, centred on the origin, ports on the +x side.

    Half 0 runs from its port round the outer turn's upper half, crosses under half 1
    to the inner turn's lower half and ends at the tap; half 1 is its mirror image. Currents are referred from
    each port towards the tap.
    """
    a0 = outer / 2 - WIDTH / 2
    a1 = a0 - WIDTH - SPACE
    g = PORT_GAP / 2
    mid = (a0 + a1) / 2
    half0 = [(a0 + LEAD, g), (a0, g), (a0, a0), (-a0, a0), (-a0, g),
             (-mid, g), (-mid, -g), (-a1, -g), (-a1, -a1), (a1, -a1), (a1, 0.0)]
    half1 = [(x, -y) for x, y in half0]
    tap = [(a1, 0.0), (a1 + LEAD, 0.0)]
    return polyline(half0, 0) + polyline(half1, 1), tap


def place(segments, dx, mirror):
    out = []
    for s in segments:
        f = (lambda p: (-p[0] + dx, p[1])) if mirror else (lambda p: (p[0] + dx, p[1]))
        out.append(Segment(f(s.start), f(s.end), s.half))
    return out


def inductance_matrix(halves):
    n = len(halves)
    matrix = [[0.0] * n for _ in range(n)]
    for i in range(n):
        for j in range(n):
            total = 0.0
            for s in halves[i]:
                for t in halves[j]:
                    if s is t:
                        total += bar_self(s.length, WIDTH, THICKNESS)
                    else:
                        total += mutual(s, t)
            matrix[i][j] = total
    return matrix


def coil_pair(outer):
    """The two coils facing each other across the core: I on the left, Q on the right."""
    segments, _ = spiral(outer)
    offset = outer / 2 + LEAD + CORE_SPAN / 2
    coil_i = place(segments, -offset, mirror=False)
    coil_q = place(segments, offset, mirror=True)
    halves = []
    for coil in (coil_i, coil_q):
        for h in (0, 1):
            halves.append([s for s in coil if s.half == h])
    return inductance_matrix(halves)


def size_outer():
    low, high = 10.0, 200.0
    for _ in range(60):
        mid = (low + high) / 2
        m = coil_pair(mid)
        presented = m[0][0] - m[0][1]
        if presented > HALF_TARGET:
            high = mid
        else:
            low = mid
    return (low + high) / 2


def main(argv):
    print("coils.py: sizing the spiral for 50 pH a half in the quadrature mode")
    outer = size_outer()
    m = coil_pair(outer)
    names = ["ip", "in", "qp", "qn"]
    self_l = m[0][0]
    k_pair = m[0][1] / self_l
    k_iq = {f"{names[i]}_{names[j]}": m[i][j] / self_l for i in (0, 1) for j in (2, 3)}
    r_series = 2 * math.pi * F_Q * HALF_TARGET / Q_COIL
    print(f"coils.py: outer side {outer:.2f} um, half self {self_l * 1e12:.2f} pH")
    print(f"coils.py: within-pair k {k_pair:.4f}, quadrature mode {self_l * (1 - k_pair) * 1e12:.2f} pH"
          f" a half, pair common mode {self_l * (1 + k_pair) * 1e12:.2f} pH a half")
    for key, k in k_iq.items():
        print(f"coils.py: I-to-Q k {key} {k:+.5f}")

    lines = [
        "* snapquad tank coil coefficients",
        "* Generated by spice/coils.py from the planned coil geometry; edit that script and rerun it.",
        f"* Two-turn interleaved square spirals on TopMetal2, {outer:.1f} um outer side,"
        f" {WIDTH:g} um lines, {SPACE:g} um gaps.",
        "* Currents are referred from each port towards the tap.",
        f".param coil_l_half={self_l * 1e12:.3f}p coil_r_half={r_series:.3f}",
        f".param coil_k_pair={k_pair:.4f}",
    ]
    for i, j in ((0, 2), (0, 3), (1, 2), (1, 3)):
        lines.append(f".param coil_k_{names[i]}_{names[j]}={m[i][j] / self_l:.5f}")
    text = "\n".join(lines) + "\n"

    if "--check" in argv:
        if not OUTPUT.exists() or OUTPUT.read_text() != text:
            print(f"coils.py: {OUTPUT} is not current; run python3 spice/coils.py", file=sys.stderr)
            return 1
        print(f"coils.py: {OUTPUT} is current")
        return 0
    OUTPUT.write_text(text)
    print(f"coils.py: wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
