#!/usr/bin/env python3
import argparse
import math
import os
import sys
import time
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path[:0] = [str(BENCHES), str(ROOT / "model")]

import drive                                          # noqa: E402
import fit                                            # noqa: E402
import powerup                                        # noqa: E402
import twotone_iip3                                   # noqa: E402
from spice_run import (SpiceError, deck_part, finish_ngspice, read_text,  # noqa: E402
                       start_ngspice, write_spiceinit)
from waveform import MeasurementError, bin_amplitude, resample  # noqa: E402

TIMEOUT_S = 1500
SOURCE_OHM = 50.0

# SMALL SIGNAL
SWEEP_POINTS = 85                 # 25 MHz apart, both band edges on the grid

# TWO TONES
# The twotone bench's tones, well below M1's cut-off, from the operating point.
# The bias keeps moving under the tones for about 250 ns, and this short record
# is not meant to wait for it: the IM3 of its last two windows may differ by up
# to 1 dB (0.5 dB of IIP3), and the difference is printed.
TWOTONE_HZ = (0.8e9, 1.0e9)
TWOTONE_DBM = -25.0
TWOTONE_STOP_S = 100e-9
TWOTONE_PERIODS = 4
TWOTONE_SETTLED_DB = 1.0

# TONE FOR THE GAIN
TONE_HZ = 1e9
TONE_DBM = -40.0
GAIN_CYCLES = 40
POINTS_PER_CYCLE = 64
MODEL_SETTLE_S = 20e-9            # the model starts at rest and settles within a few ns

# MODEL'S OWN FIGURES
# The paths have no peak inside the band, so its edges and 1 GHz bound the gain
# and the imbalance. The model's two-tone is the twotone bench's own.
BAND_TONES_HZ = (0.4e9, 1e9, 2.5e9)
MODEL_TWOTONE_DBM = -25.0
MODEL_TWOTONE_PERIODS = 4


# DECKS

def deck(title, header, netlist, harness, body):
    return "\n".join([title, "* HEADER", header, "* NETLIST", f".include {netlist}",
                      "* HARNESS", harness, "* BENCH", body, ".end", ""])


def small_signal_body():
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        "Vrefon refon 0 1",
        "Vsrc src 0 dc 0 ac 1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"ac lin {SWEEP_POINTS} {fit.BAND_HZ[0]:g} {fit.BAND_HZ[1]:g}",
        "wrdata model_ac.txt real(v(pad)) imag(v(pad)) real(v(outp)) imag(v(outp))"
        " real(v(outn)) imag(v(outn)) real(v(board)) imag(v(board))",
        # the harness's source resistor is noiseless, so inoise is the amplifier's own
        f"noise v(outp,outn) vsrc lin {SWEEP_POINTS} {fit.BAND_HZ[0]:g} {fit.BAND_HZ[1]:g}",
        "setplot noise1",
        "wrdata model_noise.txt inoise_spectrum",
        ".endc",
    ])


def twotone_body():
    emf = fit.emf_volts(TWOTONE_DBM)
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        "Vrefon refon 0 1",
        f"Vtone1 src1 0 dc 0 sin(0 {emf:.6g} {TWOTONE_HZ[0]:g})",
        f"Vtone2 src src1 dc 0 sin(0 {emf:.6g} {TWOTONE_HZ[1]:g})",
        ".control",
        "save v(outp) v(outn)",
        # saved from 1 ns before the two windows that twotone_iip3 compares
        f"tran 2p {TWOTONE_STOP_S:g} "
        f"{TWOTONE_STOP_S - 2 * TWOTONE_PERIODS * twotone_iip3.COMMON_PERIOD - 1e-9:g} 2p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata model_twotone.txt v(outp) v(outn)",
        ".endc",
    ])


def powerup_body(func_deck):
    """The func bench's own deck, so the transistors see the same power-up and tone."""
    lines = read_text(func_deck, "power-up deck").splitlines()[1:]
    text = "\n".join(line for line in lines
                     if not line.strip().lower().startswith(".include harness.sp"))
    return deck_part(text, func_deck.parent)


# FIGURES

def read_small_signal(folder):
    frequency, pad, outp, outn, board = fit.read_ac(folder / "model_ac.txt")
    # The source has a 1 V EMF, so its resistor carries (1 - v(board)) / R into the pin.
    admittance = (1 - board) / SOURCE_OHM / pad
    noise = fit.read_table(folder / "model_noise.txt", ["frequency", "inoise_spectrum"])
    return frequency, admittance, outp / pad, outn / pad, noise


def fitted_params(folder):
    frequency, admittance, outp, outn, noise = read_small_signal(folder)
    params = {}
    params["pin_conductance_s"], params["pin_capacitance_f"] = fit.fit_pin(frequency, admittance)
    params["gain_p"], params["pole_p_hz"] = fit.fit_pole(frequency, outp)
    params["gain_n"], params["zero_n_hz"], params["pole_n_hz"] = fit.fit_pole_zero(frequency, outn)
    fitted_p, fitted_n = fit.path_responses(params, frequency, excess=False)
    params["delay_p_hz"] = fit.fit_all_pass(frequency, outp, fitted_p)
    params["delay_n_hz"] = fit.fit_all_pass(frequency, outn, fitted_n)
    params["noise_v_rthz"], params["noise_zero_hz"] = fit.fit_noise(
        noise["frequency"], noise["inoise_spectrum"])

    iip3_low, iip3_high, _, _, drift = twotone_iip3.measure(
        str(folder / "model_twotone.txt"), TWOTONE_PERIODS, TWOTONE_DBM, TWOTONE_SETTLED_DB)
    im3_dbc = (2 * (TWOTONE_DBM - iip3_low), 2 * (TWOTONE_DBM - iip3_high))
    params["a3_per_v2"] = fit.cubic_coefficient(params, TWOTONE_HZ, fit.emf_volts(TWOTONE_DBM),
                                                im3_dbc, SOURCE_OHM)
    return params, {"im3_drift_db": drift, "iip3_fit_dbm": min(iip3_low, iip3_high)}


def transistor_gain(folder):
    idle_from, idle_to = powerup.read_window(folder / "func_window.txt")
    record = powerup.read_record(folder / "func.dat")
    return powerup.measure_gain(record, TONE_HZ, GAIN_CYCLES, idle_to)


def output_tones(record, tone_hz, cycles):
    """Amplitudes of outp, outn and outp - outn at the tone, over the last whole cycles."""
    columns = drive.read(record)
    times = columns["time"]
    step = 1.0 / (tone_hz * POINTS_PER_CYCLE)
    start = times[-1] - cycles / tone_hz
    if start < times[0] - 1e-3 * step:
        raise MeasurementError(f"{record} is shorter than {cycles} cycles of {tone_hz / 1e9:g} GHz")
    columns["difference"] = [p - n for p, n in zip(columns["v(outp)"], columns["v(outn)"])]
    levels = []
    for name in ("v(outp)", "v(outn)", "difference"):
        samples = resample(times, columns[name], start, step, cycles * POINTS_PER_CYCLE)
        amplitude = bin_amplitude(samples, cycles)
        if not amplitude > 0:
            raise MeasurementError(f"{name} of {record} has no tone at {tone_hz / 1e9:g} GHz")
        levels.append(amplitude)
    return levels


def output_balance(record, tone_hz, cycles):
    """20 log10 |outp / outn|, and how far their phase difference is from 180 degrees,
    from the three amplitudes by the law of cosines."""
    outp, outn, difference = output_tones(record, tone_hz, cycles)
    cosine = (outp ** 2 + outn ** 2 - difference ** 2) / (2 * outp * outn)
    angle = math.degrees(math.acos(max(-1.0, min(1.0, cosine))))
    return 20 * math.log10(outp / outn), 180.0 - angle


def model_run(binary, params_path, record, tones, stop, start, deadline):
    return drive.run(binary, params_path, record, tones, stop, start=start,
                     source_ohm=SOURCE_OHM, timeout_s=max(deadline - time.monotonic(), 1.0))


def model_figures(folder, params_path, deadline):
    binary = drive.build(folder / "model_build")
    figures = {}
    band_gain, imbalance, phase_error = [], [], []
    for tone_hz in BAND_TONES_HZ:
        record = model_run(binary, params_path, folder / f"model_tone_{tone_hz / 1e9:g}ghz.txt",
                           [(tone_hz, fit.emf_volts(TONE_DBM))],
                           MODEL_SETTLE_S + GAIN_CYCLES / tone_hz, MODEL_SETTLE_S, deadline)
        band_gain.append(drive.gain_db(record, tone_hz, GAIN_CYCLES))
        ratio_db, phase_deg = output_balance(record, tone_hz, GAIN_CYCLES)
        imbalance.append(abs(ratio_db))
        phase_error.append(phase_deg)
        if tone_hz == TONE_HZ:
            figures["model_gain_db"] = band_gain[-1]
    figures["model_band_gain_db"] = min(band_gain)
    figures["model_imbalance_db"] = max(imbalance)
    figures["model_phase_error_deg"] = max(phase_error)

    emf = fit.emf_volts(MODEL_TWOTONE_DBM)
    span = 2 * MODEL_TWOTONE_PERIODS * twotone_iip3.COMMON_PERIOD
    record = model_run(binary, params_path, folder / "model_twotone_model.txt",
                       [(TWOTONE_HZ[0], emf), (TWOTONE_HZ[1], emf)],
                       MODEL_SETTLE_S + span, MODEL_SETTLE_S, deadline)
    figures["model_iip3_dbm"] = twotone_iip3.measure(str(record), MODEL_TWOTONE_PERIODS,
                                                     MODEL_TWOTONE_DBM)[2]
    return figures


# MAIN

def arguments(argv):
    parser = argparse.ArgumentParser(
        description="fits the real-number model to the transistors at one corner and "
                    "compares its gain at 1 GHz with a transistor transient from power-up")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "unnamed"))
    parser.add_argument("--harness", default=str(BENCHES / "harness.sp"))
    parser.add_argument("--func-deck", default=str(BENCHES / "func.sp"))
    return parser.parse_args(argv)


def measure(options):
    for name in ("header", "netlist", "dir"):
        if not getattr(options, name):
            raise SpiceError(f"no {name} given (option --{name} or SIGNOFF_{name.upper()})")
    header_path, harness_path = Path(options.header), Path(options.harness)
    header = deck_part(read_text(header_path, "header"), header_path.resolve().parent)
    harness = deck_part(read_text(harness_path, "harness"), harness_path.resolve().parent)
    netlist = Path(options.netlist).resolve()
    if not netlist.is_file():
        raise SpiceError(f"no netlist at {netlist}")
    folder = Path(options.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deadline = time.monotonic() + TIMEOUT_S

    decks = {
        "model_powerup": deck("cowbalo model bench: power-up and 1 GHz tone", header, netlist,
                              harness, powerup_body(Path(options.func_deck))),
        "model_small_signal": deck("cowbalo model bench: ac and noise", header, netlist,
                                   harness, small_signal_body()),
        "model_twotone": deck("cowbalo model bench: two tones below M1's cut-off", header,
                              netlist, harness, twotone_body()),
    }
    for stem, text in decks.items():
        (folder / f"{stem}.sp").write_text(text)

    # The power-up transient is the longest run, so it goes on beside the others.
    powerup_run = start_ngspice(folder, "model_powerup.sp", "model_powerup.log")
    try:
        for stem in ("model_small_signal", "model_twotone"):
            finish_ngspice(start_ngspice(folder, f"{stem}.sp", f"{stem}.log"), folder,
                           f"{stem}.sp", f"{stem}.log", deadline)
        params, fit_figures = fitted_params(folder)
        params_path = folder / "cowbalo_lna.params"
        fit.write_params(params_path, params, [
            f"cowbalo_lna at {options.corner}, fitted by benches/model.py from {netlist.name}"])
        model = model_figures(folder, params_path, deadline)
    except BaseException:
        powerup_run.kill()
        powerup_run.wait()
        raise
    finish_ngspice(powerup_run, folder, "model_powerup.sp", "model_powerup.log", deadline)
    gain_transistors = transistor_gain(folder)

    # the model's noise density at the tone, from its white part and zero
    density = params["noise_v_rthz"] * math.hypot(1, TONE_HZ / params["noise_zero_hz"])
    return [
        ("gain_error_db", abs(model["model_gain_db"] - gain_transistors)),
        ("model_gain_db", model["model_gain_db"]),
        ("transistor_gain_db", gain_transistors),
        ("model_band_gain_db", model["model_band_gain_db"]),
        ("model_imbalance_db", model["model_imbalance_db"]),
        ("model_phase_error_deg", model["model_phase_error_deg"]),
        ("model_nf_db", fit.noise_figure_db(density, SOURCE_OHM)),
        ("model_iip3_dbm", model["model_iip3_dbm"]),
        ("fit_iip3_dbm", fit_figures["iip3_fit_dbm"]),
        ("fit_im3_drift_db", fit_figures["im3_drift_db"]),
    ]


def main(argv=None):
    options = arguments(argv)
    try:
        figures = measure(options)
    except (SpiceError, fit.FitError, MeasurementError, drive.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
