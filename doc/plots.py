#!/usr/bin/env python3
import argparse
import bisect
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
from fit import noise_figure_db  # noqa: E402
from waveform import MeasurementError, read_record  # noqa: E402

BAND_HZ = (0.4e9, 2.5e9)
SPOT_HZ = 1e9
EDGE = 1e-6  # relative, for frequencies printed to nine digits

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_bcs")
MISMATCH_CORNER = "tt"
AC_COLUMNS = ("gain_db", "s11_db", "imbalance_db", "phase_error_deg")
LOOP_HEADER = ["frequency_hz", "gain_db", "phase_deg"]

CURVES_RUN = "signoff sim benches/datasheet.toml curves --samples 0"
MISMATCH_RUN = "signoff sim benches/datasheet.toml curves --corner tt --samples {count}"
LOOP_RUN = "signoff sim benches/datasheet.toml loop"

SIZE_INCHES, DPI = (6.4, 4.0), 100


class PlotError(Exception):
    pass


# READING THE RUNS

def read_sweep(path, columns):
    """Named columns of a wrdata file, with frequency as its sweep."""
    try:
        record = read_record(path, ["time", *columns], aliases={"frequency": "time"})
    except MeasurementError as error:
        raise PlotError(str(error).replace("lacks time", "lacks frequency"))
    record["frequency"] = record.pop("time")
    return record


def require_span(record, path, low, high):
    frequency = record["frequency"]
    if frequency[0] > low * (1 + EDGE) or frequency[-1] < high * (1 - EDGE):
        raise PlotError(f"{path} sweeps {frequency[0]:g} to {frequency[-1]:g} Hz, "
                        f"which does not hold {low:g} to {high:g} Hz")


def netlist_view(folder):
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {path}, which names the netlist of the run: {error}")
    extracted = any(line.startswith("* cowbalo_lna, extracted") for line in text.splitlines())
    return "extracted core with the mixer's schematic" if extracted else "schematic"


def run_folder(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    return folder


def read_curves(folder):
    """Curves of one run of benches/curves.sp, with the noise figure in place of inoise."""
    folder = run_folder(folder)
    ac = read_sweep(folder / "curves_ac.txt", AC_COLUMNS)
    require_span(ac, folder / "curves_ac.txt", *BAND_HZ)
    noise = read_sweep(folder / "curves_noise.txt", ["inoise_spectrum"])
    require_span(noise, folder / "curves_noise.txt", SPOT_HZ, SPOT_HZ)
    noise["nf_db"] = [noise_figure_db(value) for value in noise.pop("inoise_spectrum")]
    return {"ac": ac, "noise": noise, "view": netlist_view(folder)}


def read_loop(folder):
    """Open-pin loop gain and phase that benches/loop.py wrote into its run folder."""
    path = run_folder(folder) / "loop_gain_open.csv"
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            rows = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}")
    if not rows or rows[0] != LOOP_HEADER:
        raise PlotError(f"{path} does not start with the header {','.join(LOOP_HEADER)}")
    table = []
    for number, row in enumerate(rows[1:], 2):
        try:
            values = [float(field) for field in row]
        except ValueError:
            values = []
        if len(values) != 3 or not all(map(math.isfinite, values)):
            raise PlotError(f"{path} line {number} is not three finite numbers: {','.join(row)}")
        if table and values[0] <= table[-1][0]:
            raise PlotError(f"frequency is not increasing at {path} line {number}")
        table.append(values)
    if len(table) < 2:
        raise PlotError(f"{path} holds {len(table)} data rows")
    loop = {name: [row[index] for row in table]
            for index, name in enumerate(("frequency", "gain_db", "phase_deg"))}
    loop["view"] = netlist_view(folder)
    return loop


def sample_folders(folder, corner, count):
    folder = run_folder(folder)
    found = {path.name for path in folder.glob(f"{corner}_sample_*")}
    expected = {f"{corner}_sample_{number}" for number in range(1, count + 1)}
    if found != expected:
        raise PlotError(f"{folder} must hold exactly the samples {corner}_sample_1 to "
                        f"{corner}_sample_{count}, found {len(found)} sample folders")
    return [folder / f"{corner}_sample_{number}" for number in range(1, count + 1)]


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
        return {"gain": rows["gain"]["min"], "s11": rows["s11"]["max"], "nf": rows["nf"]["max"],
                "imbalance": rows["imbalance"]["max"], "phase": rows["phase"]["max"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise PlotError(f"cannot read the limits of gain, s11, nf, imbalance and phase "
                        f"from {path}: {error!r}")


# FIGURES READ OFF THE CURVES

def value_at(frequency, values, at):
    if not frequency[0] * (1 - EDGE) <= at <= frequency[-1] * (1 + EDGE):
        raise PlotError(f"{at:g} Hz is outside the sweep")
    index = min(max(bisect.bisect_left(frequency, at) - 1, 0), len(frequency) - 2)
    left, right = frequency[index], frequency[index + 1]
    share = min(max((at - left) / (right - left), 0.0), 1.0)
    return values[index] + share * (values[index + 1] - values[index])


def in_band(frequency, values):
    low, high = BAND_HZ
    return [value for point, value in zip(frequency, values)
            if low * (1 - EDGE) <= point <= high * (1 + EDGE)]


def corner_figures(run):
    ac, noise = run["ac"], run["noise"]
    return {"gain_1ghz_db": value_at(ac["frequency"], ac["gain_db"], SPOT_HZ),
            "gain_band_db": min(in_band(ac["frequency"], ac["gain_db"])),
            "s11_band_db": max(in_band(ac["frequency"], ac["s11_db"])),
            "nf_1ghz_db": value_at(noise["frequency"], noise["nf_db"], SPOT_HZ)}


def mismatch_figures(samples):
    """Greatest imbalance magnitude and phase error over the band and every sample."""
    imbalance = [abs(value) for run in samples
                 for value in in_band(run["ac"]["frequency"], run["ac"]["imbalance_db"])]
    phase = [value for run in samples
             for value in in_band(run["ac"]["frequency"], run["ac"]["phase_error_deg"])]
    return {"imbalance_band_db": max(imbalance), "phase_band_deg": max(phase)}


# DRAWING

def load_pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)")
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7,
                            "lines.linewidth": 1.2})
    return pyplot


def one_view(*runs):
    views = {run["view"] for run in runs}
    if len(views) != 1:
        raise PlotError(f"the runs simulate different netlists ({', '.join(sorted(views))})")
    return views.pop()


def gigahertz(frequency):
    return [point / 1e9 for point in frequency]


def log_axis(axis, ticks):
    axis.set_xscale("log")
    axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axis.minorticks_off()
    axis.set_xlim(ticks[0], ticks[-1])


def mark_band(axis, limit=None, label=None):
    low, high = gigahertz(BAND_HZ)
    axis.axvspan(low, high, color="0.92", zorder=0)
    if limit is not None:
        axis.hlines(limit, low, high, colors="red", linestyles="--", linewidth=1.2, label=label)


def save(pyplot, figure, path, title, view, runs):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, f"{view.capitalize()}, drawn by doc/plots.py from\n{runs}",
                fontsize=6.5, color="0.35", linespacing=1.3)
    figure.tight_layout(rect=(0, 0.055, 1, 1))
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def draw_corners(pyplot, runs, kind, column, limit, label, ticks, ylabel, title, path, spot=False):
    figure, axis = pyplot.subplots(figsize=SIZE_INCHES)
    if spot:
        mark_band(axis)
        axis.plot(SPOT_HZ / 1e9, limit, "v", color="red", markersize=7, label=label, zorder=3)
    else:
        mark_band(axis, limit, label)
    for corner, run in runs.items():
        axis.plot(gigahertz(run[kind]["frequency"]), run[kind][column], label=corner)
    log_axis(axis, ticks)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel(ylabel)
    axis.grid(True, color="0.85", linewidth=0.5)
    axis.legend(ncol=2)
    save(pyplot, figure, path, title, one_view(*runs.values()),
         f"{CURVES_RUN}, at every corner. The band, 0.4 to 2.5 GHz, is shaded.")


def draw_balance(pyplot, samples, nominal, limits, path):
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=SIZE_INCHES, sharex=True)
    for axis, column, limit, unit in ((top, "imbalance_db", limits["imbalance"], "dB"),
                                      (bottom, "phase_error_deg", limits["phase"], "deg")):
        for number, run in enumerate(samples):
            axis.plot(gigahertz(run["ac"]["frequency"]), run["ac"][column], color="tab:blue",
                      linewidth=0.8, alpha=0.7,
                      label=f"{MISMATCH_CORNER}, {len(samples)} mismatch samples" if number == 0 else None)
        axis.plot(gigahertz(nominal["ac"]["frequency"]), nominal["ac"][column], color="black",
                  linestyle=":", label=f"{MISMATCH_CORNER}, no mismatch")
        axis.axhline(limit, color="red", linestyle="--", label=f"limit, {limit:g} {unit}")
        axis.grid(True, color="0.85", linewidth=0.5)
    top.axhline(-limits["imbalance"], color="red", linestyle="--")
    top.set_ylabel("Imbalance (dB)")
    bottom.set_ylabel("Phase error (deg)")
    bottom.set_ylim(bottom=0)
    bottom.set_xlabel("Frequency (GHz)")
    bottom.set_xlim(*gigahertz(BAND_HZ))
    top.legend(ncol=3, loc="lower left")
    bottom.legend(handles=bottom.get_lines()[-1:], loc="center right")
    save(pyplot, figure, path, "Output balance over the band, imbalance signed as 20 log |outp/outn|",
         one_view(nominal, *samples),
         f"{MISMATCH_RUN.format(count=len(samples))}, and --samples 0 with no mismatch.")


def draw_loop(pyplot, loops, path):
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=SIZE_INCHES, sharex=True)
    for corner, loop in loops.items():
        top.plot(loop["frequency"], loop["gain_db"], label=corner)
        bottom.plot(loop["frequency"], loop["phase_deg"], label=corner)
    top.axhline(0, color="0.3", linewidth=0.8)
    top.set_ylim(bottom=-60)
    for axis in (top, bottom):
        axis.set_xscale("log")
        axis.grid(True, color="0.85", linewidth=0.5)
    first = next(iter(loops.values()))["frequency"]
    bottom.set_xlim(first[0], first[-1])
    bottom.set_yticks(range(-180, 181, 90))
    top.set_ylabel("Loop gain (dB)")
    bottom.set_ylabel("Phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    bottom.legend(ncol=3, loc="lower left")
    save(pyplot, figure, path, "Boosting loop gain with the input pin open", one_view(*loops.values()),
         f"{LOOP_RUN} at every corner, Tian's probe at the CG gate.")


# MAIN

def arguments(argv):
    parser = argparse.ArgumentParser(description="Curve plots of the Cowbalo datasheet.")
    parser.add_argument("--curves", default=ROOT / "build/signoff/cowbalo_datasheet.sim.curves/spec/curves",
                        help="bench folder of the curves run at every corner")
    parser.add_argument("--mismatch", default=ROOT / "build/signoff/cowbalo_datasheet.mismatch/spec/curves",
                        help="bench folder of the curves run with mismatch samples at tt")
    parser.add_argument("--loop", default=ROOT / "build/signoff/cowbalo_datasheet.sim.loop/spec/loop",
                        help="bench folder of the loop run at every corner")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--limits", default=ROOT / "signoff/cowbalo.limits.toml")
    parser.add_argument("--out", default=ROOT / "doc", help="folder for the PNG files")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        limits = read_limits(options.limits)
        runs = {corner: read_curves(Path(options.curves) / corner) for corner in CORNERS}
        samples = [read_curves(folder) for folder in
                   sample_folders(options.mismatch, MISMATCH_CORNER, options.samples)]
        loops = {corner: read_loop(Path(options.loop) / corner) for corner in CORNERS}

        for corner, run in runs.items():
            for name, value in corner_figures(run).items():
                print(f"{corner} {name} = {value:.3f}")
        for name, value in mismatch_figures(samples).items():
            print(f"{MISMATCH_CORNER} mismatch {name} = {value:.3f}")

        pyplot = load_pyplot()
        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        draw_corners(pyplot, runs, "ac", "gain_db", limits["gain"], f"limit, {limits['gain']:g} dB",
                     (0.1, 0.2, 0.5, 1, 2, 5), "Gain (dB)",
                     "Differential gain, 20 log |outp - outn| / |pad|", out / "curves_gain.png")
        draw_corners(pyplot, runs, "ac", "s11_db", limits["s11"], f"limit, {limits['s11']:g} dB",
                     (0.1, 0.2, 0.5, 1, 2, 5), "S11 (dB)",
                     "S11 at the 50 ohm source, pad and ESD included", out / "curves_s11.png")
        draw_corners(pyplot, runs, "noise", "nf_db", limits["nf"], f"limit at 1 GHz, {limits['nf']:g} dB",
                     (0.2, 0.5, 1, 2, 3), "Noise figure (dB)",
                     "Noise figure against the 50 ohm source at 290 K", out / "curves_nf.png", spot=True)
        draw_balance(pyplot, samples, runs[MISMATCH_CORNER], limits, out / "curves_balance.png")
        draw_loop(pyplot, loops, out / "curves_loop.png")
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
