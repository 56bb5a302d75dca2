#!/usr/bin/env python3
"""Datasheet plots of NOWEL, drawn from the run folders of make plots and make mc."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "nowel.limits.toml"

# 600 x 400 px
FIGURE_SIZE = (6.0, 4.0)
DPI = 100
# Conditions that the captions of the datasheet name
TYPICAL = "tt"
HYSTERESIS_CORNERS = ("tt", "ss_hot", "ff_cold")
HYSTERESIS_DROPOUT = 0.6
MISMATCH_CORNERS = ("ff_cold", "ss_cold")

COLOURS = ["#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad", "#d4880f"]

RUN_NAME = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*?)(?P<params>(?:_(?:dropout|temp)_-?\d+(?:\.\d+)?)*)"
                      r"(?:_sample_(?P<sample>\d+))?$")
PARAMETER = re.compile(r"_(dropout|temp)_(-?\d+(?:\.\d+)?)")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class InputError(Exception):
    pass


@dataclass
class Condition:
    nominal: float = None
    samples: dict = field(default_factory=dict)


@dataclass
class Spread:
    mean: float
    sigma: float
    count: int

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


# Limits and corners

def read_limits(path=LIMITS):
    """Corner temperatures and the trip rows' bands from the locked limits file."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no limits file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None

    corners = {corner["name"]: float(corner["temp"]) for corner in table.get("corner", [])}
    rows = {row["name"]: row for row in table.get("spec", [])}
    dropouts = tuple(float(value) for value in rows.get("trip", {}).get("at", {}).get("dropout", []))
    if not dropouts:
        raise InputError(f"{path}: the trip row names no dropouts")
    bands = {}
    for name in ("trip", "trip_spread"):
        if name not in rows or "min" not in rows[name] or "max" not in rows[name]:
            raise InputError(f"{path}: no row {name} with min and max")
        bands[name] = (float(rows[name]["min"]), float(rows[name]["max"]))
    if not corners:
        raise InputError(f"{path}: no corners")
    return corners, bands, dropouts


# Run folders and logs

def parse_run_name(name):
    """(corner, parameters, sample) of a run folder, sample None for the nominal run."""
    match = RUN_NAME.match(name)
    if not match:
        raise InputError(f"run folder {name!r} is not CORNER[_dropout_X][_temp_X][_sample_N]")
    parameters = {key: float(value) for key, value in PARAMETER.findall(match["params"])}
    sample = int(match["sample"]) if match["sample"] else None
    return match["corner"], parameters, sample


def read_figure(log, name):
    """The value printed as 'name = number' in an ngspice log."""
    log = Path(log)
    if not log.is_file():
        raise InputError(f"{log}: no run log")
    found = [match[2] for match in map(FIGURE_LINE.match, log.read_text(errors="replace").splitlines())
             if match and match[1] == name]
    if not found:
        raise InputError(f"{log}: no '{name} = ...' line, the run did not finish")
    try:
        value = float(found[-1])
    except ValueError:
        raise InputError(f"{log}: {name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{log}: {name} = {found[-1]}")
    return value


def run_folders(folder, bench):
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise InputError(f"{runs}: no runs of the {bench} bench")
    folders = sorted(path for path in runs.iterdir() if path.is_dir())
    if not folders:
        raise InputError(f"{runs}: empty")
    return folders


def read_trip_runs(folder, corners):
    """Trip current of every run, keyed by (corner, temperature, dropout)."""
    conditions = {}
    for run in run_folders(folder, "trip"):
        corner, parameters, sample = parse_run_name(run.name)
        if corner not in corners:
            raise InputError(f"{run}: unknown corner {corner}")
        if "dropout" not in parameters:
            raise InputError(f"{run}: no dropout in the run's name")
        key = (corner, parameters.get("temp", corners[corner]), parameters["dropout"])
        condition = conditions.setdefault(key, Condition())
        trip = read_figure(run / "run.log", "trip_ma")
        if sample is None:
            condition.nominal = trip
        else:
            condition.samples[sample] = trip

    # A crashed or missing sample would bias the spread, so every condition must
    # hold its nominal run and the same unbroken set of samples.
    counts = set()
    for key, condition in conditions.items():
        where = f"{folder}: {describe(key)}"
        if condition.nominal is None:
            raise InputError(f"{where}: no nominal run")
        count = len(condition.samples)
        if count < 2:
            raise InputError(f"{where}: {count} mismatch samples, at least 2 are needed")
        if sorted(condition.samples) != list(range(1, count + 1)):
            raise InputError(f"{where}: samples are not numbered 1 to {count}")
        counts.add(count)
    if len(counts) > 1:
        raise InputError(f"{folder}: conditions have different sample counts {sorted(counts)}")
    return conditions


def require(conditions, wanted, where):
    """Fail unless every wanted key has runs, so that no plot shows part of its captioned set."""
    missing = [key for key in wanted if key not in conditions]
    if missing:
        names = ", ".join(describe(key) if len(key) == 3 else f"{key[0]}, {key[1]:g} V dropout"
                          for key in missing)
        raise InputError(f"{where}: no runs at {names}")


def describe(key):
    corner, temperature, dropout = key
    return f"{corner} {temperature:g} C, {dropout:g} V dropout"


# Statistics

def spread(values):
    """Mean and sample standard deviation (n - 1) of the mismatch samples."""
    values = np.asarray(list(values), dtype=float)
    if values.size < 2:
        raise InputError(f"{values.size} samples, at least 2 are needed for a sigma")
    return Spread(float(values.mean()), float(values.std(ddof=1)), int(values.size))


def margin(statistics, band):
    """Distance from the 3-sigma ends to the nearer limit, negative when outside."""
    low, high = band
    return min(statistics.low - low, high - statistics.high)


def worst_condition(conditions, band):
    """Key of the condition whose 3-sigma spread comes nearest a limit."""
    if not conditions:
        raise InputError("no conditions to choose the worst from")
    return min(conditions, key=lambda key: margin(spread(conditions[key].samples.values()), band))


# Waveforms

def read_waveform(path, columns, points=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no waveform, the run did not write it")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise InputError(f"{path}: fewer than two points")
    names = lines[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise InputError(f"{path}: no vector {', '.join(missing)} in the header {' '.join(names)}")

    widths = {len(row) for row in lines[1:]}
    if widths != {len(names)}:
        raise InputError(f"{path}: rows of {sorted(widths)} fields under a header of {len(names)}")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise InputError(f"{path}: a field is not a number") from None
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: NaN or infinite values")
    if points is not None and data.shape[0] != points:
        raise InputError(f"{path}: {data.shape[0]} points where the run printed {points}")
    if np.any(np.diff(data[:, 0]) < 0):
        raise InputError(f"{path}: time runs backwards")
    return {name: data[:, names.index(name)] for name in ["time", *columns]}


def read_wave_runs(folder, bench, filename, columns):
    """Waveform of every run of a plot bench, keyed by (corner, dropout)."""
    waves = {}
    for run in run_folders(folder, bench):
        corner, parameters, sample = parse_run_name(run.name)
        if sample is not None:
            raise InputError(f"{run}: the plot benches run without mismatch")
        if "dropout" not in parameters:
            raise InputError(f"{run}: no dropout in the run's name")
        points = int(read_figure(run / "run.log", "points"))
        waves[(corner, parameters["dropout"])] = read_waveform(run / filename, columns, points)
    return waves


def crossings(x, y, level, rising):
    """Values of x, linearly interpolated, where y crosses level in one direction."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    above = y >= level
    if rising:
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - y[steps]) / (y[steps + 1] - y[steps])
    return x[steps] + fraction * (x[steps + 1] - x[steps])


def trip_and_release(wave):
    """Load (mA) at the first FLAG rise and at the first FLAG fall after it."""
    half = wave["v(pvin)"][0] / 2
    rises = crossings(wave["time"], wave["v(flag)"], half, rising=True)
    if rises.size == 0:
        raise InputError("FLAG never rose")
    falls = crossings(wave["time"], wave["v(flag)"], half, rising=False)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise InputError("FLAG never fell after it tripped")
    trip = np.interp(rises[0], wave["time"], wave["load_ma"])
    release = np.interp(falls[0], wave["time"], wave["load_ma"])
    return float(trip), float(release)


def wake_edges(wave):
    """Times of the PD release, the FLAG_VALID rise and the first FLAG rise after it."""
    half = wave["v(pvin)"][0] / 2
    edges = {}
    for name, vector, rising in (("pd", "v(pd)", False), ("valid", "v(flag_valid)", True),
                                 ("flag", "v(flag)", True)):
        times = crossings(wave["time"], wave[vector], half, rising)
        if name != "pd":
            times = times[times > edges["pd"]]
        if times.size == 0:
            raise InputError(f"{vector} never {'rose' if rising else 'fell'}")
        edges[name] = float(times[0])
    return edges


# Plots

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_bands(axes, bands):
    for name, style, label in (("trip", "-", "limit"), ("trip_spread", "--", "stretch")):
        low, high = bands[name]
        axes.axhline(low, color="0.35", linestyle=style, linewidth=0.9, label=f"{label} {low:g} to {high:g} mA")
        axes.axhline(high, color="0.35", linestyle=style, linewidth=0.9)


def trip_grid(conditions, corners):
    """Places (corner, temperature) in the limits file's order, and the dropouts, all run."""
    order = list(corners)
    places = sorted({(corner, temperature) for corner, temperature, _ in conditions},
                    key=lambda place: (order.index(place[0]), place[1]))
    dropouts = sorted({dropout for _, _, dropout in conditions})
    for corner, temperature in places:
        for dropout in dropouts:
            if (corner, temperature, dropout) not in conditions:
                raise InputError(f"no trip runs at {describe((corner, temperature, dropout))}")
    return places, dropouts


def plot_trip_corners(conditions, corners, bands, path):
    places, dropouts = trip_grid(conditions, corners)
    count = len(next(iter(conditions.values())).samples)

    figure, (axes,) = new_figure()
    for index, dropout in enumerate(dropouts):
        offset = (index - (len(dropouts) - 1) / 2) * 0.18
        for position, (corner, temperature) in enumerate(places):
            condition = conditions[(corner, temperature, dropout)]
            statistics = spread(condition.samples.values())
            x = position + offset
            axes.errorbar(x, statistics.mean, yerr=3 * statistics.sigma, fmt="none", ecolor=COLOURS[index],
                          capsize=3, linewidth=1.2)
            axes.plot(x, condition.nominal, "o", color=COLOURS[index], markersize=4,
                      label=f"{dropout:g} V dropout" if position == 0 else None)
    draw_bands(axes, bands)
    axes.set_xticks(range(len(places)))
    axes.set_xticklabels([f"{corner}\n{temperature:g} C" for corner, temperature in places], fontsize=8)
    axes.set_ylabel("trip current (mA)")
    axes.set_title(f"Trip current: nominal, and mean +- 3 sigma of {count} samples", fontsize=10)
    axes.legend(fontsize=7, loc="upper left", ncol=2)
    axes.set_ylim(bands["trip"][0] - 0.5, bands["trip"][1] + 0.9)
    save(figure, path)


def plot_hysteresis(waves, path):
    figure, (flag_axes, sense_axes) = new_figure(2)
    for index, ((corner, dropout), wave) in enumerate(sorted(waves.items())):
        colour = COLOURS[index % len(COLOURS)]
        trip, release = trip_and_release(wave)
        label = f"{corner}, {dropout:g} V: trip {trip:.2f}, release {release:.2f} mA"
        flag_axes.plot(wave["load_ma"], wave["v(flag)"], color=colour, linewidth=1.0, label=label)
        sense_axes.plot(wave["load_ma"], wave["sense_mv"], color=colour, linewidth=1.0)
        for load in (trip, release):
            flag_axes.axvline(load, color=colour, linewidth=0.5, linestyle=":")
    flag_axes.set_ylabel("FLAG (V)")
    low = min(float(wave["load_ma"].min()) for wave in waves.values())
    high = max(float(wave["load_ma"].max()) for wave in waves.values())
    flag_axes.set_title(f"FLAG on a {low:g} to {high:g} to {low:g} mA load ramp", fontsize=10)
    flag_axes.legend(fontsize=7, loc="lower right")
    sense_axes.axhline(0, color="0.5", linewidth=0.6)
    sense_axes.set_ylim(-150, 150)
    sense_axes.set_ylabel("SNS - OUT (mV)")
    sense_axes.set_xlabel("load current (mA)")
    save(figure, path)


def plot_wake(wave, where, path):
    edges = wake_edges(wave)
    time = wave["time"] * 1e6
    vdd = wave["v(pvin)"][0]
    figure, (logic_axes, load_axes) = new_figure(2)
    traces = (("PD", "v(pd)"), ("FLAG_VALID", "v(flag_valid)"), ("FLAG", "v(flag)"))
    for index, (name, vector) in enumerate(traces):
        level = 2 * (len(traces) - 1 - index)
        logic_axes.plot(time, wave[vector] / vdd + level, color=COLOURS[index], linewidth=1.0)
        logic_axes.text(time[-1], level + 0.5, name, fontsize=7, ha="right", va="center")
    delay = (edges["valid"] - edges["pd"]) * 1e6
    logic_axes.annotate(f"{delay:.2f} us", xy=(edges["valid"] * 1e6, 2.5), xytext=(edges["pd"] * 1e6 + 1, 2.5),
                        fontsize=7, va="center", arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    logic_axes.set_yticks([])
    logic_axes.set_title(f"Wake-up from power-down, {where}", fontsize=10)
    load_axes.plot(time, wave["load_ma"], color="0.2", linewidth=1.0)
    load_axes.set_ylabel("load (mA)")
    load_axes.set_xlabel("time (us)")
    save(figure, path)


def plot_mismatch(conditions, key, bands, path):
    condition = conditions[key]
    statistics = spread(condition.samples.values())
    figure, (axes,) = new_figure()
    axes.hist(list(condition.samples.values()), bins=20, color="#9ab8d8", edgecolor="#1f5fa8", linewidth=0.5)
    axes.axvline(condition.nominal, color="black", linewidth=1.0, label=f"nominal {condition.nominal:.2f} mA")
    axes.axvline(statistics.low, color="#1f5fa8", linestyle="--", linewidth=1.0,
                 label=f"mean +- 3 sigma {statistics.low:.2f} to {statistics.high:.2f} mA")
    axes.axvline(statistics.high, color="#1f5fa8", linestyle="--", linewidth=1.0)
    for name, style, label in (("trip", "-", "limit"), ("trip_spread", "--", "stretch")):
        low, high = bands[name]
        shown = [limit for limit in (low, high) if abs(limit - statistics.mean) < 6 * statistics.sigma + 1.0]
        for index, limit in enumerate(shown):
            axes.axvline(limit, color="#c0392b", linestyle=style, linewidth=0.9,
                         label=f"{label} {low:g} to {high:g} mA" if index == 0 else None)
    axes.set_xlabel("trip current (mA)")
    axes.set_ylabel("samples")
    axes.set_title(f"Mismatch at {describe(key)}: {statistics.count} samples, "
                   f"sigma {statistics.sigma:.3f} mA", fontsize=10)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, path)


# Command line

def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", type=Path, required=True, help="trip runs at the corners, with samples")
    parser.add_argument("--temperatures", type=Path, required=True, help="trip runs at other temperatures")
    parser.add_argument("--hysteresis", type=Path, required=True, help="trip_wave runs")
    parser.add_argument("--wake", type=Path, required=True, help="wake_wave run")
    parser.add_argument("--mismatch", type=Path, required=True, help="make mc runs")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(sys.argv[1:] if argv is None else argv)
    try:
        # Every input is read and checked before the first plot is written.
        corners, bands, dropouts = read_limits(args.limits)
        trips = read_trip_runs(args.corners, corners)
        require(trips, [(corner, temperature, dropout) for corner, temperature in corners.items()
                        for dropout in dropouts], args.corners)
        extremes = (min(corners.values()), max(corners.values()))
        temperatures = read_trip_runs(args.temperatures, corners)
        require(temperatures, [(TYPICAL, temperature, dropout) for temperature in extremes
                               for dropout in dropouts], args.temperatures)
        trips.update(temperatures)
        if len({len(condition.samples) for condition in trips.values()}) > 1:
            raise InputError(f"{args.corners} and {args.temperatures} hold different sample counts")
        trip_grid(trips, corners)
        hysteresis = read_wave_runs(args.hysteresis, "trip_wave", "trip_wave.dat",
                                    ["load_ma", "v(flag)", "sense_mv", "v(pvin)"])
        require(hysteresis, [(corner, HYSTERESIS_DROPOUT) for corner in HYSTERESIS_CORNERS], args.hysteresis)
        for (corner, dropout), wave in hysteresis.items():
            try:
                trip_and_release(wave)
            except InputError as error:
                raise InputError(f"{args.hysteresis}: {corner}, {dropout:g} V: {error}") from None
        wakes = read_wave_runs(args.wake, "wake_wave", "wake_wave.dat",
                               ["v(pd)", "v(flag_valid)", "v(flag)", "load_ma", "v(pvin)"])
        if len(wakes) != 1:
            raise InputError(f"{args.wake}: {len(wakes)} wake runs, the plot takes one")
        (wake_corner, wake_dropout), wake = next(iter(wakes.items()))
        try:
            wake_edges(wake)
        except InputError as error:
            raise InputError(f"{args.wake}: {error}") from None
        mismatch = read_trip_runs(args.mismatch, corners)
        require(mismatch, [(corner, corners[corner], dropout) for corner in MISMATCH_CORNERS
                           for dropout in dropouts], args.mismatch)
        worst = worst_condition(mismatch, bands["trip"])
    except InputError as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    outputs = {
        "datasheet_trip_corners.png": lambda path: plot_trip_corners(trips, corners, bands, path),
        "datasheet_hysteresis.png": lambda path: plot_hysteresis(hysteresis, path),
        "datasheet_wake.png": lambda path: plot_wake(wake, f"{wake_corner}, {wake_dropout:g} V dropout", path),
        "datasheet_mismatch.png": lambda path: plot_mismatch(mismatch, worst, bands, path),
    }
    for name, draw in outputs.items():
        draw(args.out / name)
        print(f"datasheet_plots: wrote {args.out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
