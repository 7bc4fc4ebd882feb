#!/usr/bin/env python3
"""Quadrature figures from snapquad's ngspice runs."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402

# Zero crossings are placed by a quintic through the six nearest simulator points, and DFTs
# run over whole periods of OUT_IP on a uniform grid, so the non-uniform time step needs no
# resampling by the simulator. Phasors follow x(t) = Re{X exp(j w t)}, so a lag of B behind A
# is arg(X_A / X_B).

# I+, Q+, I-, Q-: each lags the one before by 90 degrees in the wanted sense.
OUTPUTS = ("v(out_ip)", "v(out_qp)", "v(out_in)", "v(out_qn)")
TANKS = ("v(b_ip)", "v(b_qp)", "v(b_in)", "v(b_qn)")
LABELS = ("OUT_IP", "OUT_QP", "OUT_IN", "OUT_QN")

QUAD_PERIODS = 24           # measurement window, periods of OUT_IP
TUNE_PERIODS = 12           # tune window; the envelope check uses two of them
SAMPLES_PER_PERIOD = 64     # uniform grid for the DFT
STENCIL = 6                 # points of the interpolating polynomial
ENVELOPE_MIN_RATIO = 0.99   # last tune window against the one before
BIAS_BAND = 0.05            # t_bias: band around the final v(vbn)
SETTLE_PHASE_DEG = 5.0      # t_settle: largest phase error of a settled period
SETTLE_AMP_RATIO = 0.5      # t_settle: least OUT_IP amplitude of a settled period
OFF_LEAST_S = 10e-12        # off_power: least EN-low stretch before EN rises
OFF_MARGIN_S = 2e-12        # off_power: stop this long before EN leaves its low level
OFF_EN_SHARE = 0.05         # off_power: EN's low level, as a share of v(vcc)
OFF_SETTLE_BAND = 0.10      # off_settle: band around the EN-low supply current
PERIOD_TOLERANCE = 0.2      # a period in the window may differ this much from the mean
R_P160 = 100.0              # load between OUT_HP and OUT_HN, ohm

# Device-voltage families: figure, let-vector prefix, reduction, required.
PEAKS = (
    ("vce_peak_v", "vce_", "max", True),
    ("vbc_fwd_peak_v", "vbc_", "max", False),
    ("vbe_rev_peak_v", "veb_", "max", False),
    ("vox_peak_v", "vox_", "absmax", False),
    ("voxhv_peak_v", "voxhv_", "absmax", False),
)


class MeasureError(Exception):
    """The input cannot be measured; the message says why."""


def note(msg):
    print(f"phases.py: {msg}", file=sys.stderr)


# ---------------------------------------------------------------------------
# Input


class Run:
    """The transient plot of one raw file, with checked access to vectors."""

    def __init__(self, path):
        self.path = path
        try:
            plots = rawfile.read(path)
        except rawfile.RawError as e:
            raise MeasureError(str(e)) from None
        tran = [p for p in plots if p.names and p.names[0].lower() == "time"]
        if len(tran) != 1:
            raise MeasureError(f"{path}: expected one transient plot (first vector "
                               f"'time'), found {len(tran)}")
        self.plot = tran[0]
        t = self.plot.data[:, 0]
        if not np.all(np.isfinite(t)):
            raise MeasureError(f"{path}: vector time holds NaN or infinity")
        step = np.diff(t)
        if np.any(step < 0):
            raise MeasureError(f"{path}: time goes backwards at point "
                               f"{int(np.argmax(step < 0)) + 1}")
        # ngspice may repeat a time point, or take a tiny step, at a
        # breakpoint: keep the later point of such a pair.
        tiny = 1e-4 * np.median(step) if step.size else 0.0
        self.keep = np.append(step > tiny, True)
        self.t = t[self.keep]
        if self.t.size < STENCIL:
            raise MeasureError(f"{path}: {self.t.size} distinct time points")

    def _column(self, name):
        col = self.plot.column(name)
        if col is None and name.lower().startswith("i(") and name.endswith(")"):
            # Older ngspice names a source's current x#branch.
            col = self.plot.column(name[2:-1] + "#branch")
        return col

    def has(self, name):
        return self._column(name) is not None

    def vec(self, name):
        col = self._column(name)
        if col is None:
            raise MeasureError(f"{self.path}: missing vector {name}")
        return self._checked(name, col)

    def _checked(self, name, col):
        col = col[self.keep]
        if not np.all(np.isfinite(col)):
            i = int(np.argmax(~np.isfinite(col)))
            raise MeasureError(f"{self.path}: vector {name} is {col[i]} at "
                               f"t = {self.t[i]:.6g} s")
        return col

    def family(self, prefix):
        """(name, values) of every vector whose bare name starts with prefix."""
        out = []
        for i, name in enumerate(self.plot.names):
            if rawfile.base_name(name).startswith(prefix):
                out.append((name, self._checked(name, self.plot.data[:, i])))
        return out


# ---------------------------------------------------------------------------
# Signal primitives


def wrap180(deg):
    """Wrap degrees into (-180, 180]."""
    w = np.mod(np.asarray(deg, dtype=float) + 180.0, 360.0) - 180.0
    w = np.where(w == -180.0, 180.0, w)
    return float(w) if np.ndim(w) == 0 else w


def _stencil(t, idx):
    """First point of the STENCIL-point stencil centred on interval idx
    (t[idx] to t[idx + 1])."""
    return np.clip(idx - (STENCIL // 2 - 1), 0, t.size - STENCIL)


def _lagrange(t, x, j, tq):
    """Polynomial through the STENCIL points from j on, evaluated at tq."""
    out = np.zeros_like(tq, dtype=float)
    for a in range(STENCIL):
        w = np.ones_like(tq, dtype=float)
        for b in range(STENCIL):
            if a != b:
                w = w * (tq - t[j + b]) / (t[j + a] - t[j + b])
        out = out + w * x[j + a]
    return out


def interp(t, x, tq):
    """Interpolation of x(t) on a non-uniform grid at times tq (quintic)."""
    tq = np.asarray(tq, dtype=float)
    idx = np.clip(np.searchsorted(t, tq, side="right") - 1, 0, t.size - 2)
    return _lagrange(t, x, _stencil(t, idx), tq)


class Crossings:
    """Rising and falling zero crossings of one waveform, in seconds."""

    def __init__(self, t, x):
        pos = x >= 0.0
        self.rise = self._refine(t, x, np.nonzero(~pos[:-1] & pos[1:])[0], rising=True)
        self.fall = self._refine(t, x, np.nonzero(pos[:-1] & ~pos[1:])[0], rising=False)

    @staticmethod
    def _refine(t, x, i, rising):
        if i.size == 0:
            return np.zeros(0)
        j = _stencil(t, i)
        lo, hi = t[i].copy(), t[i + 1].copy()
        sign = 1.0 if rising else -1.0
        # The interpolant passes through both bracketing samples, so it changes
        # sign in [lo, hi]; bisection finds that root whatever its shape.
        for _ in range(52):
            mid = 0.5 * (lo + hi)
            below = sign * _lagrange(t, x, j, mid) < 0.0
            lo = np.where(below, mid, lo)
            hi = np.where(below, hi, mid)
        return 0.5 * (lo + hi)

    def count(self, t0, t1):
        return int(np.count_nonzero((self.rise >= t0) & (self.rise < t1))
                   + np.count_nonzero((self.fall >= t0) & (self.fall < t1)))


def _edge_lag(a, b, t0, t1, period):
    """Circular mean, in radians, of the lag of b's nearest crossing behind
    each crossing of a in [t0, t1); None if a has none there."""
    sel = a[(a >= t0) & (a < t1)]
    if sel.size == 0 or b.size == 0:
        return None
    k = np.searchsorted(b, sel)
    before = b[np.clip(k - 1, 0, b.size - 1)]
    after = b[np.clip(k, 0, b.size - 1)]
    nearest = np.where(np.abs(after - sel) < np.abs(sel - before), after, before)
    phase = 2.0 * np.pi * (nearest - sel) / period
    return np.angle(np.mean(np.exp(1j * phase)))


def crossing_lag_deg(a, b, t0, t1, period):
    """Lag of waveform b behind waveform a, in degrees in (-180, 180], from
    zero crossings of a in [t0, t1): rising edges and falling edges each
    averaged, then the two averaged."""
    rise = _edge_lag(a.rise, b.rise, t0, t1, period)
    fall = _edge_lag(a.fall, b.fall, t0, t1, period)
    lags = [v for v in (rise, fall) if v is not None]
    if not lags:
        return None
    return wrap180(np.degrees(np.angle(np.mean(np.exp(1j * np.array(lags))))))


def phasors(t, x, t0, t1, periods, harmonics=(1,)):
    """Complex amplitude of each harmonic of x over [t0, t1), which spans
    `periods` whole periods of the fundamental."""
    n = periods * SAMPLES_PER_PERIOD
    tq = t0 + (t1 - t0) * np.arange(n) / n
    xq = interp(t, x, tq)
    k = np.arange(n)
    return {h: 2.0 / n * np.sum(xq * np.exp(-2j * np.pi * h * periods * k / n))
            for h in harmonics}


def time_mean(t, y, t0, t1):
    """Mean of the piecewise-linear y(t) over [t0, t1]."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))


def level_crossings(t, d, rising):
    """Times where d(t) crosses zero upward (or downward), linear interpolation."""
    pos = d >= 0.0
    i = np.nonzero((~pos[:-1] & pos[1:]) if rising else (pos[:-1] & ~pos[1:]))[0]
    return t[i] + (t[i + 1] - t[i]) * d[i] / (d[i] - d[i + 1])


# ---------------------------------------------------------------------------
# Shared measurements


def window_end_crossings(run, cross_ip, t_stop, periods, t_start=None):
    """Rising crossings of OUT_IP spanning the last `periods` periods before
    t_stop. Raises if the run is too short or the crossings are irregular."""
    r = cross_ip.rise[cross_ip.rise <= t_stop]
    if t_start is not None:
        r = r[r > t_start]
    if r.size == 0:
        raise MeasureError(f"{run.path}: OUT_IP has no zero crossing"
                           + (" while EN is high" if t_start is not None else ""))
    if r.size < periods + 1:
        raise MeasureError(f"{run.path}: run too short: {r.size - 1} periods of "
                           f"OUT_IP, {periods} needed")
    r = r[-(periods + 1):]
    span = np.diff(r)
    mean = (r[-1] - r[0]) / periods
    if np.any(np.abs(span - mean) > PERIOD_TOLERANCE * mean):
        raise MeasureError(f"{run.path}: OUT_IP zero crossings irregular in the "
                           f"measurement window (periods {span.min():.4g} s to "
                           f"{span.max():.4g} s)")
    return r


def check_crossings(run, labels, cross, t0, t1, periods):
    """Each waveform crosses zero once each way per period in the window."""
    for label, c in zip(labels, cross):
        nr = np.count_nonzero((c.rise >= t0) & (c.rise < t1))
        nf = np.count_nonzero((c.fall >= t0) & (c.fall < t1))
        if abs(nr - periods) > 1 or abs(nf - periods) > 1:
            what = ("no zero crossings" if nr + nf == 0
                    else f"{nr} rising and {nf} falling zero crossings")
            raise MeasureError(f"{run.path}: {label} has {what} in a window of "
                               f"{periods} periods of OUT_IP")


def ring_phase_errors(cross, t0, t1, period):
    """Lag minus 90 degrees for I+ to Q+, Q+ to I-, I- to Q-, Q- to I+."""
    errs = []
    for n in range(4):
        lag = crossing_lag_deg(cross[n], cross[(n + 1) % 4], t0, t1, period)
        errs.append(None if lag is None else wrap180(lag - 90.0))
    return errs


def worst_phase_error(run, cross, t0, t1, period):
    errs = ring_phase_errors(cross, t0, t1, period)
    if any(e is None for e in errs):
        raise MeasureError(f"{run.path}: an output has no zero crossing in the window")
    return max(abs(e) for e in errs)


def device_peaks(runs):
    """Worst device voltages over every run, by family. A family is reported
    only when every run has it; vce_ is required in every run."""
    out = {}
    for figure, prefix, how, required in PEAKS:
        values, lacking = [], []
        for run in runs:
            fam = run.family(prefix)
            if not fam:
                if required:
                    raise MeasureError(f"{run.path}: no {prefix}* vectors")
                lacking.append(run.path)
                continue
            for _, v in fam:
                values.append(np.max(np.abs(v)) if how == "absmax" else np.max(v))
        if lacking:
            note(f"{figure} not reported: no {prefix}* vectors in {', '.join(lacking)}")
            continue
        out[figure] = float(max(values))
    return out


# ---------------------------------------------------------------------------
# quad


def enable_edges(run):
    """EN crossing v(vcc)/2: first rising edge, then the first falling one."""
    d = run.vec("v(en)") - 0.5 * run.vec("v(vcc)")
    up = level_crossings(run.t, d, rising=True)
    if up.size == 0:
        raise MeasureError(f"{run.path}: v(en) never rises through v(vcc)/2")
    down = level_crossings(run.t, d, rising=False)
    down = down[down > up[0]]
    if down.size == 0:
        raise MeasureError(f"{run.path}: v(en) never falls through v(vcc)/2 "
                           f"after rising at {up[0]:.6g} s")
    return float(up[0]), float(down[0])


def period_amplitudes(t, outs, rises):
    """Mean fundamental amplitude of the outputs in each period between
    neighbouring rising crossings, and each period's middle."""
    m = 32
    frac = np.arange(m) / m
    starts, ends = rises[:-1], rises[1:]
    tq = starts[:, None] + (ends - starts)[:, None] * frac[None, :]
    kernel = np.exp(-2j * np.pi * frac)[None, :]
    amps = [np.abs(2.0 / m * np.sum(interp(t, x, tq.ravel()).reshape(tq.shape) * kernel,
                                    axis=1)) for x in outs]
    return np.mean(amps, axis=0), 0.5 * (starts + ends)


def settle_time(run, t, outs, cross, t_rise, t_fall, final_amp):
    """t_settle in seconds, as the module's docstring defines it. A period
    (rising zero crossing of OUT_IP to the next) is unsettled if an output
    does not cross zero in it, its OUT_IP amplitude is below SETTLE_AMP_RATIO
    of final_amp, or a pair's phase error exceeds SETTLE_PHASE_DEG."""
    r = cross[0].rise[(cross[0].rise > t_rise) & (cross[0].rise <= t_fall)]
    starts, ends = r[:-1], r[1:]
    if starts.size == 0:
        return run.t[-1] - t_rise
    bad = np.zeros(starts.size, dtype=bool)
    amp, _ = period_amplitudes(t, outs[:1], r)
    bad |= amp < SETTLE_AMP_RATIO * final_amp
    for k in range(starts.size):
        if bad[k]:
            continue
        t0, t1 = starts[k], ends[k]
        if any(c.count(t0, t1) == 0 for c in cross):
            bad[k] = True
            continue
        errs = ring_phase_errors(cross, t0, t1, t1 - t0)
        if any(e is None or abs(e) > SETTLE_PHASE_DEG for e in errs):
            bad[k] = True
    if not bad.any():
        return float(starts[0] - t_rise)
    last = int(np.nonzero(bad)[0][-1])
    if last == starts.size - 1:
        note(f"{run.path}: never settles before EN falls; t_settle_ns is the run's "
             f"length from the EN edge")
        return float(run.t[-1] - t_rise)
    return float(ends[last] - t_rise)


def band_entry(t, x, t0, t_stop, final, half_width):
    """Time from t0 until x enters, and stays in, final +- half_width up to t_stop;
    None if it is still outside at t_stop."""
    inside = (t > t0) & (t <= t_stop)
    tt = np.concatenate(([t0], t[inside]))
    d = np.abs(np.concatenate(([np.interp(t0, t, x)], x[inside])) - final) - half_width
    out = np.nonzero(d > 0.0)[0]
    if out.size == 0:
        return 0.0
    j = int(out[-1])
    if j == tt.size - 1:
        return None
    return float(tt[j] + (tt[j + 1] - tt[j]) * d[j] / (d[j] - d[j + 1]) - t0)


def bias_time(run, vbn, t_rise, t_stop, final):
    """Time from t_rise until v(vbn) enters, and stays in, the band of
    BIAS_BAND * |final| around final, up to t_stop."""
    if final == 0.0:
        raise MeasureError(f"{run.path}: v(vbn) settles at 0 V; its 5% band is empty")
    settle = band_entry(run.t, vbn, t_rise, t_stop, final, BIAS_BAND * abs(final))
    if settle is None:
        note(f"{run.path}: v(vbn) never settles; t_bias_ns is the run's length "
             f"from the EN edge")
        return float(run.t[-1] - t_rise)
    return settle


def off_settle_time(run, current, t_fall, off_current):
    """Time from t_fall until the supply current enters, and stays in, the band
    of OFF_SETTLE_BAND * |off_current| around off_current, up to the run's end."""
    t = run.t
    settle = band_entry(t, current, t_fall, t[-1], off_current,
                        OFF_SETTLE_BAND * abs(off_current))
    if settle is None:
        note(f"{run.path}: the supply current never settles after EN falls; off_settle_ns "
             f"is the run's length from the falling edge")
        return float(t[-1] - t_fall)
    return settle


def measure_quad(path):
    run = Run(path)
    t = run.t
    outs = [run.vec(n) for n in OUTPUTS]
    tanks = [run.vec(n) for n in TANKS]
    hp, hn = run.vec("v(out_hp)"), run.vec("v(out_hn)")
    vbn = run.vec("v(vbn)")
    supply_name = "v(vsup)" if run.has("v(vsup)") else "v(vcc)"
    current = -run.vec("i(vsupply)")
    power = run.vec(supply_name) * current
    peaks = device_peaks([run])
    t_rise, t_fall = enable_edges(run)

    cross = [Crossings(t, x) for x in outs]
    n = QUAD_PERIODS
    r = window_end_crossings(run, cross[0], t_fall, n, t_start=t_rise)
    w0, w1 = float(r[0]), float(r[-1])
    period = (w1 - w0) / n
    check_crossings(run, LABELS, cross, w0, w1, n)

    fig = {"periods": n, "f_ghz": 1e-9 / period}
    fig["phase_err_deg"] = worst_phase_error(run, cross, w0, w1, period)

    ph = [phasors(t, x, w0, w1, n, (1, 2)) for x in outs]
    x1 = np.array([p[1] for p in ph])
    x2 = np.array([p[2] for p in ph])
    if np.any(x1 == 0):
        raise MeasureError(f"{path}: an output has no fundamental in the window")
    dft_err = [wrap180(np.degrees(np.angle(x1[k] * np.conj(x1[(k + 1) % 4]))) - 90.0)
               for k in range(4)]
    fig["phase_err_dft_deg"] = max(abs(e) for e in dft_err)

    di = Crossings(t, outs[0] - outs[2])
    dq = Crossings(t, outs[1] - outs[3])
    check_crossings(run, ("OUT_IP - OUT_IN", "OUT_QP - OUT_QN"), (di, dq), w0, w1, n)
    lag = crossing_lag_deg(di, dq, w0, w1, period)
    fig["iq_err_deg"] = abs(wrap180(lag - 90.0))

    amp = np.abs(x1)
    for k, label in enumerate(LABELS):
        fig[f"phase_{label[4:].lower()}_deg"] = float(np.degrees(np.angle(x1[0] * np.conj(x1[k]))) % 360.0)
    for k, label in enumerate(LABELS):
        fig[f"amp_{label[4:].lower()}_mv"] = 1e3 * float(amp[k])
    fig["amp_spread_db"] = 20.0 * np.log10(amp.max() / amp.min())
    tank_amp = np.array([abs(phasors(t, v - time_mean(t, v, w0, w1), w0, w1, n)[1])
                         for v in tanks])
    if tank_amp.min() == 0:
        raise MeasureError(f"{path}: a tank node has no fundamental in the window")
    fig["amp_spread_tank_db"] = 20.0 * np.log10(tank_amp.max() / tank_amp.min())
    with np.errstate(divide="ignore"):
        fig["h2_dbc"] = float(np.max(20.0 * np.log10(np.abs(x2) / amp)))

    modes = [np.mean(x1 * np.exp(2j * np.pi * m * np.arange(4) / 4)) for m in range(4)]
    unwanted = max(abs(modes[0]), abs(modes[2]), abs(modes[3]))
    fig["mode_purity_db"] = (float("inf") if unwanted == 0
                             else 20.0 * np.log10(abs(modes[1]) / unwanted))

    v2 = abs(phasors(t, hp - hn, w0, w1, n, (2,))[2])
    with np.errstate(divide="ignore"):
        fig["p160_dbm"] = 10.0 * np.log10(v2 ** 2 / (2.0 * R_P160) / 1e-3)

    final_vbn = time_mean(t, vbn, w0, w1)
    fig["t_bias_ns"] = 1e9 * bias_time(run, vbn, t_rise, w1, final_vbn)
    fig["t_settle_ns"] = 1e9 * settle_time(run, t, outs, cross, t_rise, t_fall, amp[0])

    fig["power_mw"] = 1e3 * time_mean(t, power, w0, w1)
    # The run starts from its EN-low operating point, so the stretch before EN
    # rises is the settled off state; after EN falls the tails are still discharging.
    en_low = run.vec("v(en)") - OFF_EN_SHARE * run.vec("v(vcc)")
    leaving = level_crossings(t, en_low, rising=True)
    leaving = leaving[leaving <= t_rise]
    off1 = (leaving[0] if len(leaving) else t_rise) - OFF_MARGIN_S
    if off1 - t[0] < OFF_LEAST_S:
        raise MeasureError(f"{path}: EN rises {(t_rise - t[0]) * 1e9:.4g} ns into the run; "
                           f"off power needs {OFF_LEAST_S * 1e9:.3g} ns of EN low before it")
    fig["off_power_mw"] = 1e3 * time_mean(t, power, t[0], off1)
    off_current = time_mean(t, current, t[0], off1)
    if off_current == 0.0:
        raise MeasureError(f"{path}: no supply current with EN low; the off_settle band is empty")
    fig["off_settle_ns"] = 1e9 * off_settle_time(run, current, t_fall, off_current)
    fig.update(peaks)
    note(f"{path}: EN {t_rise * 1e9:.4f} to {t_fall * 1e9:.4f} ns, window "
         f"{w0 * 1e9:.4f} to {w1 * 1e9:.4f} ns, supply {supply_name}")
    return fig


# ---------------------------------------------------------------------------
# tune


def sustained_window(run, outs, n):
    """Crossings of the four outputs and the window of the last n periods of OUT_IP,
    whose amplitude must hold against the n periods before it."""
    t = run.t
    cross = [Crossings(t, x) for x in outs]
    r = window_end_crossings(run, cross[0], t[-1], 2 * n)
    w0, wm, w1 = float(r[0]), float(r[n]), float(r[-1])
    check_crossings(run, LABELS, cross, wm, w1, n)
    before = abs(phasors(t, outs[0], w0, wm, n)[1])
    last = abs(phasors(t, outs[0], wm, w1, n)[1])
    if not last >= ENVELOPE_MIN_RATIO * before:
        raise MeasureError(f"{run.path}: oscillation not sustained: OUT_IP amplitude of the "
                           f"last {n} periods is {last / before:.4f} of the {n} before "
                           f"(at least {ENVELOPE_MIN_RATIO} needed)")
    return cross, w0, wm, w1


def measure_tune_point(path):
    run = Run(path)
    t = run.t
    outs = [run.vec(n) for n in OUTPUTS]
    vtune = run.vec("v(vtune)")
    n = TUNE_PERIODS
    cross, w0, wm, w1 = sustained_window(run, outs, n)
    period = (w1 - wm) / n
    # VTUNE is the point's mean over the last 2n periods; ripple is noted.
    v = time_mean(t, vtune, w0, w1)
    ripple = np.ptp(vtune[(t >= w0) & (t <= w1)])
    if ripple > 1e-3:
        note(f"{path}: v(vtune) moves {ripple * 1e3:.3g} mV peak to peak about "
             f"{v:.6g} V over the last {2 * n} periods")
    return {
        "path": path,
        "vtune": v,
        "f_ghz": 1e-9 / period,
        "phase_err_deg": worst_phase_error(run, cross, wm, w1, period),
        "run": run,
    }


def measure_tune(paths):
    points = [measure_tune_point(p) for p in paths]
    peaks = device_peaks([p["run"] for p in points])
    points.sort(key=lambda p: p["vtune"])
    for a, b in zip(points, points[1:]):
        if abs(b["vtune"] - a["vtune"]) < 1e-6:
            raise MeasureError(f"{a['path']} and {b['path']} are at the same VTUNE "
                               f"({a['vtune']:.6g} V)")
    f = np.array([p["f_ghz"] for p in points])
    signs = np.sign(np.diff(f))
    signs = signs[signs != 0]
    fig = {
        "f_lo_ghz": float(f.min()),
        "f_hi_ghz": float(f.max()),
        "kvco_sign_changes": int(np.count_nonzero(signs[1:] != signs[:-1])),
        "phase_err_deg": max(p["phase_err_deg"] for p in points),
    }
    fig.update(peaks)
    for k, p in enumerate(points):
        fig[f"f_{k}_ghz"] = p["f_ghz"]
    for k, p in enumerate(points):
        fig[f"vtune_{k}_v"] = p["vtune"]
    return fig


# ---------------------------------------------------------------------------
# model runs

GROWTH_SKIP_PERIODS = 2     # periods of OUT_IP left out after the run starts (the kick)
GROWTH_BAND = (0.02, 0.85)  # squared envelope, as a share of its final value, used for growth
GROWTH_LEAST_PAIRS = 3      # fewest neighbouring periods inside that band


def growth_rate(amps, mids, final):
    """Rate g of the envelope law d(ln a)/dt = g (1 - (a / final)^2), fitted by least
    squares to the periods whose squared share of final lies in GROWTH_BAND before
    the envelope first leaves it upward. Returns g in 1/s, or None if too few periods."""
    y = (np.asarray(amps) / final) ** 2
    above = np.nonzero(y > GROWTH_BAND[1])[0]
    stop = int(above[0]) if above.size else y.size
    slopes, loads = [], []
    for k in range(stop - 1):
        if y[k] < GROWTH_BAND[0]:
            continue
        slopes.append(np.log(amps[k + 1] / amps[k]) / (mids[k + 1] - mids[k]))
        loads.append(1.0 - 0.5 * (y[k] + y[k + 1]))
    if len(slopes) < GROWTH_LEAST_PAIRS:
        return None
    slopes, loads = np.array(slopes), np.array(loads)
    return float(np.sum(slopes * loads) / np.sum(loads * loads))


def measure_lo_point(path, periods=QUAD_PERIODS):
    """Figures of one model-bench run: EN high throughout, the tanks kicked into
    quadrature below full swing at the start. The window is the last `periods`
    periods of OUT_IP, and the `periods` before it must not be larger."""
    run = Run(path)
    t = run.t
    outs = [run.vec(n) for n in OUTPUTS]
    hp, hn = run.vec("v(out_hp)"), run.vec("v(out_hn)")
    tank = run.vec(TANKS[0])
    vtune = run.vec("v(vtune)")
    n = periods
    cross, w0, wm, w1 = sustained_window(run, outs, n)
    period = (w1 - wm) / n
    x1 = [phasors(t, x, wm, w1, n)[1] for x in outs]

    fig = {"vtune_v": time_mean(t, vtune, wm, w1), "f_ghz": 1e-9 / period}
    for k, label in enumerate(LABELS):
        fig[f"amp_{label[4:].lower()}_mv"] = 1e3 * float(abs(x1[k]))
    for k, label in enumerate(LABELS):
        fig[f"lag_{label[4:].lower()}_deg"] = float(np.degrees(np.angle(x1[0] * np.conj(x1[k])))
                                                    % 360.0)
    fig["phase_err_deg"] = worst_phase_error(run, cross, wm, w1, period)

    # The 2f lag is taken against twice the phase of OUT_IP.
    h2 = phasors(t, hp - hn, wm, w1, n, (2,))[2]
    fig["h2_amp_mv"] = 1e3 * float(abs(h2))
    fig["h2_lag_deg"] = float(np.degrees(2.0 * np.angle(x1[0]) - np.angle(h2)) % 360.0)
    fig["tank_amp_mv"] = 1e3 * float(abs(phasors(t, tank - time_mean(t, tank, wm, w1),
                                                 wm, w1, n)[1]))

    rises = cross[0].rise[GROWTH_SKIP_PERIODS:]
    rises = rises[rises <= wm]
    if rises.size < 2:
        raise MeasureError(f"{path}: no whole period of OUT_IP before the window")
    amps, mids = period_amplitudes(t, outs, rises)
    final = float(np.mean([abs(x) for x in x1]))
    rate = growth_rate(amps, mids, final)
    if rate is None:
        raise MeasureError(f"{path}: the envelope has fewer than {GROWTH_LEAST_PAIRS} "
                           f"periods of growth between {GROWTH_BAND[0]} and "
                           f"{GROWTH_BAND[1]} of its final power, so no growth rate")
    if rate <= 0.0:
        raise MeasureError(f"{path}: the envelope does not grow (rate {rate:.4g} 1/s)")
    fig["growth_per_ns"] = 1e-9 * rate
    note(f"{path}: window {wm * 1e9:.4f} to {w1 * 1e9:.4f} ns")
    return fig


# ---------------------------------------------------------------------------


def format_figures(fig):
    lines = []
    for name, value in fig.items():
        if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
            lines.append(f"{name} = {int(value)}")
            continue
        value = float(value)
        if np.isnan(value):
            raise MeasureError(f"figure {name} is NaN")
        lines.append(f"{name} = {value:.6f}")
    return "\n".join(lines) + "\n"


USAGE = "usage: phases.py quad RAW | phases.py tune RAW [RAW ...]"


def main(argv):
    if len(argv) < 2 or argv[0] not in ("quad", "tune") \
            or (argv[0] == "quad" and len(argv) != 2):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        fig = measure_quad(argv[1]) if argv[0] == "quad" else measure_tune(argv[1:])
        text = format_figures(fig)
    except MeasureError as e:
        print(f"phases.py: error: {e}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
