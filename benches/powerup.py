#!/usr/bin/env python3
import argparse
import bisect
import math
import os
import sys

import waveform
from waveform import MeasurementError, bin_amplitude, resample

POINTS_PER_CYCLE = 200
TAIL_FRACTION = 0.1         # current must be inside the band over this end part of the idle window

# A bin more than 100 dB under the peak of its own record is taken as empty.
RESOLUTION = 1e-5

# COLUMNS
REQUIRED = ("time", "v(vdd)", "i(vdd)", "v(pad)", "v(outp)", "v(outn)")
ALIASES = {"vdd#branch": "i(vdd)"}     # ngspice may name the source current by its branch


def read_record(path):
    return waveform.read_record(path, REQUIRED, ALIASES)


def interpolate(times, values, instant):
    index = min(max(bisect.bisect_right(times, instant) - 1, 0), len(times) - 2)
    left, right = times[index], times[index + 1]
    fraction = (instant - left) / (right - left)
    return values[index] + fraction * (values[index + 1] - values[index])


def clip(times, values, start, stop):
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, stop)
    clipped_times = [start] + times[first:last] + [stop]
    clipped_values = ([interpolate(times, values, start)] + values[first:last]
                      + [interpolate(times, values, stop)])
    return clipped_times, clipped_values


def window_mean(times, values, start, stop):
    clipped_times, clipped_values = clip(times, values, start, stop)
    area = 0.0
    for index in range(1, len(clipped_times)):
        area += (0.5 * (clipped_values[index] + clipped_values[index - 1])
                 * (clipped_times[index] - clipped_times[index - 1]))
    return area / (stop - start)


def tone_amplitude(samples, cycles, what):
    amplitude = bin_amplitude(samples, cycles)
    peak = max(map(abs, samples))
    if not math.isfinite(amplitude) or amplitude <= RESOLUTION * peak:
        raise MeasurementError(f"{what} amplitude at the tone is {amplitude:.3e} V, "
                               f"zero or more than 100 dB under its peak")
    return amplitude


def measure_gain(record, tone_hz, cycles, idle_to):
    times = record["time"]
    step = 1.0 / (tone_hz * POINTS_PER_CYCLE)
    count = cycles * POINTS_PER_CYCLE
    start = times[-1] - cycles / tone_hz
    if start < idle_to - 1e-3 * step:
        raise MeasurementError(
            f"record ends at {times[-1] * 1e6:.4f} us, so its last {cycles} cycles start at "
            f"{start * 1e6:.4f} us, before the idle window ends at {idle_to * 1e6:g} us")

    pad = tone_amplitude(resample(times, record["v(pad)"], start, step, count), cycles, "v(pad)")
    difference = [positive - negative
                  for positive, negative in zip(record["v(outp)"], record["v(outn)"])]
    output = tone_amplitude(resample(times, difference, start, step, count), cycles,
                            "v(outp) - v(outn)")
    return 20.0 * math.log10(output / pad)


def measure_settling(record, idle_from, idle_to, settle_pct):
    times, current = record["time"], record["i(vdd)"]
    final = window_mean(times, current, idle_from, idle_to)
    if final >= 0.0:
        raise MeasurementError(
            f"i(vdd) averages {final * 1e3:+.4g} mA over the idle window, so the supply "
            f"delivers no power (a delivering source has a negative current)")
    band = settle_pct / 100.0 * abs(final)

    # last sample outside the band, with the idle window end as the final sample
    last = bisect.bisect_left(times, idle_to)
    checked_times = times[:last] + [idle_to]
    checked_values = current[:last] + [interpolate(times, current, idle_to)]
    outside = [index for index, value in enumerate(checked_values) if abs(value - final) > band]
    if not outside:
        raise MeasurementError(
            f"supply current never leaves the {settle_pct:g} % band around {final * 1e3:.4f} mA "
            f"before {idle_to * 1e6:g} us, so the record holds no power-up")
    index = outside[-1]
    if index == len(checked_values) - 1:
        raise MeasurementError(
            f"supply current is still outside the {settle_pct:g} % band at {idle_to * 1e6:g} us")

    # crossing into the band on the side it was left
    before, after = checked_values[index], checked_values[index + 1]
    edge = final + math.copysign(band, before - final)
    fraction = (before - edge) / (before - after)
    settled = checked_times[index] + fraction * (checked_times[index + 1] - checked_times[index])
    tail = idle_to - TAIL_FRACTION * (idle_to - idle_from)
    if settled > tail:
        raise MeasurementError(
            f"supply current enters the {settle_pct:g} % band for good at {settled * 1e6:.4f} us, "
            f"inside the last {100 * TAIL_FRACTION:g} % of the idle window")

    return settled, final


def measure(path, tone_hz, idle_from, idle_to, cycles, settle_pct):
    record = read_record(path)
    times = record["time"]
    if times[0] > idle_from or times[-1] < idle_to:
        raise MeasurementError(
            f"record spans {times[0] * 1e6:g} to {times[-1] * 1e6:.4f} us and does not cover "
            f"the idle window {idle_from * 1e6:g} to {idle_to * 1e6:g} us")

    gain_db = measure_gain(record, tone_hz, cycles, idle_to)

    power = [voltage * -current for voltage, current in zip(record["v(vdd)"], record["i(vdd)"])]
    power_mw = window_mean(times, power, idle_from, idle_to) * 1e3

    settled, final = measure_settling(record, idle_from, idle_to, settle_pct)
    return gain_db, power_mw, settled * 1e6, -final * 1e3


def read_window(path):
    try:
        with open(path, encoding="utf-8") as handle:
            words = handle.read().split()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read the idle window {path}: {error}")
    try:
        idle_from, idle_to = map(float, words)
    except ValueError:
        raise MeasurementError(f"{path} must hold the idle window's start and end in seconds, "
                               f"found: {' '.join(words) or 'nothing'}")
    if not (math.isfinite(idle_from) and math.isfinite(idle_to)) or idle_to <= idle_from:
        raise MeasurementError(f"{path} gives an idle window from {idle_from:g} to {idle_to:g} s")
    return idle_from, idle_to


def positive_integer(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError("must be 1 or more")
    return value


def positive_number(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0.0:
        raise argparse.ArgumentTypeError("must be finite and above zero")
    return value


def main():
    parser = argparse.ArgumentParser(description="gain, power and settling of the LNA from power-up")
    parser.add_argument("--data", help="waveform file (default: func.dat in $SIGNOFF_DIR or here)")
    parser.add_argument("--tone-ghz", type=positive_number, default=1.0,
                        help="tone frequency in GHz (default 1.0)")
    parser.add_argument("--window",
                        help="file with the idle window's start and end in seconds, as the deck "
                             "writes it (default: func_window.txt beside the waveform file)")
    parser.add_argument("--cycles", type=positive_integer, default=40,
                        help="whole tone cycles for the gain, ending at the last point (default 40)")
    parser.add_argument("--settle-pct", type=positive_number, default=1.0,
                        help="settling band around the idle current in percent (default 1.0)")
    arguments = parser.parse_args()

    path = arguments.data or os.path.join(os.environ.get("SIGNOFF_DIR") or ".", "func.dat")
    window = arguments.window or os.path.join(os.path.dirname(path), "func_window.txt")
    try:
        idle_from, idle_to = read_window(window)
        gain_db, power_mw, settle_us, idle_ma = measure(
            path, arguments.tone_ghz * 1e9, idle_from, idle_to, arguments.cycles,
            arguments.settle_pct)
    except MeasurementError as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1

    print(f"gain_db = {gain_db:.4f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"settle_us = {settle_us:.5f}")
    print(f"idle_ma = {idle_ma:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
