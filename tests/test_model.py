"""Model bench tests."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
FIT = ROOT / "model" / "fit.py"
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))

import fit  # noqa: E402
import make_model_cases as mmc  # noqa: E402
import phases  # noqa: E402
import run_model  # noqa: E402


def run_fit(points, out):
    return subprocess.run([sys.executable, str(FIT), str(points), "-o", str(out), "--temp", "27"],
                          capture_output=True, text=True, timeout=60)


# ---------------------------------------------------------------------------
# Cases


def test_model_cases_are_current(tmp_path):
    """tests/cases/model/ holds exactly what make_model_cases.py writes."""
    print("regenerating the model cases into a temporary folder and comparing")
    assert mmc.main([str(tmp_path)]) == 0
    fresh = sorted(p.name for p in tmp_path.iterdir())
    kept = sorted(p.name for p in CASES.iterdir())
    assert fresh == kept, "tests/cases/model/ is stale: run python3 tests/make_model_cases.py"
    for name in fresh:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), \
            f"tests/cases/model/{name} is stale: run python3 tests/make_model_cases.py"


# ---------------------------------------------------------------------------
# Measurement of one transistor run


def test_lo_point_known_answer():
    """80 GHz, unequal amplitudes and lags, a 2f lag of 40 deg and growth at 30 per ns."""
    fig = phases.measure_lo_point(str(CASES / "lo_known.raw"))
    print(f"  f {fig['f_ghz']:.5f} GHz, growth {fig['growth_per_ns']:.3f} per ns")
    assert fig["f_ghz"] == pytest.approx(80.0, rel=1e-5)
    assert fig["vtune_v"] == pytest.approx(mmc.VTUNE, abs=1e-9)
    for name, amp, lag in zip(("ip", "qp", "in", "qn"), mmc.AMPS_MV, mmc.LAGS_DEG):
        assert fig[f"amp_{name}_mv"] == pytest.approx(amp, rel=1e-3)
        assert fig[f"lag_{name}_deg"] == pytest.approx(lag, abs=0.01)
    assert fig["phase_err_deg"] == pytest.approx(3.0, abs=0.01)
    assert fig["h2_amp_mv"] == pytest.approx(mmc.H2_AMP_MV, rel=0.02)
    assert fig["h2_lag_deg"] == pytest.approx(mmc.H2_LAG_DEG, abs=0.1)
    assert fig["tank_amp_mv"] == pytest.approx(mmc.TANK_MV, rel=1e-3)
    assert fig["growth_per_ns"] == pytest.approx(1e-9 * mmc.GROWTH, rel=0.03)


def test_growth_rate_of_the_law_itself():
    """Samples of the logistic law give its rate back, and a flat start gives none."""
    mids = np.arange(40) * 12.5e-12
    amps = 1.0 / np.sqrt(1.0 + 99.0 * np.exp(-2.0 * 20e9 * mids))
    assert phases.growth_rate(amps, mids, 1.0) == pytest.approx(20e9, rel=0.01)
    assert phases.growth_rate(np.ones(40), mids, 1.0) is None


@pytest.mark.parametrize("name, message", [
    ("lo_decaying.raw", "not sustained"),
    ("lo_full_start.raw", "no growth rate"),
    ("lo_truncated.raw", "truncated"),
    ("lo_missing.raw", "cannot read"),
])
def test_lo_point_bad_input(name, message):
    with pytest.raises(phases.MeasureError, match=message):
        phases.measure_lo_point(str(CASES / name))


# ---------------------------------------------------------------------------
# Fit


def test_fit_linear_known_answer(tmp_path):
    """Linear data give the exact slope everywhere and the hand-computed seed."""
    points = fit.read_points(CASES / "points_linear.csv")
    assert [p["vtune_v"] for p in points] == pytest.approx([0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.7])
    table = fit.knot_table(points)
    assert table[:, 2] == pytest.approx(np.full(7, mmc.FIT_SLOPE), rel=1e-9)
    for v in (0.6, 1.0, 1.65):
        value = fit.hermite(table[:, 0], table[:, 1], table[:, 2], v)
        assert value == pytest.approx(mmc.FIT_OFFSET + mmc.FIT_SLOPE * v, abs=1e-9)
    # 81.2 GHz at the middle knot (1.1 V) is 76.83 fF, so sqrt(kT/C) is 0.2322 mV against 270 mV
    assert fit.seed_power(points, 27.0) == pytest.approx((0.23224e-3 / 0.27) ** 2, rel=1e-3)
    assert table[:, 3] == pytest.approx(1e-3 * (30.0 + 2.0 * table[:, 0]))
    print("  writing the parameter file")
    result = run_fit(CASES / "points_linear.csv", tmp_path / "snapquad_params.svh")
    assert result.returncode == 0, result.stderr
    assert "localparam int KNOTS = 7;" in (tmp_path / "snapquad_params.svh").read_text()


def test_fit_monotone_on_a_bend():
    """A curve that bends hard stays monotone between knots."""
    x = np.array([0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.7])
    y = np.array([86.0, 85.9, 85.8, 85.0, 81.0, 78.0, 77.5])
    m = fit.pchip_slopes(x, y)
    dense = [fit.hermite(x, y, m, v) for v in np.linspace(0.5, 1.7, 241)]
    assert np.all(np.diff(dense) <= 1e-12)
    assert np.all(m <= 0.0)


def test_fit_unwraps_lags():
    """A 2f lag that crosses 360 deg between knots is kept continuous."""
    points = fit.read_points(CASES / "points_linear.csv")
    lags = fit.knot_table(points)[:, 12]
    assert np.all(np.abs(np.diff(lags)) < 10.0)


@pytest.mark.parametrize("name, message", [
    ("points_no_growth_column.csv", "no column growth_per_ns"),
    ("points_garbled.csv", "f_ghz is '85.2z'"),
    ("points_too_few.csv", "2 fit points"),
    ("points_missing.csv", "cannot read"),
])
def test_fit_bad_input(tmp_path, name, message):
    result = run_fit(CASES / name, tmp_path / "snapquad_params.svh")
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "snapquad_params.svh").exists()


# ---------------------------------------------------------------------------
# Model and testbench in Icarus


def icarus(folder, model=ROOT / "model" / "snapquad.sv"):
    assert shutil.which("iverilog") and shutil.which("vvp"), \
        "Icarus Verilog is not on PATH, so this test cannot run"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "tb.vvp"),
                            str(model), str(ROOT / "model" / "tb_snapquad.sv")],
                           capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        return build
    return subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], capture_output=True, text=True,
                          timeout=300)


def test_model_known_answer(tmp_path):
    """The testbench's own zero-crossing figures match the fitted line."""
    assert run_fit(CASES / "points_linear.csv", tmp_path / "snapquad_params.svh").returncode == 0
    print("  running the model in Icarus")
    result = icarus(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    fig = run_model.model_figures(result.stdout, "Icarus")
    assert fig["failures"] == 0
    for v in (0.5, 0.6, 1.2, 1.7):
        key = run_model.label(v)
        assert fig[f"f_ghz_{key}"] == pytest.approx(mmc.FIT_OFFSET + mmc.FIT_SLOPE * v, rel=2e-6)
        assert fig[f"amp_0_mv_{key}"] == pytest.approx(30.0 + 2.0 * v, rel=1e-3)
        assert fig[f"amp_3_mv_{key}"] == pytest.approx(33.0 + 2.0 * v, rel=1e-3)
        assert fig[f"lag_0_deg_{key}"] == pytest.approx(92.0, abs=0.01)
        assert fig[f"lag_3_deg_{key}"] == pytest.approx(92.0, abs=0.01)
        assert fig[f"lag_2_deg_{key}"] == pytest.approx(87.0, abs=0.01)
        assert fig[f"phase_err_deg_{key}"] == pytest.approx(3.0, abs=0.01)
        assert fig[f"h2_amp_mv_{key}"] == pytest.approx(150.0 + 10.0 * v, rel=2e-3)


@pytest.mark.parametrize("slip, message", [
    ("phase + frequency_ghz * 1.0e-3 * STEP_PS", "FAIL: f_ghz_0p50"),
    ("wave(phase - lag_cycles[1])", "FAIL: lag_0_deg_0p50"),
    ("OUT_HN = -OUT_HP", "FAIL: h2_amp_0p50"),
])
def test_testbench_catches_a_broken_model(tmp_path, slip, message):
    """The testbench fails a model with twice the frequency, a Q+ lag of the wrong sign or a
    common-mode 160 GHz output."""
    broken = {
        "phase + frequency_ghz * 1.0e-3 * STEP_PS": "phase + 2.0 * frequency_ghz * 1.0e-3 * STEP_PS",
        "wave(phase - lag_cycles[1])": "wave(phase + lag_cycles[1])",
        "OUT_HN = -OUT_HP": "OUT_HN = OUT_HP",
    }[slip]
    text = (ROOT / "model" / "snapquad.sv").read_text()
    assert slip in text
    (tmp_path / "snapquad.sv").write_text(text.replace(slip, broken))
    assert run_fit(CASES / "points_linear.csv", tmp_path / "snapquad_params.svh").returncode == 0
    result = icarus(tmp_path, tmp_path / "snapquad.sv")
    assert result.returncode != 0
    assert message in result.stdout


def test_model_without_parameters_fails(tmp_path):
    result = icarus(tmp_path)
    assert result.returncode != 0
    assert "snapquad_params.svh" in result.stdout + result.stderr


def test_model_garbled_parameters_fail(tmp_path):
    assert run_fit(CASES / "points_linear.csv", tmp_path / "snapquad_params.svh").returncode == 0
    text = (tmp_path / "snapquad_params.svh").read_text()
    (tmp_path / "snapquad_params.svh").write_text(text.replace("endfunction", ""))
    assert icarus(tmp_path).returncode != 0


# ---------------------------------------------------------------------------
# Comparison with the transistors


def test_compare_worst_in_either_order():
    """f_err_pct is the worse simulator at the worse check point, whichever comes first."""
    points, model = {}, {}
    for k, v in enumerate(run_model.CHECK_VTUNE):
        key = run_model.label(v)
        points[key] = {"f_ghz": 80.0, "phase_err_deg": 0.1 * k, "h2_amp_mv": 150.0,
                       **{f"amp_{n}_mv": 30.0 for n in ("ip", "qp", "in", "qn")},
                       **{f"lag_{n}_deg": 90.0 * c for c, n in enumerate(("ip", "qp", "in", "qn"))}}
        model.update({f"f_ghz_{key}": 80.0, f"phase_err_deg_{key}": 0.0,
                      f"h2_amp_mv_{key}": 150.0, f"t_start_ps_{key}": 600.0})
        model.update({f"amp_{c}_mv_{key}": 30.0 for c in range(4)})
        model.update({f"lag_{c}_deg_{key}": 90.0 for c in range(4)})
    first, last = run_model.label(run_model.CHECK_VTUNE[0]), run_model.label(run_model.CHECK_VTUNE[-1])
    for worse, better in (("icarus", "verilator"), ("verilator", "icarus")):
        models = {worse: dict(model), better: dict(model)}
        models[worse][f"f_ghz_{last}"] = 80.4
        models[better][f"f_ghz_{first}"] = 79.9
        fig = run_model.compare(points, models)
        assert fig["f_err_pct"] == pytest.approx(0.5)
        assert fig[f"f_err_{worse}_pct"] == pytest.approx(0.5)
        assert fig[f"f_err_{better}_pct"] == pytest.approx(0.125)
        assert fig["f_lo_ghz"] == pytest.approx(79.9)
        assert fig["f_hi_ghz"] == pytest.approx(80.4)
