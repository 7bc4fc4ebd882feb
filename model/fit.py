#!/usr/bin/env python3
"""snapquad model fit"""

import argparse
import csv
import math
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
COIL_HALF_H = 50e-12        # what each tank coil half presents in the quadrature mode
BIAS_DELAY_PS = 300.0       # the start-up budget's bias share; the model bench does not measure it
LEAST_KNOTS = 4
OUTPUTS = ("ip", "qp", "in", "qn")

# Knot table columns, in the order that model/snapquad.sv reads them
COLUMNS = (["vtune_v", "f_ghz", "slope_ghz_per_v"]
           + [f"amp_{o}_v" for o in OUTPUTS]
           + [f"lag_{o}_deg" for o in OUTPUTS]
           + ["h2_amp_v", "h2_lag_deg", "growth_per_ns"])

# Figures that each transistor run must give, as the model bench writes them
NEEDED = (["role", "vtune_v", "f_ghz", "tank_amp_mv", "h2_amp_mv", "h2_lag_deg", "growth_per_ns"]
          + [f"amp_{o}_mv" for o in OUTPUTS] + [f"lag_{o}_deg" for o in OUTPUTS])


class FitError(Exception):
    """The points cannot be fitted; the message says why."""


def read_points(path):
    """Rows of the points file whose role is 'fit', as {name: float}, by VTUNE."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as e:
        raise FitError(f"{path}: cannot read: {e.strerror}") from None
    if not rows:
        raise FitError(f"{path}: no points")
    missing = [name for name in NEEDED if name not in rows[0]]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)}")
    points = []
    for line, row in enumerate(rows, start=2):
        if row["role"] not in ("fit", "check"):
            raise FitError(f"{path}, line {line}: role {row['role']!r} is neither fit nor check")
        if row["role"] != "fit":
            continue
        point = {}
        for name in NEEDED[1:]:
            try:
                point[name] = float(row[name])
            except (TypeError, ValueError):
                raise FitError(f"{path}, line {line}: {name} is {row[name]!r}") from None
            if not math.isfinite(point[name]):
                raise FitError(f"{path}, line {line}: {name} is {row[name]}")
        points.append(point)
    if len(points) < LEAST_KNOTS:
        raise FitError(f"{path}: {len(points)} fit points, at least {LEAST_KNOTS} needed")
    points.sort(key=lambda p: p["vtune_v"])
    vtune = [p["vtune_v"] for p in points]
    if any(b - a < 1e-3 for a, b in zip(vtune, vtune[1:])):
        raise FitError(f"{path}: two fit points closer than 1 mV in VTUNE")
    for p in points:
        if p["f_ghz"] <= 0 or p["tank_amp_mv"] <= 0 or p["growth_per_ns"] <= 0:
            raise FitError(f"{path}: a fit point at {p['vtune_v']} V has no oscillation "
                           f"or no growth")
    return points


def pchip_slopes(x, y):
    """Slopes of the shape-preserving piecewise cubic Hermite interpolant (Fritsch and
    Butland), so that the curve is monotone wherever the points are."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    h = np.diff(x)
    delta = np.diff(y) / h
    m = np.zeros_like(y)
    for k in range(1, x.size - 1):
        if delta[k - 1] * delta[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            m[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    m[0] = _end_slope(h[0], h[1], delta[0], delta[1])
    m[-1] = _end_slope(h[-1], h[-2], delta[-1], delta[-2])
    return m


def _end_slope(h0, h1, d0, d1):
    m = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
    if np.sign(m) != np.sign(d0):
        return 0.0
    if np.sign(d0) != np.sign(d1) and abs(m) > abs(3 * d0):
        return 3 * d0
    return m


def hermite(x, y, m, v):
    """The Hermite curve through (x, y) with slopes m, at v (clamped to the knots)."""
    v = min(max(v, x[0]), x[-1])
    k = int(np.clip(np.searchsorted(x, v, side="right") - 1, 0, len(x) - 2))
    width = x[k + 1] - x[k]
    s = (v - x[k]) / width
    return ((1 + 2 * s) * (1 - s) ** 2 * y[k] + s * (1 - s) ** 2 * width * m[k]
            + s * s * (3 - 2 * s) * y[k + 1] + s * s * (s - 1) * width * m[k + 1])


def knot_table(points):
    """The knot table, one row per fit point, in COLUMNS order."""
    vtune = np.array([p["vtune_v"] for p in points])
    freq = np.array([p["f_ghz"] for p in points])
    slopes = pchip_slopes(vtune, freq)
    columns = [vtune, freq, slopes]
    columns += [np.array([p[f"amp_{o}_mv"] for p in points]) * 1e-3 for o in OUTPUTS]
    # Unwrap the lags across the knots, so that interpolation never runs the long way round
    for o in OUTPUTS:
        lag = np.radians([p[f"lag_{o}_deg"] for p in points])
        columns.append(np.degrees(np.unwrap(lag)))
    columns.append(np.array([p["h2_amp_mv"] for p in points]) * 1e-3)
    columns.append(np.degrees(np.unwrap(np.radians([p["h2_lag_deg"] for p in points]))))
    columns.append(np.array([p["growth_per_ns"] for p in points]))
    return np.column_stack(columns)


def seed_power(points, temp_c):
    """Squared start-up seed as a share of the full swing: the tank's thermal voltage
    sqrt(kT/C) at the middle knot, with C from its frequency and the coil half."""
    p = points[len(points) // 2]
    omega = 2 * math.pi * p["f_ghz"] * 1e9
    capacitance = 1.0 / (omega * omega * COIL_HALF_H)
    noise = math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)
    return (noise / (1e-3 * p["tank_amp_mv"])) ** 2


def render(table, seed, source, temp_c):
    lines = [
        "// snapquad model parameters",
        f"// Generated by model/fit.py from {source} at {temp_c:g} C. Do not edit; rerun the fit.",
        f"// Columns: {', '.join(COLUMNS)}",
        "",
        f"localparam int KNOTS = {table.shape[0]};",
        f"localparam real BIAS_DELAY_PS = {BIAS_DELAY_PS:.6e};",
        f"localparam real SEED_POWER = {seed:.9e};",
        "",
        "function automatic real knot(input int row, input int column);",
        "  case (row * 16 + column)",
    ]
    for row, values in enumerate(table):
        for column, value in enumerate(values):
            lines.append(f"    {row * 16 + column}: knot = {value:.12e};")
    lines += [
        "    default: knot = 0.0;",
        "  endcase",
        "endfunction",
        "",
    ]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Fit the snapquad model to transistor runs.")
    parser.add_argument("points", help="CSV of the model bench's transistor runs")
    parser.add_argument("-o", "--out", required=True, help="parameter file to write")
    parser.add_argument("--temp", type=float, required=True, help="temperature of the runs, C")
    args = parser.parse_args(argv)
    try:
        points = read_points(args.points)
        table = knot_table(points)
        seed = seed_power(points, args.temp)
    except FitError as e:
        print(f"fit.py: error: {e}", file=sys.stderr)
        return 1
    with open(args.out, "w") as f:
        f.write(render(table, seed, args.points, args.temp))
    print(f"fit.py: {len(points)} knots from {table[0, 0]:.3f} to {table[-1, 0]:.3f} V, "
          f"{table[:, 1].min():.3f} to {table[:, 1].max():.3f} GHz, written to {args.out}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
