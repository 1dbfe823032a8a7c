"""Datasheet plots of sulharmix, run by `make datasheet` (mk/datasheet.mk)."""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

WIDTH_IN = 8.0
DPI = 100
MAX_BYTES = 100_000


class PlotError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path.read_text()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: unparsed number \"{text}\"") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text} is not finite")
    return value


def commit_of(root):
    def git(*arguments):
        result = subprocess.run(["git", "-C", str(root), *arguments],
                                capture_output=True, text=True)
        if result.returncode:
            raise PlotError(f"git {' '.join(arguments)} in {root}: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short=7", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        return f"commit {commit} with local changes"
    return f"commit {commit}"


def run_commit(folder):
    text = read_text(Path(folder) / "commit").strip()
    if not re.fullmatch(r"commit [0-9a-f]{7,}( with local changes)?", text):
        raise PlotError(f"{folder}/commit: unparsed \"{text}\"")
    return text


def limit(limits, row, key):
    for spec in limits.get("spec", []):
        if spec.get("name") == row and key in spec:
            return float(spec[key])
    raise PlotError(f"no {key} of row {row} in the limits")


def corner_names(limits):
    names = [corner["name"] for corner in limits.get("corner", [])]
    if not names:
        raise PlotError("no [[corner]] in the limits")
    return names


def printed_figures(text, where):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = number(match.group(2), where)
    return figures


def save(figure, path, description):
    figure.savefig(path, dpi=DPI, metadata={"Description": description,
                                            "Software": "doc/plot.py, matplotlib"})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        Path(path).unlink()
        raise PlotError(f"{path}: {size} bytes, more than {MAX_BYTES}")


def caption(figure, text):
    figure.text(0.01, 0.01, textwrap.fill(text, 125), fontsize=7.5, ha="left", va="bottom")


# corners and crossings

def sign_off_run(folder, root):
    folder = Path(folder)
    report = json.loads(read_text(folder / "report.json"))
    inputs = report.get("inputs")
    if not inputs:
        raise PlotError(f"{folder}/report.json: no inputs")

    # a report whose inputs no longer match the tree is from another state of the project
    for name, digest in inputs.items():
        path = Path(root) / name
        if not path.is_file():
            raise PlotError(f"{name}, an input of {folder}/report.json, is missing")
        if hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            raise PlotError(f"{name} differs from the one that {folder}/report.json judged, "
                            "so the sign-off run must be repeated")

    view = "extracted core" if "build/layout/sulharmix_core.gds" in inputs else "schematic"
    values = {}
    with open(folder / "spec" / "values.csv", newline="") as channel:
        rows = csv.DictReader(channel)
        if rows.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise PlotError(f"{folder}/spec/values.csv: unexpected header {rows.fieldnames}")
        for row in rows:
            key = (row["row"], row["where"])
            if key in values:
                raise PlotError(f"{folder}/spec/values.csv: {key} given twice")
            values[key] = number(row["value"], f"{folder}/spec/values.csv")
    return values, view


def crossing_figures(path, commit, names):
    text = read_text(path)
    if f"commit {commit}" not in text:
        raise PlotError(f"{path} does not name commit {commit}")
    header = None
    figures = {}
    for line in text.splitlines():
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[:2] == ["bench", "figure"]:
            header = cells
        elif header and len(cells) == len(header) and cells[0] == "chain":
            for name in names:
                if name not in header:
                    raise PlotError(f"{path}: no column {name}")
                figures[(cells[1], name)] = number(cells[header.index(name)], path)
    for figure in ("irr_db", "gain_db"):
        for name in names:
            if (figure, name) not in figures:
                raise PlotError(f"{path}: no chain {figure} at {name}")
    return figures


def plot_corners(arguments):
    limits = tomllib.loads(read_text(arguments.limits))
    corners = corner_names(limits)
    crossings = arguments.crossing_names.split(",")
    values, view = sign_off_run(arguments.report, arguments.root)
    crossed = crossing_figures(arguments.crossings, arguments.crossings_commit, crossings)
    run = commit_of(arguments.root)

    rows = (("irr", "irr_db", "IRR (dB)"), ("gain", "gain_db", "conversion gain (dB)"))
    figure, axes = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.6))
    positions = range(len(corners) + len(crossings))
    for axis, (row, figure_name, label) in zip(axes, rows):
        at_corners = []
        for corner in corners:
            if (row, corner) not in values:
                raise PlotError(f"{arguments.report}/spec/values.csv: no {row} at {corner}")
            at_corners.append(values[(row, corner)])
        at_crossings = [crossed[(figure_name, name)] for name in crossings]

        axis.plot(range(len(corners)), at_corners, "o", color="tab:blue",
                  label=f"corner, {view}")
        axis.plot(range(len(corners), len(positions)), at_crossings, "s",
                  markerfacecolor="white", color="tab:orange", label="crossing, schematic")
        for position, value in zip(positions, at_corners + at_crossings):
            axis.annotate(f"{value:.2f}", (position, value), textcoords="offset points",
                          xytext=(0, 6), ha="center", fontsize=7)

        bound = limit(limits, row, "min")
        axis.axhline(bound, color="tab:red", linestyle="--", linewidth=1)
        axis.text(len(corners) - 0.5, bound, f" limit {bound:g} dB", color="tab:red",
                  ha="left", va="bottom", fontsize=7)
        axis.axvline(len(corners) - 0.5, color="grey", linewidth=0.6)
        top = max(at_corners + at_crossings)
        axis.set_ylim(bound - 0.15 * (top - bound) - 0.5, top + 0.12 * (top - bound) + 0.5)
        axis.set_xticks(list(positions), corners + crossings, rotation=40, ha="right", fontsize=8)
        axis.set_ylabel(label)
        axis.grid(axis="y", linewidth=0.3)
    axes[0].legend(fontsize=7, loc="lower left")

    figure.suptitle("Chain IRR and gain at the locked corners and the crossings", fontsize=10)
    runs = (f"Corners: signoff run {arguments.config}, {run}, {view}. "
            f"Crossings: make crossings, commit {arguments.crossings_commit}, schematic.")
    caption(figure, runs)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, arguments.output, "generated by doc/plot.py corners. " + runs)


# Monte Carlo

def read_record(path):
    lines = read_text(path).splitlines()
    if len(lines) < 3 or not lines[0].startswith("# generated by "):
        raise PlotError(f"{path}: no generated first line")
    match = re.search(r"` from (.+)$", lines[0])
    if not match:
        raise PlotError(f"{path}: the first line names no run")
    names = lines[1].split()
    if names[:2] != ["sample", "seed"]:
        raise PlotError(f"{path}: unexpected columns {names}")
    samples = []
    for line in lines[2:]:
        fields = line.split()
        if len(fields) != len(names):
            raise PlotError(f"{path}: unparsed line \"{line}\"")
        samples.append({name: number(field, path) for name, field in zip(names, fields)})
    seeds = [sample["seed"] for sample in samples]
    if len(set(seeds)) != len(seeds):
        raise PlotError(f"{path}: a seed is given twice")
    return samples, match.group(1)


def plot_montecarlo(arguments):
    limits = tomllib.loads(read_text(arguments.limits))
    samples, run = read_record(arguments.record)
    irr = np.array([sample["irr_db"] for sample in samples])
    bound = limit(limits, "irr_mismatch", "min")

    figure, axis = plt.subplots(figsize=(WIDTH_IN, 3.8))
    low = math.floor(min(irr.min(), bound) - 1)
    high = math.ceil(irr.max() + 1)
    axis.hist(irr, bins=np.arange(low, high + 0.5, 0.5), color="tab:blue", edgecolor="white")
    axis.axvline(bound, color="tab:red", linestyle="--", linewidth=1)
    axis.text(bound, axis.get_ylim()[1] * 0.95, f" limit of a sample, {bound:g} dB",
              color="tab:red", fontsize=8, va="top")
    mean = irr.mean()
    deviation = irr.std(ddof=1)
    axis.axvline(mean, color="black", linewidth=0.8)
    axis.text(0.99, 0.95, f"{len(irr)} samples\nmean {mean:.2f} dB (line)\n"
              f"standard deviation {deviation:.2f} dB\nlowest {irr.min():.2f} dB",
              transform=axis.transAxes, ha="right", va="top", fontsize=8)
    axis.set_xlabel("IRR at IFP/IFN (dB)")
    axis.set_ylabel("samples per 0.5 dB")
    axis.set_title(f"Chain IRR over {len(irr)} mismatch samples at tt, schematic", fontsize=10)
    caption(figure, f"From {arguments.record}, {run}.")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, arguments.output, f"generated by doc/plot.py montecarlo from {arguments.record}, {run}")


# loop gain

def read_columns(path, names):
    """The named leading columns of a record whose first line names them."""
    lines = read_text(path).splitlines()
    header = lines[0].split() if lines else []
    if header[:len(names)] != names:
        raise PlotError(f"{path}: columns {header}, {names} first expected")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise PlotError(f"{path}: unparsed line \"{line}\"")
        rows.append([number(field, path) for field in fields[:len(names)]])
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} rows")
    return np.array(rows)


def view_of(folder, cell):
    schematic = Path(folder) / "netlists" / f"{cell}.schematic.spice"
    extracted = Path(folder) / "netlists" / f"{cell}.spice"
    if schematic.is_file():
        return "schematic"
    if extracted.is_file() and "extracted" in read_text(extracted).splitlines()[0]:
        return "extracted core"
    raise PlotError(f"{folder}/netlists: no netlist of {cell}")


def plot_loop(arguments):
    folder = Path(arguments.run) / "spec" / "loop" / "tt"
    data = read_columns(folder / "loop.txt", ["frequency", "t_dm_db", "t_dm_deg", "t_cm_db", "t_cm_deg",
                                              "t_dm_open_db", "t_dm_open_deg"])
    printed = printed_figures(read_text(folder / "run.log"), folder / "run.log")
    names = ("dm_unity_mhz", "dm_margin_driven_deg", "dm_unity_open_mhz", "dm_margin_open_deg")
    for name in names:
        if name not in printed:
            raise PlotError(f"{folder}/run.log: no {name}")
    frequency = data[:, 0]
    states = (
        ("mixer source driven", data[:, 1], data[:, 2], printed["dm_unity_mhz"], printed["dm_margin_driven_deg"],
         "tab:blue", (12, 18)),
        ("no mixer switch conducting", data[:, 5], data[:, 6], printed["dm_unity_open_mhz"],
         printed["dm_margin_open_deg"], "tab:orange", (12, -30)),
    )

    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, 5.0))
    magnitude.axhline(0, color="grey", linewidth=0.6)
    phase.axhline(-180, color="grey", linewidth=0.6)
    for label, gain, angle, unity_mhz, margin, color, offset in states:
        unity = unity_mhz * 1e6
        magnitude.semilogx(frequency, gain, color=color, label=label)
        magnitude.annotate(f"unity gain at {unity_mhz:.1f} MHz", (unity, 0), xytext=offset,
                           textcoords="offset points", fontsize=8,
                           arrowprops={"arrowstyle": "->", "linewidth": 0.6})
        phase.semilogx(frequency, angle, color=color)
        phase.axvline(unity, color=color, linestyle=":", linewidth=0.8)
        phase.annotate(f"phase margin {margin:.1f} degrees", (unity, margin - 180), xytext=offset,
                       textcoords="offset points", fontsize=8,
                       arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    magnitude.set_ylabel("|T| (dB)")
    magnitude.legend(fontsize=8, loc="lower left")
    phase.set_ylabel("phase of T (degrees)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_yticks(range(-270, 1, 45))
    for axis in (magnitude, phase):
        axis.grid(which="both", linewidth=0.3)

    view = view_of(arguments.run, "sulharmix_ifamp")
    run = run_commit(arguments.run)
    magnitude.set_title(f"Differential loop gain of the I amplifier at tt, {view}", fontsize=10)
    text = f"signoff sim signoff/sulharmix.toml loop --corner tt --samples 0, {run}, {view}."
    caption(figure, text)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, arguments.output, "generated by doc/plot.py loop. " + text)


# test mode

def plot_testmode(arguments):
    folder = Path(arguments.run) / "spec" / "testmode" / arguments.sample
    wave = read_columns(folder / "testmode.txt", ["time", "v(test)"])
    printed = printed_figures(read_text(folder / "command.log"), folder / "command.log")
    windows = {}
    for line in read_text(folder / "testmode_windows.txt").splitlines():
        if line.startswith("*") or not line.strip():
            continue
        state, start = line.split()
        windows[int(state)] = number(start, folder / "testmode_windows.txt")
    states = range(8)
    readings = []
    references = []
    for state in states:
        for name in (f"state{state}_test_v", f"state{state}_reference_gain"):
            if name not in printed:
                raise PlotError(f"{folder}/command.log: no {name}")
        if state not in windows:
            raise PlotError(f"{folder}/testmode_windows.txt: no state {state}")
        readings.append(printed[f"state{state}_test_v"])
        references.append(printed[f"state{state}_reference_gain"])

    # a run without the sequencer image leaves TEST still
    if min(readings) < 1e-3:
        raise PlotError(f"{folder}: TEST carries no tone ({min(readings):.3g} V), "
                        "so the sequencer did not run")

    figure, (trace, bars) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.6),
                                         gridspec_kw={"height_ratios": [3, 2]})
    trace.plot(wave[:, 0] * 1e6, wave[:, 1], color="tab:blue", linewidth=0.5)
    for state in states:
        start = windows[state] * 1e6
        trace.axvspan(start, start + 1, color="tab:orange", alpha=0.2, linewidth=0)
        trace.text(start + 0.5, 0.25, f"state {state}", transform=trace.get_xaxis_transform(),
                   ha="center", va="center", fontsize=7)
    trace.text(0.01, 0.12, "shaded: read windows", transform=trace.transAxes, fontsize=7)
    trace.set_xlabel("time (us)")
    trace.set_ylabel("TEST (V)")
    trace.set_xlim(wave[0, 0] * 1e6, wave[-1, 0] * 1e6)

    # each side relative to its own mean, because the reading and the reference differ in scale
    reading_db = 20 * np.log10(np.array(readings) / np.mean(readings))
    reference_db = 20 * np.log10(np.array(references) / np.mean(references))
    offset = 0.2
    bars.bar(np.array(states) - offset, reading_db, width=0.4, label="TEST amplitude, transient")
    bars.bar(np.array(states) + offset, reference_db, width=0.4, label="IF gain, .ac reference")
    bars.axhline(0, color="grey", linewidth=0.6)
    bars.set_xticks(list(states), [f"state {state}\n{'I' if state % 2 == 0 else 'Q'}"
                                   for state in states], fontsize=7)
    bars.set_ylabel("from the mean (dB)")
    bars.legend(fontsize=7, loc="lower right")
    if "agreement_db" in printed:
        bars.text(0.01, 0.95, f"agreement {printed['agreement_db']:.4f} dB", fontsize=8,
                  transform=bars.transAxes, va="top")

    view = view_of(arguments.run, "sulharmix_core")
    run = run_commit(arguments.run)
    seed = arguments.sample.rsplit("_", 1)[-1]
    trace.set_title(f"Test mode at tt, mismatch seed {seed}, {view}", fontsize=10)
    text = (f"signoff sim signoff/sulharmix.toml testmode --corner tt --samples 2 "
            f"({arguments.sample}), {run}, {view}.")
    caption(figure, text)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, arguments.output, "generated by doc/plot.py testmode. " + text)


# two-tone spectrum of the model

def blackman_harris(count):
    phase = 2 * np.pi * np.arange(count) / count
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def uniform_step(path, time):
    step = (time[-1] - time[0]) / (len(time) - 1)

    # the time column may be printed with seven digits, which is coarse against a 0.5 ns step late
    # in the record, so a sample is held to its printed precision rather than to the step alone
    tolerance = 1e-6 * np.abs(time) + 1e-6 * step
    if not step > 0 or tolerance.max() > 0.25 * step:
        raise PlotError(f"{path}: the time column is too coarse for its step")
    if np.max(np.abs(time - (time[0] + step * np.arange(len(time)))) - tolerance) > 0:
        raise PlotError(f"{path}: not uniformly sampled")
    return step


def plot_twotone(arguments):
    path = Path(arguments.run) / "spec" / "model" / "tt" / "twotone.txt"
    data = read_columns(path, ["time", "ifp", "ifn"])
    step = uniform_step(path, data[:, 0])

    # the last span holds whole cycles of every frequency on its grid, the tones and their
    # products among them, so no window is needed unless a tone lies off the grid
    count = round(arguments.span / step)
    if abs(count * step - arguments.span) > 1e-6 * arguments.span or count > len(data):
        raise PlotError(f"{path}: {len(data)} samples of {step:.4g} s hold no {arguments.span:g} s span")
    signal = data[-count:, 1] - data[-count:, 2]
    signal = signal - signal.mean()
    frequency = np.fft.rfftfreq(count, step)
    low, high = arguments.band
    if frequency[-1] < high:
        raise PlotError(f"{path}: sampled at {1 / step:.3g} Hz, too slow for {high:g} Hz")
    shown = (frequency >= low) & (frequency <= high)

    window = np.ones(count)
    spectrum = np.abs(np.fft.rfft(signal)) * 2 / count
    peak = np.flatnonzero(shown)[np.argmax(spectrum[shown])]
    if max(spectrum[peak - 1], spectrum[peak + 1]) > 1e-2 * spectrum[peak]:
        window = blackman_harris(count)
        spectrum = np.abs(np.fft.rfft(signal * window)) * 2 / window.sum()
    windowed = "Blackman-Harris window" if window[0] < 1 else "no window"
    level = 20 * np.log10(np.maximum(spectrum[shown], 1e-15))
    floor = max(level.min(), level.max() - 140) - 5
    shown_frequency = frequency[shown] / 1e6

    # a model without noise leaves bins at zero, so the lines are drawn as stems from a floor
    figure, axis = plt.subplots(figsize=(WIDTH_IN, 3.8))
    axis.vlines(shown_frequency, floor, np.maximum(level, floor), color="tab:blue", linewidth=1)
    above = level > floor
    axis.plot(shown_frequency[above], level[above], "o", color="tab:blue", markersize=2.5)
    for index, value in enumerate(level):
        left = level[index - 1] if index else -np.inf
        right = level[index + 1] if index + 1 < len(level) else -np.inf
        if value > level.max() - 100 and value >= max(left, right):
            axis.annotate(f"{value:.1f}", (shown_frequency[index], value), textcoords="offset points",
                          xytext=(0, 5), ha="center", fontsize=7)
    axis.set_xlim(low / 1e6, high / 1e6)
    axis.set_ylim(floor, level.max() + 12)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("IFP - IFN (dBV, peak)")
    axis.grid(linewidth=0.3)
    axis.text(0.99, 0.97, f"last {count} points, {count * step * 1e6:.3g} us, {windowed}",
              transform=axis.transAxes, ha="right", va="top", fontsize=7)

    run = run_commit(arguments.run)
    axis.set_title("Two-tone output of the real-number model at tt, model", fontsize=10)
    text = f"signoff sim signoff/sulharmix.toml model --corner tt --samples 0, {run}, model."
    caption(figure, text)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, arguments.output, "generated by doc/plot.py twotone. " + text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".", help="the project the runs were made in")
    commands = parser.add_subparsers(dest="plot", required=True)

    corners = commands.add_parser("corners")
    corners.add_argument("--report", required=True, help="output folder of the sign-off run")
    corners.add_argument("--config", default="signoff/sulharmix.toml")
    corners.add_argument("--limits", required=True)
    corners.add_argument("--crossings", required=True, help="the crossings record")
    corners.add_argument("--crossings-commit", required=True)
    corners.add_argument("--crossing-names", default="ss_cold_low,ff_hot_high,ff_hot_low")
    corners.set_defaults(action=plot_corners)

    montecarlo = commands.add_parser("montecarlo")
    montecarlo.add_argument("--record", required=True)
    montecarlo.add_argument("--limits", required=True)
    montecarlo.set_defaults(action=plot_montecarlo)

    loop = commands.add_parser("loop")
    loop.add_argument("--run", required=True, help="--out folder of the loop run")
    loop.set_defaults(action=plot_loop)

    testmode = commands.add_parser("testmode")
    testmode.add_argument("--run", required=True, help="--out folder of the testmode run")
    testmode.add_argument("--sample", default="tt_sample_1")
    testmode.set_defaults(action=plot_testmode)

    twotone = commands.add_parser("twotone")
    twotone.add_argument("--run", required=True, help="--out folder of the model run")
    twotone.add_argument("--band", type=float, nargs=2, default=(10e6, 25e6))
    twotone.add_argument("--span", type=float, default=1e-6, help="seconds at the end of the record")
    twotone.set_defaults(action=plot_twotone)

    for command in (corners, montecarlo, loop, testmode, twotone):
        command.add_argument("-o", "--output", required=True)

    arguments = parser.parse_args()
    try:
        arguments.action(arguments)
    except (PlotError, OSError, KeyError, ValueError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        print(f"plot {arguments.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
