#!/usr/bin/env python3
import argparse
import math
import os
import sys

import waveform
from waveform import MeasurementError, bin_amplitude, resample

COMMON_PERIOD = 5e-9        # 0.8 and 1.0 GHz both complete whole cycles
POINTS_PER_PERIOD = 5000    # 1 ps grid

# Linear resampling of a record with steps up to 5 ps leaves spurs as high as -127 dB
# of the peak, so a bin more than 100 dB under the peak is taken as empty.
RESOLUTION = 1e-5

SETTLED_DB = 0.3            # largest IM3 change between the two last windows

# TONES IN CYCLES PER COMMON PERIOD
IM3_LOW = 3
TONE_LOW = 4
TONE_HIGH = 5
IM3_HIGH = 6

REQUIRED = ("time", "v(outp)", "v(outn)")


def gigahertz(cycles):
    return f"{cycles / COMMON_PERIOD / 1e9:g} GHz"


def read_record(path):
    record = waveform.read_record(path, REQUIRED)
    return record["time"], record["v(outp)"], record["v(outn)"]


def window_levels(times, difference, start, periods):
    """dB levels of the four bins over one window of whole common periods from start."""
    step = COMMON_PERIOD / POINTS_PER_PERIOD
    samples = resample(times, difference, start, step, periods * POINTS_PER_PERIOD)
    peak = max(map(abs, samples))
    level = {}
    for cycles in (IM3_LOW, TONE_LOW, TONE_HIGH, IM3_HIGH):
        amplitude = bin_amplitude(samples, cycles * periods)
        if not math.isfinite(amplitude) or amplitude <= RESOLUTION * peak:
            raise MeasurementError(
                f"amplitude at {gigahertz(cycles)} from {start * 1e9:.4g} ns is {amplitude:.3e} V, "
                f"zero or more than 100 dB under the peak of the output")
        level[cycles] = 20.0 * math.log10(amplitude)
    return level


def im3_sides(level):
    return level[IM3_LOW] - level[TONE_LOW], level[IM3_HIGH] - level[TONE_HIGH]


def measure(path, periods, pin_dbm, settled_db=SETTLED_DB):
    times, outp, outn = read_record(path)

    # two adjacent windows, the later ending at the last point
    span = periods * COMMON_PERIOD
    step = COMMON_PERIOD / POINTS_PER_PERIOD
    start = times[-1] - 2 * span
    if start < times[0] - 1e-3 * step:
        raise MeasurementError(
            f"record covers {(times[-1] - times[0]) * 1e9:.4f} ns, shorter than the two "
            f"{span * 1e9:g} ns windows of {periods} periods")
    difference = [positive - negative for positive, negative in zip(outp, outn)]
    earlier = window_levels(times, difference, start, periods)
    level = window_levels(times, difference, start + span, periods)

    # An IM3 product that still moves between the windows means the bias has not
    # settled from the large-signal shift, so no figure is given.
    drift = max(abs(later - before) for later, before in zip(im3_sides(level), im3_sides(earlier)))
    if drift > settled_db:
        raise MeasurementError(
            f"IM3 moves by {drift:.3f} dB between the windows ending at {(start + span) * 1e9:.4g} "
            f"and {times[-1] * 1e9:.4g} ns (at most {settled_db:g} dB), so the record has not settled")

    iip3_low = pin_dbm + (level[TONE_LOW] - level[IM3_LOW]) / 2.0
    iip3_high = pin_dbm + (level[TONE_HIGH] - level[IM3_HIGH]) / 2.0
    return iip3_low, iip3_high, min(iip3_low, iip3_high), max(im3_sides(level)), drift


def positive_integer(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError("must be 1 or more")
    return value


def finite_number(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError("must be finite")
    return value


def main():
    parser = argparse.ArgumentParser(description="IIP3 from the two-tone transient of the LNA")
    parser.add_argument("--data", help="waveform file (default: twotone.dat in $SIGNOFF_DIR or here)")
    parser.add_argument("--periods", type=positive_integer, default=4,
                        help="common periods of 5 ns in each of the two windows that end at the "
                             "last point (default 4)")
    parser.add_argument("--pin-dbm", type=finite_number, default=-25.0,
                        help="available input power per tone in dBm (default -25)")
    parser.add_argument("--settled-db", type=finite_number, default=SETTLED_DB,
                        help=f"largest IM3 change between the windows (default {SETTLED_DB:g} dB)")
    arguments = parser.parse_args()

    path = arguments.data or os.path.join(os.environ.get("SIGNOFF_DIR") or ".", "twotone.dat")
    try:
        iip3_low, iip3_high, iip3, im3_dbc, drift = measure(path, arguments.periods,
                                                            arguments.pin_dbm, arguments.settled_db)
    except MeasurementError as error:
        print(f"twotone_iip3: {error}", file=sys.stderr)
        return 1

    print(f"iip3_low_dbm = {iip3_low:.4f}")
    print(f"iip3_high_dbm = {iip3_high:.4f}")
    print(f"iip3_dbm = {iip3:.4f}")
    print(f"im3_dbc = {im3_dbc:.4f}")
    print(f"im3_drift_db = {drift:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
