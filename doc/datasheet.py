#!/usr/bin/env python3
"""snapquad datasheet tables and curves."""

import argparse
import csv
import fnmatch
import os
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))
import phases  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.ticker  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

CONFIG = "signoff/snapquad.toml"
PENDING = "signoff/pending"
TABLES = "doc/datasheet_tables.rst"
NOT_RUN = "not in this run"
CORNER_ORDER = ("tt", "slow", "fast")
PLOT_PERIODS = 3


class SheetError(Exception):
    pass


def say(message):
    print(f"datasheet.py: {message}", flush=True)


def need(path):
    if not path.is_file():
        raise SheetError(f"{path} is missing")
    return path


# read the rows of the configuration and its limits
def load_rows(config):
    with open(need(ROOT / config), "rb") as stream:
        top = tomllib.load(stream)
    included = top.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        with open(need(ROOT / name), "rb") as stream:
            rows += [dict(row, own=False) for row in tomllib.load(stream).get("spec", [])]
    rows += [dict(row, own=True) for row in top.get("spec", [])]
    abouts = [row.get("about", row["name"]) for row in rows]
    if len(set(abouts)) != len(abouts):
        raise SheetError(f"{config}: two rows share one description, so the table can't tell them apart")
    return rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}"


def pending_rows():
    rows = []
    for line in need(ROOT / PENDING).read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key:
            rows.append((key, reason.strip()))
    return rows


# read signoff's tables of the run
def read_values(run):
    path = need(run / "spec" / "values.csv")
    values = {}
    try:
        with open(path, newline="") as stream:
            for line in csv.DictReader(stream):
                values.setdefault(line["row"], []).append(
                    (line["where"], float(line["value"]), line["netlist"]))
    except (KeyError, ValueError, csv.Error) as error:
        raise SheetError(f"{path}: unreadable ({error})") from None
    return values


def read_table(run):
    path = need(run / "spec" / "table.md")
    lines = path.read_text().splitlines()
    header = [cell.strip() for cell in lines[0].strip("|").split("|")] if lines else []
    wanted = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if header != wanted:
        raise SheetError(f"{path}: unexpected header {header}")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != len(wanted):
            raise SheetError(f"{path}: unreadable line {line!r}")
        table[cells[0]] = dict(zip(wanted, cells))
    return table


def extracted_cells(config):
    """Cells that the configuration runs on an extraction while the other cells stay schematics."""
    with open(need(ROOT / config), "rb") as stream:
        cells = tomllib.load(stream).get("cell", [])
    return [cell["name"] for cell in cells if cell.get("layout") or cell.get("extracted")]


def source_of(row, netlists, extracted=()):
    if row["figure"].startswith("model."):
        return "model"
    # signoff labels these runs "schematic" while any cell of the run stays a schematic
    schematic = "schematic" if not extracted else f"{', '.join(extracted)} extracted, other blocks schematic"
    words = {"schematic": schematic, "layout": "extracted", "configured": "configured netlist"}
    return ", ".join(sorted({words.get(netlist, netlist) for netlist in netlists}))


def typical_of(values):
    nominal = [value for where, value, _ in values if where == "tt"]
    if nominal:
        return f"{nominal[0]:.5g}"
    swept = [(where, value) for where, value, _ in values
             if where.startswith("tt") and "sample" not in where]
    if swept:
        return ", ".join(f"{value:.5g} ({where[2:].strip(' _')})" for where, value in swept)
    seeds = [value for where, value, _ in values if where.startswith("tt") and "sample" in where]
    if seeds:
        return f"{statistics.median(seeds):.5g} (median of {len(seeds)} seeds)"
    return "not run at tt"


def row_cells(row, values, table, pending, extracted=()):
    about = row.get("about", row["name"])
    found = table.get(about)
    mine = values.get(row["name"], [])
    if found is None:
        if mine:
            raise SheetError(f"row {row['name']} has values but no line in spec/table.md")
        cells = [NOT_RUN, "", "", "", NOT_RUN]
    elif not mine:
        cells = ["no value", "", "", "", found["Status"]]
    else:
        cells = [found["Worst"], found["Where"], typical_of(mine),
                 source_of(row, [netlist for _, _, netlist in mine], extracted), found["Status"]]
    if any(fnmatch.fnmatchcase(f"snapquad:spec:{row['name']}", key) for key, _ in pending):
        cells[4] += ", open in signoff/pending"
    return [about, limit_text(row), row.get("unit", "")] + cells


def rst_table(title, rows):
    header = ["Parameter", "Limit", "Unit", "Worst", "Worst at", "Typical", "Netlist", "Status"]
    lines = [title, "~" * len(title), "", ".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines + [""]


# find the runs of one bench
def bench_runs(run, bench):
    folder = run / "spec" / bench
    return sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []


def corner_rank(name):
    corner = name.split("_")[0]
    return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), name)


def quad_run(run, corner):
    folder = run / "spec" / "quad" / corner
    try:
        return phases.Run(str(need(folder / "quad.raw")))
    except phases.MeasureError as error:
        raise SheetError(str(error)) from None


def save(figure, path, source):
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Description": f"Generated by doc/datasheet.py from {source}"})
    plt.close(figure)
    size = path.stat().st_size
    say(f"wrote {path.relative_to(ROOT)} ({size // 1024} kB) from {source}")
    return path


# draw the curves
def plot_tune(run, out):
    runs = sorted((path for path in bench_runs(run, "tune") if "sample" not in path.name),
                  key=lambda path: corner_rank(path.name))
    if not runs:
        raise SheetError(f"{run}/spec/tune holds no tune runs with nominal devices")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for folder in runs:
        raws = sorted(str(path) for path in folder.glob("tune_*.raw"))
        if len(raws) != 5:
            raise SheetError(f"{folder} holds {len(raws)} tune_*.raw files, 5 needed")
        label = folder.name.replace("_temp_", ", ") + (" C" if "_temp_" in folder.name else "")
        try:
            figures = phases.measure_tune(raws)
        except phases.MeasureError as error:
            # the bench's own post failed the same way, so the tune rows have no value; say so
            say(f"no tune curve for {folder.name}: {error}")
            axes.plot([], [], linestyle="none", marker="x", color="0.4",
                      label=f"{label}: no value, oscillation not sustained")
            continue
        vtune = [figures[f"vtune_{k}_v"] for k in range(5)]
        frequency = [figures[f"f_{k}_ghz"] for k in range(5)]
        axes.plot(vtune, frequency, marker="o", label=label)
    axes.axhspan(79.0, 81.0, color="0.85", label="79 to 81 GHz")
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("Frequency (GHz)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    return save(figure, out / "datasheet_tune.png", ", ".join(os.path.relpath(path, ROOT) for path in runs))


def last_periods(record, periods):
    t_rise, t_fall = phases.enable_edges(record)
    crossings = phases.Crossings(record.t, record.vec("v(out_ip)"))
    edges = phases.window_end_crossings(record, crossings, t_fall, periods, t_start=t_rise)
    return edges[0], edges[-1]


def plot_outputs(run, out):
    record = quad_run(run, "tt")
    start, stop = last_periods(record, PLOT_PERIODS)
    inside = (record.t >= start) & (record.t <= stop)
    time_ps = 1e12 * (record.t[inside] - start)
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for name, label in zip(phases.OUTPUTS, phases.LABELS):
        axes.plot(time_ps, 1e3 * record.vec(name)[inside], label=label)
    axes.set_xlabel("Time (ps)")
    axes.set_ylabel("Output (mV)")
    axes.margins(y=0.3)
    axes.legend(fontsize=7, ncol=4, loc="upper center")
    axes.grid(alpha=0.3)
    return save(figure, out / "datasheet_outputs.png", os.path.relpath(record.path, ROOT))


def plot_p160(run, out):
    record = quad_run(run, "tt")
    start, stop = last_periods(record, PLOT_PERIODS)
    inside = (record.t >= start) & (record.t <= stop)
    difference = record.vec("v(out_hp)") - record.vec("v(out_hn)")
    figure, axes = plt.subplots(figsize=(5, 2.6))
    axes.plot(1e12 * (record.t[inside] - start), 1e3 * difference[inside], color="C4")
    axes.set_xlabel("Time (ps)")
    axes.set_ylabel("OUT_HP - OUT_HN (mV)")
    axes.grid(alpha=0.3)
    return save(figure, out / "datasheet_p160.png", os.path.relpath(record.path, ROOT))


def plot_mismatch(values, limit, out):
    seeds = [(where, value) for where, value, _ in values.get("phase_error", []) if "sample" in where]
    if not seeds:
        raise SheetError("spec/values.csv holds no phase_error values over mismatch seeds")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    corners = sorted({where.split()[0] for where, _ in seeds}, key=corner_rank)
    for corner in corners:
        mine = [(int(re.search(r"sample (\d+)", where).group(1)), value)
                for where, value in seeds if where.split()[0] == corner]
        axes.plot(*zip(*sorted(mine)), marker="o", linestyle="none", label=corner)
    axes.axhline(limit, color="C3", linestyle="--", label="limit")
    axes.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.set_xlabel("Mismatch sample")
    axes.set_ylabel("Phase error (deg)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    return save(figure, out / "datasheet_mismatch.png", f"{len(seeds)} phase_error values in spec/values.csv")


def plot_startup(run, out):
    corner = "slow" if (run / "spec" / "quad" / "slow").is_dir() else "tt"
    if corner != "slow":
        say("the run has no nominal quad run at slow, so start-up is drawn at tt")
    record = quad_run(run, corner)
    t_rise, t_fall = phases.enable_edges(record)
    crossings = [phases.Crossings(record.t, record.vec(name)) for name in phases.OUTPUTS]
    edges = crossings[0].rise[(crossings[0].rise > t_rise) & (crossings[0].rise <= t_fall)]
    times, errors = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        found = phases.ring_phase_errors(crossings, start, stop, stop - start)
        if all(error is not None for error in found):
            times.append(1e9 * (stop - t_rise))
            errors.append(max(abs(error) for error in found))
    if not times:
        raise SheetError(f"{record.path}: no whole period with all four outputs after EN rises")
    settle = phases.measure_quad(record.path)["t_settle_ns"]
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(times, errors, marker=".", color="C0")
    axes.axhline(5.0, color="C3", linestyle="--", label="5 deg")
    axes.axvline(settle, color="C2", linestyle=":", label=f"t_settle {settle:.2f} ns")
    axes.set_yscale("log")
    axes.set_xlabel(f"Time from EN rising (ns), {corner}")
    axes.set_ylabel("Phase error (deg)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    return save(figure, out / "datasheet_startup.png", os.path.relpath(record.path, ROOT)), corner


# write the generated file
def write_tables(run, out, rows, values, table, pending, plots):
    shown = os.path.relpath(run, ROOT)
    held = [f"{bench.name} ({', '.join(path.name for path in bench_runs(run, bench.name))})"
            for bench in sorted((run / "spec").iterdir()) if bench.is_dir()]
    lines = [f".. Generated by doc/datasheet.py from {shown}. Do not edit; run make datasheet.", "",
             f"This section is generated by ``doc/datasheet.py`` from the run folder ``{shown}``, "
             f"which holds these runs: {'; '.join(held)}.", "",
             f"Worst is over every corner and sample that the run holds for the row, and Worst at names it. "
             f"Typical is the value at tt with nominal devices, each tt value with its condition where the row "
             f"sweeps one, or the median of the tt samples where the row has only samples. A row that the "
             f"run holds no figure for "
             f"says \"{NOT_RUN}\".", ""]
    extracted = extracted_cells(CONFIG)
    lines += rst_table("Specification", [row_cells(row, values, table, pending, extracted)
                                         for row in rows if not row["own"]])
    lines += rst_table("Project rows", [row_cells(row, values, table, pending, extracted)
                                        for row in rows if row["own"]])
    lines += ["Curves", "~~~~~~", ""]
    for path, caption in plots:
        lines += [f".. figure:: {path.name}", "", f"   {caption} (run ``{shown}``).", ""]
    lines += [".. open-rows", "",
              "These rows stand in ``signoff/pending`` as this file is generated. Each reason is quoted "
              "from that file with its own figures, which come from earlier runs, not from the run above.", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Row", "     - Reason"]
    for key, reason in pending:
        lines += [f"   * - ``{key}``", f"     - {reason}"]
    (out / Path(TABLES).name).write_text("\n".join(lines) + "\n")
    say(f"wrote {TABLES} with {len(rows)} rows and {len(pending)} open rows")


def main(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet's tables and curves from one run folder.")
    parser.add_argument("run", nargs="?", default="build/signoff/snapquad",
                        help="folder of signoff run or signoff sim (default build/signoff/snapquad)")
    args = parser.parse_args(argv)
    run = (ROOT / args.run).resolve()
    out = ROOT / "doc"
    try:
        # read the rows and the run's tables
        if not run.is_dir():
            raise SheetError(f"run folder {args.run} is missing")
        say(f"reading {args.run}")
        rows = load_rows(CONFIG)
        values = read_values(run)
        table = read_table(run)
        pending = pending_rows()
        unknown = sorted(set(values) - {row["name"] for row in rows})
        if unknown:
            raise SheetError(f"spec/values.csv has rows that {CONFIG} lacks: {', '.join(unknown)}")

        # draw the curves
        limit = next(row["max"] for row in rows if row["name"] == "phase_error")
        startup, corner = plot_startup(run, out)
        plots = [
            (plot_tune(run, out), "Frequency against VTUNE at each corner and temperature, nominal devices"),
            (plot_outputs(run, out), f"The four 80 GHz outputs at tt, nominal devices, last {PLOT_PERIODS} "
                                     f"periods before EN falls"),
            (plot_p160(run, out), "The 160 GHz output across its 100 ohm load at tt, nominal devices, "
                                  "over the same periods"),
            (plot_mismatch(values, limit, out), "Phase error of each mismatch sample at each corner"),
            (startup, f"Start-up at {corner}, nominal devices: largest phase error of each period from the "
                      f"EN edge, and t_settle, which also waits for half the final amplitude"),
        ]

        # write the tables
        write_tables(run, out, rows, values, table, pending, plots)
    except (SheetError, phases.MeasureError, OSError) as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
