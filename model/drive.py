#!/usr/bin/env python3
import argparse
import subprocess
import sys
import time
from pathlib import Path

MODEL = Path(__file__).resolve().parent
sys.path.insert(0, str(MODEL.parent / "benches"))

import powerup  # noqa: E402
import waveform  # noqa: E402
from powerup import positive_integer, positive_number  # noqa: E402
from waveform import MeasurementError  # noqa: E402

SOURCES = [MODEL / "cowbalo_lna.sv", MODEL / "tb_cowbalo_lna.sv"]
TOP = "tb_cowbalo_lna"
COLUMNS = ("time", "v(pin)", "v(outp)", "v(outn)")
LAST_LINES = 20


class ModelError(Exception):
    pass


def last_lines(text):
    return "\n".join(text.strip().splitlines()[-LAST_LINES:])


def build(folder):
    """Verilates the model and its testbench into folder and returns the binary."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-j", "2", "--top-module", TOP,
               "--Mdir", str(folder), "-CFLAGS", "-O2", *map(str, SOURCES)]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"verilator did not run: {error}")
    binary = folder / f"V{TOP}"
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"verilator failed with exit code {result.returncode}:\n"
                         + last_lines(result.stdout + result.stderr))
    return binary


def run(binary, params, out, tones, stop, start=0.0, source_ohm=50.0, noise=False, seed=1,
        every=1, timeout_s=600):
    """Runs the built model from start to stop (seconds) with tones of (Hz, EMF peak volts)."""
    out = Path(out)
    out.unlink(missing_ok=True)
    words = " ".join(f"{frequency!r} {amplitude!r}" for frequency, amplitude in tones)
    command = [str(binary), f"+params={params}", f"+out={out}", f"+tones={words}",
               f"+start_ns={start * 1e9!r}", f"+stop_ns={stop * 1e9!r}",
               f"+source_ohm={source_ohm!r}", f"+noise={int(bool(noise))}", f"+seed={seed}",
               f"+every={every}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout_s)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"the model did not run: {error}")
    if result.returncode != 0:
        raise ModelError(f"the model stopped with exit code {result.returncode}:\n"
                         + last_lines(result.stdout + result.stderr))
    if not out.is_file() or out.stat().st_size == 0:
        raise ModelError(f"the model wrote no record {out}")
    return out


def read(record):
    return waveform.read_record(record, COLUMNS)


def gain_db(record, tone_hz, cycles):
    """Differential gain from the pin over the last whole cycles, as the func bench takes it."""
    columns = dict(read(record))
    columns["v(pad)"] = columns["v(pin)"]  # the benches' name of the pin
    return powerup.measure_gain(columns, tone_hz, cycles, idle_to=columns["time"][0])


# COMMAND LINE
def main():
    parser = argparse.ArgumentParser(description="builds and runs the Cowbalo LNA model")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="build the model and print the binary")
    gain_parser = commands.add_parser("gain", help="differential gain at one tone")
    for each in (build_parser, gain_parser):
        each.add_argument("--folder", required=True, help="build and run folder")
    gain_parser.add_argument("--params", required=True, help="parameter file")
    gain_parser.add_argument("--tone-ghz", type=positive_number, default=1.0)
    gain_parser.add_argument("--emf-v", type=positive_number, default=0.006325,
                             help="EMF peak (default 0.006325 V, -40 dBm available from 50 ohm)")
    gain_parser.add_argument("--source-ohm", type=positive_number, default=50.0)
    gain_parser.add_argument("--settle-ns", type=positive_number, default=20.0)
    gain_parser.add_argument("--cycles", type=positive_integer, default=40,
                             help="whole tone cycles for the gain, ending at the last row (default 40)")
    arguments = parser.parse_args()

    try:
        began = time.monotonic()
        binary = build(arguments.folder)
        print(f"build_s = {time.monotonic() - began:.1f}", file=sys.stderr)
        if arguments.command == "build":
            print(binary)
            return 0
        tone_hz = arguments.tone_ghz * 1e9
        stop = arguments.settle_ns * 1e-9 + arguments.cycles / tone_hz
        record = run(binary, Path(arguments.params).resolve(),
                     Path(arguments.folder) / "gain.dat", [(tone_hz, arguments.emf_v)], stop,
                     source_ohm=arguments.source_ohm)
        print(f"gain_db = {gain_db(record, tone_hz, arguments.cycles):.4f}")
    except (ModelError, MeasurementError) as error:
        print(f"drive: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
