#!/usr/bin/env python3
"""snapquad model bench"""

import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))
import phases  # noqa: E402

FIT_VTUNE = (0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.7)
CHECK_VTUNE = (0.6, 0.8, 1.2, 1.4, 1.6)
MOST_JOBS = 4
SIMULATOR_TOLERANCE = 1e-6   # relative, for every figure the two simulators print
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.eE+-]+)$")
SAVED = ("v(vtune) v(out_ip) v(out_qp) v(out_in) v(out_qn) v(out_hp) v(out_hn) "
         "v(b_ip) v(b_qp) v(b_in) v(b_qn)")

# The kick puts about 30 mV on each tank, a ninth of the final swing, I first and Q a quarter
# period later, so each run starts in quadrature and still shows its envelope growing.
BENCH = """\
* supply, 0.2 ohm source
vsupply vsup 0 {{vdd}}
rsupply vsup vcc 0.2

* reference current
iref vcc iref 0.5m
riref vcc iref 1meg

* enable held high through 1 kohm
ven en_src 0 {{vdd}}
ren en_src en 1k

* tuning voltage through the loop-filter resistance
vtune_src vtune_in 0 {vtune}
rtune vtune_in vtune 1k

* 50 ohm loads and the 100 ohm differential load
rl_ip out_ip 0 50
rl_qp out_qp 0 50
rl_in out_in 0 50
rl_qn out_qn 0 50
rl_h out_hp out_hn 100

* quadrature kick
ikick_ip 0 b_ip pwl(0 0 20p 0 21p 2.5m 22p 0)
ikick_in b_in 0 pwl(0 0 20p 0 21p 2.5m 22p 0)
ikick_qp 0 b_qp pwl(0 0 23p 0 24p 2.5m 25p 0)
ikick_qn b_qn 0 pwl(0 0 23p 0 24p 2.5m 25p 0)

.options method=gear reltol=1e-4
.save {saved}
.tran 0.2p 1n 0 0.2p

.control
run
rusage time
write {name}.raw {saved}
.endc
.end
"""


class BenchError(Exception):
    """A run, the fit or a model run failed; the message says which."""


def say(message):
    print(f"run_model.py: {message}", file=sys.stderr, flush=True)


def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set; run this bench through signoff")
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names {values[name]}, which does not exist")
    return values


def label(vtune):
    return f"{vtune:.2f}".replace(".", "p")


def top_netlist(netlist):
    """The top netlist's own lines: the cells' files are dropped, because signoff's netlist
    holds the cells, and other includes are made absolute."""
    cells = set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(),
                           re.MULTILINE | re.IGNORECASE))
    if not cells:
        raise BenchError(f"{netlist} holds no subcircuit")
    lines = []
    for line in (ROOT / "spice" / "snapquad.spice").read_text().splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            name = match.group(1).strip("'\"")
            if Path(name).stem in cells:
                continue
            line = f".include {ROOT / 'spice' / name}"
        lines.append(line)
    return "\n".join(lines)


def write_deck(folder, vtune, env, top):
    name = f"lo_{label(vtune)}"
    text = (f"snapquad model run at VTUNE {vtune:.2f} V\n"
            f".include {env['SIGNOFF_HEADER']}\n"
            f".include {env['SIGNOFF_NETLIST']}\n\n"
            f"{top}\n\n"
            + BENCH.format(vtune=vtune, saved=SAVED, name=name))
    (folder / f"{name}.sp").write_text(text)
    return name


def simulate(folder, name):
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice stopped with exit {status} on {name}.sp; see {log}")
    for line in text.splitlines():
        if re.match(r"^\s*(Error|doAnalyses:)", line):
            raise BenchError(f"{name}.sp: {line.strip()}; see {log}")
    if not (folder / f"{name}.raw").is_file():
        raise BenchError(f"{name}.sp wrote no raw file; see {log}")
    times = re.findall(r"^Total analysis time \(seconds\) = (\S+)", text, re.MULTILINE)
    if not times:
        raise BenchError(f"{name}.sp did not finish its transient; see {log}")
    say(f"{name} done in {float(times[-1]):.0f} s")
    return name


def transistor_runs(folder, env, jobs):
    top = top_netlist(env["SIGNOFF_NETLIST"])
    points = sorted(FIT_VTUNE + CHECK_VTUNE)
    names = {v: write_deck(folder, v, env, top) for v in points}
    say(f"simulating {len(points)} points, {jobs} at once")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, folder, names[v]) for v in points]
        for future in futures:
            future.result()

    # Gather the logs in run.log, as a deck bench has
    with open(folder / "run.log", "w") as out:
        for v in points:
            out.write((folder / f"{names[v]}.log").read_text(errors="replace"))

    rows = []
    for v in points:
        try:
            figures = phases.measure_lo_point(str(folder / f"{names[v]}.raw"))
        except phases.MeasureError as e:
            raise BenchError(str(e)) from None
        # Knots are placed at the source's voltage, as the tune bench sets it; the pin sits
        # a few mV away through the 1 kohm.
        pin = figures.pop("vtune_v")
        if abs(pin - v) > 20e-3:
            raise BenchError(f"{names[v]}: v(vtune) is {pin:.6f} V, not near {v:.2f} V")
        rows.append(dict(role="fit" if v in FIT_VTUNE else "check", point=label(v), vtune_v=v,
                         vtune_pin_v=pin, **figures))
    with open(folder / "points.csv", "w", newline="") as f:
        writer = csv.DictWriter(f, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return {row["point"]: row for row in rows}


def command(args, folder, what):
    result = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    (folder / f"{what}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-5:])
        raise BenchError(f"{what} failed with exit {result.returncode}:\n{tail}")
    return result.stdout


def model_figures(text, what):
    figures = {}
    for line in text.splitlines():
        if line.startswith("FAIL"):
            raise BenchError(f"{what}: {line}")
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if "PASS" not in text.split() or not figures.get("checks"):
        raise BenchError(f"{what}: the testbench did not pass")
    return figures


def model_runs(folder):
    sources = [str(ROOT / "model" / "snapquad.sv"), str(ROOT / "model" / "tb_snapquad.sv")]
    say("running the model in Icarus")
    command(["iverilog", "-g2012", "-I", str(folder), "-o", "tb_snapquad.vvp", *sources],
            folder, "icarus_build")
    icarus = model_figures(command(["vvp", "-n", "tb_snapquad.vvp"], folder, "icarus"),
                           "Icarus")
    say("running the model in Verilator")
    command(["verilator", "--binary", "--timing", "--build-jobs", "1", "-I" + str(folder),
             "--Mdir", "verilator", "--top-module", "tb_snapquad", "-o", "tb_snapquad",
             *sources], folder, "verilator_build")
    verilator = model_figures(command([str(folder / "verilator" / "tb_snapquad")], folder,
                                      "verilator"), "Verilator")
    if set(icarus) != set(verilator):
        raise BenchError("Icarus and Verilator print different figures")
    for name in icarus:
        a, b = icarus[name], verilator[name]
        if abs(a - b) > SIMULATOR_TOLERANCE * max(1.0, abs(a), abs(b)):
            raise BenchError(f"{name} is {a} in Icarus and {b} in Verilator")
    return {"icarus": icarus, "verilator": verilator}


def db(ratio):
    return 20.0 * math.log10(ratio)


def p160_dbm(amp_mv):
    return 10.0 * math.log10((1e-3 * amp_mv) ** 2 / (2.0 * phases.R_P160) / 1e-3)


def compare(points, models):
    fig = {}
    for simulator, model in models.items():
        errors = [abs(model[f"f_ghz_{label(v)}"] / points[label(v)]["f_ghz"] - 1.0)
                  for v in CHECK_VTUNE]
        fig[f"f_err_{simulator}_pct"] = 100.0 * max(errors)
    fig = {"f_err_pct": max(fig.values()), **fig}

    model = models["icarus"]
    grid = [name for name in model if name.startswith("f_ghz_")]
    fig["f_lo_ghz"] = min(m[name] for m in models.values() for name in grid)
    fig["f_hi_ghz"] = max(m[name] for m in models.values() for name in grid)

    amp_err, lag_err, h2_err = 0.0, 0.0, 0.0
    for v in CHECK_VTUNE:
        point, key = points[label(v)], label(v)
        for m in models.values():
            for c, output in enumerate(phases.LABELS):
                name = output[4:].lower()
                amp_err = max(amp_err, abs(db(m[f"amp_{c}_mv_{key}"] / point[f"amp_{name}_mv"])))
                nxt = phases.LABELS[(c + 1) % 4][4:].lower()
                lag = (point[f"lag_{nxt}_deg"] - point[f"lag_{name}_deg"]) % 360.0
                lag_err = max(lag_err, abs(phases.wrap180(m[f"lag_{c}_deg_{key}"] - lag)))
            h2_err = max(h2_err, abs(db(m[f"h2_amp_mv_{key}"] / point["h2_amp_mv"])))
    fig["amp_err_db"] = amp_err
    fig["lag_err_deg"] = lag_err
    fig["p160_err_db"] = h2_err

    fig["phase_err_deg"] = max(model[f"phase_err_deg_{label(v)}"] for v in CHECK_VTUNE)
    fig["phase_err_transistor_deg"] = max(points[label(v)]["phase_err_deg"] for v in CHECK_VTUNE)
    fig["amp_spread_db"] = max(
        db(max(model[f"amp_{c}_mv_{label(v)}"] for c in range(4))
           / min(model[f"amp_{c}_mv_{label(v)}"] for c in range(4))) for v in CHECK_VTUNE)
    fig["p160_dbm"] = min(p160_dbm(model[f"h2_amp_mv_{label(v)}"]) for v in CHECK_VTUNE)
    fig["t_start_ns"] = 1e-3 * max(model[name] for name in model if name.startswith("t_start_ps_"))
    for v in CHECK_VTUNE:
        fig[f"f_transistor_{label(v)}_ghz"] = points[label(v)]["f_ghz"]
        fig[f"f_model_{label(v)}_ghz"] = model[f"f_ghz_{label(v)}"]
    return fig


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        jobs = int(os.environ.get("SNAPQUAD_MODEL_JOBS", MOST_JOBS))
        if not 1 <= jobs <= MOST_JOBS:
            raise BenchError(f"SNAPQUAD_MODEL_JOBS is {jobs}; 1 to {MOST_JOBS} allowed")
        points = transistor_runs(folder, env, jobs)

        say("fitting")
        command([sys.executable, str(ROOT / "model" / "fit.py"), "points.csv",
                 "-o", "snapquad_params.svh", "--temp", env["SIGNOFF_TEMP"]], folder, "fit")
        models = model_runs(folder)
        figures = compare(points, models)
    except (BenchError, OSError, ValueError, KeyError) as e:
        print(f"run_model.py: error: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
