"""Extractor tests."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PHASES = ROOT / "analysis" / "phases.py"
LEESON = ROOT / "analysis" / "leeson.py"
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "tests"))

import make_cases as mc  # noqa: E402
import rawfile  # noqa: E402

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+|-?inf)$")
NGSPICE = shutil.which("ngspice")


def need_ngspice():
    assert NGSPICE is not None, "ngspice is not on PATH, so this test cannot run"


# ---------------------------------------------------------------------------
# Helpers


def run(script, *args):
    p = subprocess.run([sys.executable, str(script), *map(str, args)],
                       capture_output=True, text=True, timeout=120)
    return p.returncode, p.stdout, p.stderr


def figures(stdout):
    """stdout as {name: value}; every line must be a `name = value` line."""
    out = {}
    for line in stdout.splitlines():
        m = FIGURE_LINE.match(line)
        assert m, f"stdout line is not a figure: {line!r}"
        assert m.group(1) not in out, f"figure {m.group(1)} printed twice"
        out[m.group(1)] = float(m.group(2))
    return out


def measure(mode, *names):
    paths = [CASES / n if not os.path.isabs(str(n)) else n for n in names]
    rc, out, err = run(PHASES, mode, *paths)
    assert rc == 0, f"phases.py {mode} failed (exit {rc}):\n{err}"
    return figures(out), err


def check(fig, name, expected, tol):
    assert name in fig, f"{name} not printed"
    print(f"  {name} = {fig[name]:.6f}, expected {expected:.6f} +- {tol:g}")
    assert abs(fig[name] - expected) <= tol, \
        f"{name} = {fig[name]:.6f}, expected {expected:.6f} +- {tol:g}"


def wrap180(d):
    w = (d + 180.0) % 360.0 - 180.0
    return 180.0 if w == -180.0 else w


def pair_errors(x):
    """Lag of each output's phasor behind the one before, minus 90 degrees."""
    return [wrap180(np.degrees(np.angle(x[k] / x[(k + 1) % 4])) - 90.0) for k in range(4)]


def mode_purity_db(x):
    c = [np.mean(np.asarray(x) * np.exp(2j * np.pi * m * np.arange(4) / 4)) for m in range(4)]
    return 20 * np.log10(abs(c[1]) / max(abs(c[0]), abs(c[2]), abs(c[3])))


def iq_error(x):
    return abs(wrap180(np.degrees(np.angle((x[0] - x[2]) / (x[1] - x[3]))) - 90.0))


def spread_db(a):
    a = np.abs(a)
    return 20 * np.log10(a.max() / a.min())


def p160_dbm(b):
    return 10 * np.log10(b ** 2 / (2 * 100.0) / 1e-3)


# ---------------------------------------------------------------------------
# The cases and the reader


def _same_raw(a, b):
    """Same header text, same data to 1e-12 relative (or 1e-15 absolute)."""
    for key in (b"Binary:\n", b"Values:\n"):
        if key in a:
            break
    ha, _, da = a.partition(key)
    hb, _, db = b.partition(key)
    if ha != hb:
        return False
    if key == b"Binary:\n":
        n = len(da) // 8 * 8
        if len(da) != len(db) or da[n:] != db[n:]:
            return False
        return np.allclose(np.frombuffer(da[:n], "<f8"), np.frombuffer(db[:n], "<f8"),
                           rtol=1e-12, atol=1e-15, equal_nan=True)
    ta, tb = da.split(), db.split()
    if len(ta) != len(tb):
        return False
    for x, y in zip(ta, tb):
        try:
            fx, fy = float(x), float(y)
        except ValueError:
            if x != y:
                return False
            continue
        if not np.isclose(fx, fy, rtol=1e-12, atol=1e-15, equal_nan=True):
            return False
    return True


def test_cases_are_current(tmp_path):
    """tests/cases/ holds exactly what make_cases.py writes."""
    print("regenerating the cases into a temporary folder and comparing")
    assert mc.main([str(tmp_path)]) == 0
    fresh = sorted(p.name for p in tmp_path.iterdir())
    kept = sorted(p.name for p in CASES.iterdir() if p.suffix == ".raw")
    assert fresh == kept, "tests/cases/ is stale: run python3 tests/make_cases.py"
    total = 0
    for name in fresh:
        new, old = (tmp_path / name).read_bytes(), (CASES / name).read_bytes()
        total += len(old)
        assert _same_raw(new, old), f"tests/cases/{name} is stale: run python3 tests/make_cases.py"
    print(f"  {len(fresh)} files, {total // 1024} kB, current")
    assert total < 450 * 1024


def test_reader_binary_and_ascii_agree(tmp_path):
    """The same vectors written in both formats read back identically."""
    t = np.array([0.0, 1e-12, 2.5e-12, 3e-12])
    vec = [("time", t), ("v(out_ip)", np.array([0.0, -0.25, 1e-20, 2.5])),
           ("i(vsupply)", np.array([-0.06, -0.061, -0.0, 3.0])), ("vce_q1", t * 1e12),
           ("v(vox_m1)", np.array([-1.3, 0.2, 0.0, 1.0]))]
    plots = {}
    for form in ("binary", "ascii"):
        path = tmp_path / f"{form}.raw"
        path.write_bytes(mc.raw_bytes("reader check", vec, ascii=form == "ascii"))
        (plots[form],) = rawfile.read(path)
    b, a = plots["binary"], plots["ascii"]
    print("  names", b.names, "types", b.types)
    assert b.names == a.names == [n for n, _ in vec]
    assert b.types == ["time", "voltage", "current", "notype", "voltage"]
    assert np.array_equal(b.data, np.column_stack([v for _, v in vec]))
    assert np.allclose(a.data, b.data, rtol=1e-15, atol=0)
    assert b.find("V(OUT_IP)") == 1 and b.find("I(VSUPPLY)") == 2, "names match in any case"
    assert b.column("v(out_qp)") is None
    assert [rawfile.base_name(n) for n in b.names] == \
        ["time", "out_ip", "i(vsupply)", "vce_q1", "vox_m1"]


def test_reader_two_plots_in_one_file(tmp_path):
    """A file holding two plots (as ngspice writes with several `write`s) reads as two."""
    t = np.array([0.0, 1.0, 2.0])
    one = mc.raw_bytes("first", [("time", t), ("v(a)", t)])
    two = mc.raw_bytes("second", [("time", t), ("v(b)", -t)], ascii=True)
    path = tmp_path / "two.raw"
    path.write_bytes(one + two)
    plots = rawfile.read(path)
    assert [p.title for p in plots] == ["first", "second"]
    assert np.array_equal(plots[1].column("v(b)"), -t)


def _small_raw(ascii):
    t = np.array([0.0, 1e-12, 2e-12])
    return mc.raw_bytes("reader check", [("time", t), ("v(a)", t + 1.0)], ascii=ascii)


READER_FAULTS = {
    "binary_truncated": (lambda: _small_raw(False)[:-5], "truncated"),
    "binary_trailing_bytes": (lambda: _small_raw(False) + b"xyz", "after the last point"),
    "ascii_truncated": (lambda: _small_raw(True)[:-30], "truncated"),
    "ascii_misnumbered": (lambda: _small_raw(True).replace(b" 1\t", b" 7\t"), "numbered"),
    "ascii_bad_value": (lambda: _small_raw(True).replace(b"e+00\n\n 2", b"e+0q\n\n 2"),
                        "unparseable value"),
    "no_points_line": (lambda: _small_raw(False).replace(b"No. Points: 3\n", b""),
                       "lacks 'No. Points:'"),
    "complex": (lambda: _small_raw(False).replace(b"Flags: real", b"Flags: complex"),
                "complex"),
    "unknown_header_line": (lambda: _small_raw(False).replace(b"Flags: real\n",
                                                              b"Flags: real\nGarbage\n"),
                            "garbled header line"),
    "variable_missing": (lambda: _small_raw(False).replace(b"\t1\tv(a)\tvoltage\n", b""),
                         "garbled variable line 1"),
    "empty": (lambda: b"", "empty file"),
}


@pytest.mark.parametrize("fault", sorted(READER_FAULTS))
def test_reader_refuses_damaged_file(tmp_path, fault):
    make, message = READER_FAULTS[fault]
    path = tmp_path / "damaged.raw"
    path.write_bytes(make())
    with pytest.raises(rawfile.RawError) as info:
        rawfile.read(path)
    print(f"  {fault}: {info.value}")
    assert message in str(info.value)


def test_reader_reads_ngspice_output(tmp_path):
    """ngspice's own binary and ASCII raw files read as the deck says."""
    need_ngspice()
    deck = tmp_path / "r.cir"
    deck.write_text("""reader check
v1 a 0 dc 1.25
vsupply s 0 dc 2.5
r1 s 0 50
.control
tran 1p 20p
let vce_q1 = v(a) + 0.5
let vox_m1 = -v(a)
write bin.raw time v(a) i(vsupply) vce_q1 vox_m1
set filetype=ascii
write asc.raw time v(a) i(vsupply) vce_q1 vox_m1
.endc
.end
""")
    subprocess.run([NGSPICE, "-b", deck.name], cwd=tmp_path, capture_output=True,
                   timeout=60, check=True)
    (b,) = rawfile.read(tmp_path / "bin.raw")
    (a,) = rawfile.read(tmp_path / "asc.raw")
    print("  ngspice wrote", b.names, b.types, f"{b.data.shape[0]} points")
    assert np.allclose(a.data, b.data, rtol=1e-14, atol=1e-30)
    assert np.allclose(b.column("v(a)"), 1.25)
    assert np.allclose(b.column("i(vsupply)"), -0.05), "ngspice: negative when delivering"
    vce = [n for n in b.names if rawfile.base_name(n).startswith("vce_")]
    vox = [n for n in b.names if rawfile.base_name(n).startswith("vox_")]
    assert len(vce) == 1 and len(vox) == 1
    assert np.allclose(b.column(vce[0]), 1.75) and np.allclose(b.column(vox[0]), -1.25)


# ---------------------------------------------------------------------------
# quad: known answers


KNOWN = mc.QUAD["quad_known"]


def test_known_phases():
    """Q+ 94, I- 183, Q- 272 deg behind I+: pair errors +4, -1, -1, -2."""
    fig, _ = measure("quad", "quad_known.raw")
    x = KNOWN["out"]
    errs = pair_errors(x)
    print("  pair errors (deg)", np.round(errs, 3))
    assert fig["periods"] == 24
    check(fig, "f_ghz", KNOWN["f0"] / 1e9, 2e-4)
    check(fig, "phase_err_deg", max(map(abs, errs)), 0.01)
    check(fig, "phase_err_dft_deg", max(map(abs, errs)), 0.01)
    check(fig, "iq_err_deg", iq_error(x), 0.01)
    check(fig, "mode_purity_db", mode_purity_db(x), 0.02)


def test_known_amplitudes():
    """Output and tank amplitudes, largest first; -40 dBc second harmonic; 160 GHz."""
    fig, _ = measure("quad", "quad_known.raw")
    check(fig, "amp_spread_db", spread_db(KNOWN["out"]), 0.005)
    check(fig, "amp_spread_tank_db", spread_db(KNOWN["tank"]), 0.005)
    check(fig, "h2_dbc", 20 * np.log10(max(KNOWN["h2"])), 0.1)
    check(fig, "p160_dbm", p160_dbm(KNOWN["b160"]), 0.05)


def test_known_power():
    """Window power from v(vsup) * -i(vsupply); off power over the last 0.2 ns."""
    fig, _ = measure("quad", "quad_known.raw")
    check(fig, "power_mw", mc.VSUP * mc.I_ON * 1e3, 0.05)
    check(fig, "off_power_mw", mc.VSUP * mc.I_OFF * 1e3, 0.002)


def test_off_settle_known():
    """Supply current undershoots to half its EN-low value after EN falls: in band at 108 ps."""
    fig, _ = measure("quad", "quad_known.raw")
    check(fig, "off_settle_ns", 0.108, 1e-4)


def test_off_settle_never():
    """Supply current held at twice its EN-low value: the run's length from the falling edge."""
    wrong = mc.QUAD["quad_wrong"]
    fig, err = measure("quad", "quad_wrong.raw")
    check(fig, "off_settle_ns", (wrong["t_end"] - wrong["t_fall"]) * 1e9, 1e-6)
    assert "never settles after EN falls" in err


def test_startup_settle_and_bias():
    """Envelope at half amplitude 50 ps after EN; v(vbn) overshoots, back in band at 65 ps."""
    fig, _ = measure("quad", "quad_known.raw")
    check(fig, "t_settle_ns", (KNOWN["t_anchor"] - KNOWN["t_en"]) * 1e9, 5e-4)
    check(fig, "t_bias_ns", 0.065, 1e-4)


def test_device_peaks_in_first_vector():
    """vce 1.45 in the first vce_ vector, 1.38 in the second; vox peak is negative."""
    fig, _ = measure("quad", "quad_known.raw")
    check(fig, "vce_peak_v", 1.45, 1e-9)
    check(fig, "vbc_fwd_peak_v", 0.42, 1e-9)
    check(fig, "vbe_rev_peak_v", 0.31, 1e-9)
    check(fig, "vox_peak_v", 1.30, 1e-9)


def test_worst_pair_last():
    """Pair errors -1, -1, -2, +4 (worst last), largest amplitude and vce peak last."""
    last = mc.QUAD["quad_last"]
    fig, _ = measure("quad", "quad_last.raw")
    x = last["out"]
    errs = pair_errors(x)
    print("  pair errors (deg)", np.round(errs, 3))
    assert abs(errs[3]) > max(map(abs, errs[:3])) + 1
    check(fig, "phase_err_deg", max(map(abs, errs)), 0.01)
    check(fig, "phase_err_dft_deg", max(map(abs, errs)), 0.01)
    check(fig, "iq_err_deg", iq_error(x), 0.01)
    check(fig, "amp_spread_db", spread_db(x), 0.005)
    check(fig, "amp_spread_tank_db", spread_db(last["tank"]), 0.005)
    check(fig, "h2_dbc", 20 * np.log10(max(last["h2"])), 0.4)
    check(fig, "vce_peak_v", 1.45, 1e-9)
    check(fig, "f_ghz", last["f0"] / 1e9, 2e-4)


def test_wrong_rotation_sense():
    """Mode 3 dominant: every pair about 180 deg out, mode purity -20 dB, never settles."""
    wrong = mc.QUAD["quad_wrong"]
    fig, err = measure("quad", "quad_wrong.raw")
    x = wrong["out"]
    worst = max(map(abs, pair_errors(x)))
    print("  pair errors (deg)", np.round(pair_errors(x), 3))
    assert worst > 170
    check(fig, "phase_err_deg", worst, 0.02)
    check(fig, "phase_err_dft_deg", worst, 0.02)
    check(fig, "iq_err_deg", iq_error(x), 0.02)
    check(fig, "mode_purity_db", -20.0, 0.02)
    check(fig, "amp_spread_db", spread_db(x), 0.005)
    check(fig, "t_settle_ns", (wrong["t_end"] - wrong["t_en"]) * 1e9, 1e-6)
    print("  no v(vsup): power from v(vcc); no vbc_/veb_/vox_ vectors: not printed")
    check(fig, "power_mw", mc.VCC_PIN * mc.I_ON * 1e3, 0.1)
    check(fig, "off_power_mw", mc.VCC_PIN * mc.I_OFF * 1e3, 0.002)
    check(fig, "vce_peak_v", 1.45, 1e-9)
    for name in ("vbc_fwd_peak_v", "vbe_rev_peak_v", "vox_peak_v"):
        assert name not in fig
        assert f"{name} not reported" in err


def test_mode_purity_wanted_sense():
    """Mode purity of the quadrature case, from its phasors (mode 1 wanted)."""
    fig, _ = measure("quad", "quad_known.raw")
    purity = mode_purity_db(KNOWN["out"])
    assert purity > 20
    check(fig, "mode_purity_db", purity, 0.02)


def test_second_harmonic():
    """-20 dBc second harmonics moving each edge by up to 5 deg: both phase errors hold."""
    h2 = mc.QUAD["quad_h2"]
    fig, _ = measure("quad", "quad_h2.raw")
    # One edge alone would be off by h cos(psi) radians on each output.
    shift = [np.degrees(h * np.cos(np.radians(psi)))
             for h, psi in zip(h2["h2"], h2["h2_psi_deg"])]
    print("  single-edge shifts (deg)", np.round(shift, 2))
    assert max(map(abs, np.diff(shift))) > 5
    check(fig, "phase_err_deg", 2.0, 0.15)
    check(fig, "phase_err_dft_deg", 2.0, 0.01)
    check(fig, "h2_dbc", -20.0, 0.1)
    check(fig, "amp_spread_db", 0.0, 0.005)
    check(fig, "f_ghz", h2["f0"] / 1e9, 5e-4)


def test_quad_prints_every_figure_once():
    """The quad figure set, in name = value form and nothing else on stdout."""
    rc, out, err = run(PHASES, "quad", CASES / "quad_known.raw")
    assert rc == 0, err
    assert list(figures(out)) == [
        "periods", "f_ghz", "phase_err_deg", "phase_err_dft_deg", "iq_err_deg",
        "phase_ip_deg", "phase_qp_deg", "phase_in_deg", "phase_qn_deg",
        "amp_ip_mv", "amp_qp_mv", "amp_in_mv", "amp_qn_mv", "amp_spread_db", "amp_spread_tank_db", "h2_dbc", "mode_purity_db", "p160_dbm",
        "t_bias_ns", "t_settle_ns", "power_mw", "off_power_mw", "off_settle_ns", "vce_peak_v",
        "vbc_fwd_peak_v", "vbe_rev_peak_v", "vox_peak_v"]


# ---------------------------------------------------------------------------
# tune


# 8 simulator points a period place a crossing within about 0.01 deg: over
# 12 periods that reads f within about 3 ppm.
TUNE_F_TOL = 1e-3   # GHz

FIVE = ["tune_0.raw", "tune_1.raw", "tune_2.raw", "tune_3.raw", "tune_4.raw"]


def test_tune_monotonic_worst_first():
    """Five points with f rising 1.2 GHz/V; worst phase error and peaks at the first VTUNE."""
    fig, _ = measure("tune", *FIVE)
    pts = [mc.TUNE[n[:-4]] for n in FIVE]
    check(fig, "f_lo_ghz", 78.8, TUNE_F_TOL)
    check(fig, "f_hi_ghz", 81.2, TUNE_F_TOL)
    assert fig["kvco_sign_changes"] == 0
    check(fig, "phase_err_deg", 2.5, 0.01)
    check(fig, "vce_peak_v", 1.40, 1e-9)
    check(fig, "vbc_fwd_peak_v", 0.45, 1e-9)
    check(fig, "vbe_rev_peak_v", 0.35, 1e-9)
    check(fig, "vox_peak_v", 1.35, 1e-9)
    for k, p in enumerate(pts):
        check(fig, f"f_{k}_ghz", p["f0"] / 1e9, TUNE_F_TOL)
        check(fig, f"vtune_{k}_v", p["vtune"], 1e-9)
    assert "f_5_ghz" not in fig


def test_tune_sign_change_worst_last():
    """A point above the others in VTUNE but lower in f: one sign change; worst last."""
    fig, _ = measure("tune", "tune_0.raw", "tune_3.raw", "tune_bump.raw", "tune_1.raw",
                     "tune_2.raw")
    assert fig["kvco_sign_changes"] == 1
    check(fig, "f_lo_ghz", 78.8, TUNE_F_TOL)
    check(fig, "f_hi_ghz", 80.6, TUNE_F_TOL)
    check(fig, "phase_err_deg", 3.5, 0.01)
    check(fig, "vce_peak_v", 1.48, 1e-9)
    check(fig, "vox_peak_v", 1.42, 1e-9)
    check(fig, "f_4_ghz", 80.3, TUNE_F_TOL)
    check(fig, "vtune_4_v", 2.5, 1e-9)


def test_tune_order_of_files_does_not_matter():
    """Points are reported in VTUNE order whatever the command line's order."""
    ordered, _ = measure("tune", *FIVE)
    shuffled, _ = measure("tune", *[FIVE[i] for i in (3, 0, 4, 2, 1)])
    print("  shuffled command line gives the same figures")
    assert shuffled == ordered


def test_tune_decaying_fails():
    """A decaying oscillation fails the measure: no frequency is printed."""
    rc, out, err = run(PHASES, "tune", CASES / "tune_0.raw", CASES / "tune_decay.raw")
    print(f"  exit {rc}; stderr: {err.strip()}")
    assert rc != 0
    assert out == ""
    assert "tune_decay.raw" in err and "not sustained" in err


# ---------------------------------------------------------------------------
# Bad inputs: a message on stderr, a non-zero exit, no figure.


BAD = [
    ("bad_truncated.raw", "truncated"),
    ("bad_garbled.raw", "garbled header"),
    ("bad_value.raw", "unparseable value"),
    ("bad_missing.raw", "cannot read"),
    ("bad_novbn.raw", "missing vector v(vbn)"),
    ("bad_nosupply.raw", "missing vector i(vsupply)"),
    ("bad_nan.raw", "v(out_qp) is nan"),
    ("bad_short.raw", "run too short"),
    ("bad_nocross.raw", "no zero crossing"),
]


@pytest.mark.parametrize("name,message", BAD, ids=[b[0][4:-4] for b in BAD])
def test_bad_input(name, message):
    rc, out, err = run(PHASES, "quad", CASES / name)
    print(f"  {name}: exit {rc}; stderr: {err.strip()}")
    assert rc == 1
    assert out == ""
    assert message in err


def test_bad_input_in_tune_list():
    """One bad file among good tune points fails the whole measure."""
    rc, out, err = run(PHASES, "tune", CASES / "tune_0.raw", CASES / "bad_truncated.raw")
    assert rc == 1 and out == "" and "truncated" in err


@pytest.mark.parametrize("args", [[], ["quad"], ["tune"], ["quad", "a.raw", "b.raw"],
                                  ["phase", "a.raw"]],
                         ids=["none", "quad_no_file", "tune_no_file", "quad_two_files",
                              "unknown_mode"])
def test_usage_errors(args):
    rc, out, err = run(PHASES, *args)
    assert rc == 2 and out == "" and "usage" in err


# ---------------------------------------------------------------------------
# ngspice end to end: ideal sources in place of the circuit


QUAD_DECK = """phases.py end-to-end check
vsupply vsup 0 dc 2.5
rs vsup vcc 1
bload vcc 0 i = 0.0002 + 0.0598 * v(en) / 2.44
ven en 0 pulse(0 2.44 0.1n 10p 10p 2.9n 10n)
* cos(wt - lag) = sin(wt + 90 - lag): Q+ lags I+ by 93 deg, the rest exact
vip out_ip 0 sin(0 0.3 80g 0 0 90)
vqp out_qp 0 sin(0 0.3 80g 0 0 -3)
vin out_in 0 sin(0 0.3 80g 0 0 -90)
vqn out_qn 0 sin(0 0.3 80g 0 0 -180)
vhp out_hp 0 sin(0 0.1 160g 0 0 0)
vhn out_hn 0 sin(0 0.1 160g 0 0 180)
vbip b_ip 0 sin(2.3 0.6 80g 0 0 90)
vbqp b_qp 0 sin(2.3 0.6 80g 0 0 0)
vbin b_in 0 sin(2.3 0.6 80g 0 0 -90)
vbqn b_qn 0 sin(2.3 0.55 80g 0 0 -180)
vbn vbn 0 pwl(0 0 0.15n 0 0.25n 0.85)
.control
tran 0.25p 3.4n 0 0.25p
let vce_q1 = 1.0 + v(out_ip)
let vbc_q1 = v(out_qp) - 0.1
let veb_q1 = -0.5 + v(out_in)
let vox_m1 = -2 * v(out_qn)
write quad.raw time v(out_ip) v(out_qp) v(out_in) v(out_qn) v(out_hp) v(out_hn) v(b_ip) v(b_qp) v(b_in) v(b_qn) v(en) v(vcc) v(vsup) v(vbn) i(vsupply) vce_q1 vbc_q1 veb_q1 vox_m1
.endc
.end
"""


def test_ngspice_quad_end_to_end(tmp_path):
    """A real ngspice run on the real timeline: EN 0.1 to 3.0 ns, end 3.4 ns."""
    need_ngspice()
    (tmp_path / "quad.cir").write_text(QUAD_DECK)
    subprocess.run([NGSPICE, "-b", "quad.cir"], cwd=tmp_path, capture_output=True,
                   timeout=120, check=True)
    fig, _ = measure("quad", tmp_path / "quad.raw")
    check(fig, "f_ghz", 80.0, 1e-4)
    check(fig, "phase_err_deg", 3.0, 0.005)
    check(fig, "phase_err_dft_deg", 3.0, 0.005)
    check(fig, "iq_err_deg", 1.5, 0.005)
    check(fig, "amp_spread_db", 0.0, 0.001)
    check(fig, "amp_spread_tank_db", 20 * np.log10(0.6 / 0.55), 0.001)
    check(fig, "p160_dbm", p160_dbm(0.2), 0.01)
    check(fig, "power_mw", 150.0, 0.01)
    check(fig, "off_power_mw", 0.5, 0.001)
    check(fig, "vce_peak_v", 1.3, 1e-6)
    check(fig, "vox_peak_v", 0.6, 1e-6)
    # EN crosses v(vcc)/2 = 1.22 V halfway up its 10 ps edge; v(vbn) reaches
    # 95 % of 0.85 V at 0.245 ns.
    check(fig, "t_bias_ns", 0.245 - 0.105, 1e-4)


# ---------------------------------------------------------------------------
# leeson


def test_leeson_hand_computed():
    """80 GHz, Q 10, R_p 100 ohm, A 1 V, S_i 1e-22 A^2/Hz at 10 MHz.

    S_i R_p^2 / A^2 = 1e-18; f0 / (2 Q df) = 400, squared 1.6e5;
    product 1.6e-13: 10 log10(1.6e-13) = -127.959 dBc/Hz. The same tank at
    5 mW (A = sqrt(2 P R_p) = 1 V) gives the same."""
    for carrier in (["--amp", "1"], ["--power", "5e-3"]):
        rc, out, err = run(LEESON, "--f0", "80e9", "--q", "10", "--rp", "100", *carrier,
                           "--inoise", "1e-22")
        assert rc == 0, err
        fig = figures(out)
        check(fig, "pn_10m_dbc", -127.959, 0.01)
        assert "estimate" in err


def test_leeson_reads_deck_log_and_refuses_bad_input(tmp_path):
    log = tmp_path / "noise.log"
    log.write_text("Circuit: pnoise\ninoise_tank = 1.000000e-22\n")
    rc, out, err = run(LEESON, "--f0", "80e9", "--q", "10", "--rp", "100", "--amp", "1",
                       "--from-log", log, "--offset", "1e6")
    assert rc == 0, err
    check(figures(out), "pn_1m_dbc", -107.959, 0.01)
    for bad in (["--inoise=-1e-22"], ["--inoise", "1e-22", "--offset", "5e9"],
                ["--from-log", tmp_path / "none.log"], ["--from-log", log, "--q", "0"]):
        rc, out, err = run(LEESON, "--f0", "80e9", "--q", "10", "--rp", "100", "--amp", "1",
                           *bad)
        assert rc == 1 and out == "" and "error" in err
