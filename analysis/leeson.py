#!/usr/bin/env python3
"""Leeson phase-noise estimate."""

import argparse
import math
import re
import sys


# L(df) = 10 log10( (S_i R_p^2 / A^2) * (f0 / (2 Q df))^2 )  dBc/Hz
# S_i R_p^2 is the noise voltage density on a tank of parallel resistance R_p. Half of it is
# phase noise, and against the carrier's A^2 / 2 that gives S_i R_p^2 / A^2, which is Leeson's
# 2 F k T / P for thermal noise alone. The tank's (f0 / (2 Q df))^2 holds only inside its half
# bandwidth, so larger offsets are refused. There is no flicker corner and no floor, so the
# figure is an estimate and is reported as one.
def leeson_dbc(f0, q, rp, amp, s_i, df):
    """L(df) in dBc/Hz from the formula in the module's docstring."""
    return 10.0 * math.log10((s_i * rp ** 2 / amp ** 2) * (f0 / (2.0 * q * df)) ** 2)


def figure_name(df):
    """pn_10m_dbc for 10 MHz, pn_100k_dbc for 100 kHz, pn_1g_dbc for 1 GHz."""
    for scale, suffix in ((1e9, "g"), (1e6, "m"), (1e3, "k"), (1.0, "")):
        n = df / scale
        if n >= 1.0 and abs(n - round(n)) < 1e-9 * n:
            return f"pn_{int(round(n))}{suffix}_dbc"
    return f"pn_{df:g}hz_dbc".replace(".", "p")


LOG_NAMES = {"f0": "f0_hz", "q": "q_tank", "rp": "rp_tank", "amp": "amp_tank", "inoise": "inoise_tank"}


def values_from_log(path):
    """The last 'name = value' line of each of LOG_NAMES in a deck's log."""
    pattern = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
    wanted = {log: option for option, log in LOG_NAMES.items()}
    found = {}
    try:
        with open(path, encoding="latin-1") as f:
            for match in filter(None, map(pattern.match, f)):
                if match.group(1).lower() in wanted:
                    found[wanted[match.group(1).lower()]] = match.group(2)
    except OSError as e:
        raise ValueError(f"{path}: cannot read: {e.strerror}") from None
    values = {}
    for option, text in found.items():
        try:
            values[option] = float(text)
        except ValueError:
            raise ValueError(f"{path}: unparseable {LOG_NAMES[option]} value {text!r}") from None
    return values


def main(argv):
    ap = argparse.ArgumentParser(prog="leeson.py", description="Leeson phase-noise estimate.")
    ap.add_argument("--f0", type=float, help="carrier frequency, Hz")
    ap.add_argument("--q", type=float, help="loaded tank Q")
    ap.add_argument("--rp", type=float, help="tank parallel resistance, ohm")
    ap.add_argument("--power", type=float, help="carrier power in the tank, W")
    ap.add_argument("--amp", type=float, help="tank voltage amplitude, V")
    ap.add_argument("--inoise", type=float, help="noise current density at the tank, A^2/Hz")
    ap.add_argument("--from-log", metavar="LOG",
                    help="ngspice log whose f0_hz, q_tank, rp_tank, amp_tank and inoise_tank "
                         "lines give what the options leave out")
    ap.add_argument("--offset", type=float, default=10e6, help="offset, Hz (default 10 MHz)")
    args = ap.parse_args(argv)

    try:
        named = {option: getattr(args, option) for option in ("f0", "q", "rp", "amp", "power", "inoise")}
        if args.power is not None and args.amp is not None:
            raise ValueError("give --power or --amp, not both")
        if args.from_log is not None:
            for option, value in values_from_log(args.from_log).items():
                if named[option] is None and not (option == "amp" and args.power is not None):
                    named[option] = value
        if named["amp"] is None and named["power"] is None:
            raise ValueError("the carrier needs --amp or --power (or amp_tank in the log)")
        named = {option: value for option, value in named.items() if option not in ("amp", "power") or value is not None}
        missing = [option for option, value in named.items() if value is None]
        if missing:
            raise ValueError("missing " + ", ".join(f"--{option}" for option in missing))
        named["offset"] = args.offset
        for name, value in named.items():
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"--{name} must be a positive number, got {value}")
        amp = named["amp"] if "amp" in named else math.sqrt(2.0 * named["power"] * named["rp"])
        half_bw = named["f0"] / (2.0 * named["q"])
        if args.offset >= half_bw:
            raise ValueError(f"offset {args.offset:g} Hz is not below the tank's half "
                             f"bandwidth f0/(2Q) = {half_bw:g} Hz, where the formula ends")
    except ValueError as e:
        print(f"leeson.py: error: {e}", file=sys.stderr)
        return 1
    pn = leeson_dbc(named["f0"], named["q"], named["rp"], amp, named["inoise"], args.offset)
    print(f"leeson.py: Leeson estimate (no flicker corner, no floor): A = {amp:.4g} V, "
          f"S_i = {named['inoise']:.4g} A^2/Hz, offset {args.offset:g} Hz", file=sys.stderr)
    print(f"{figure_name(args.offset)} = {pn:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
