import math
from pathlib import Path

import numpy

BAND_HZ = (0.4e9, 2.5e9)
BOLTZMANN = 1.380649e-23

KEYS = ("pin_conductance_s", "pin_capacitance_f", "gain_p", "pole_p_hz", "gain_n",
        "pole_n_hz", "zero_n_hz", "delay_p_hz", "delay_n_hz", "noise_v_rthz", "noise_zero_hz",
        "a3_per_v2")

# Where the noise density does not rise over the band, the CS path shows no zero
# inside it, or a path has no phase lag beyond its pole, the zero or all-pass is
# put this far above the band, where it does nothing.
FAR_ZERO_HZ = 1e13


class FitError(Exception):
    pass


# TABLES

def read_table(path, columns):
    """Named columns of an ngspice wrdata file with wr_vecnames, the first being the sweep."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"cannot read {path}: {error}")
    if not lines:
        raise FitError(f"{path} is empty")
    names = lines[0].lower().split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise FitError(f"header of {path} lacks {', '.join(missing)} (found: {lines[0].strip()})")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path} line {number} does not parse as numbers: {line.strip()}")
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise FitError(f"{path} line {number} has {len(values)} fields or a value that is "
                           f"not finite, the header names {len(names)}")
        rows.append(values)
    if len(rows) < 4:
        raise FitError(f"{path} holds {len(rows)} rows, too few to fit")
    table = numpy.array(rows)
    return {name: table[:, names.index(name)] for name in columns}


def read_ac(path, nets=("pad", "outp", "outn", "board")):
    """Frequency and the complex voltages of the nets, v(pad) first, of the model bench's
    AC sweep, which a 1 V EMF drives."""
    if nets[0] != "pad":
        raise FitError(f"the nets read from {path} must start with pad, not {nets[0]}")
    names = ["frequency"] + [f"{part}(v({net}))" for net in nets for part in ("real", "imag")]
    table = read_table(path, names)
    voltages = [table[f"real(v({net}))"] + 1j * table[f"imag(v({net}))"] for net in nets]
    if numpy.any(numpy.abs(voltages[0]) == 0):
        raise FitError(f"v(pad) is zero at a point of {path}")
    return (table["frequency"], *voltages)


def in_band(frequency):
    low, high = BAND_HZ
    chosen = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if chosen.sum() < 4 or frequency[chosen].min() > low * 1.01 or frequency[chosen].max() < high * 0.99:
        raise FitError(f"the sweep does not cover {low / 1e9:g} to {high / 1e9:g} GHz with "
                       f"at least four points")
    return chosen


def least_squares(columns, target):
    solution, _, rank, _ = numpy.linalg.lstsq(numpy.vstack(columns).T, target, rcond=None)
    if rank < len(columns):
        raise FitError("the fit is singular")
    return solution


# SMALL-SIGNAL FITS
# Frequencies are taken in GHz inside the fits to keep them well conditioned.

def fit_pin(frequency, admittance):
    """G and C of the pin, Y = G + j w C, by least squares over the band."""
    chosen = in_band(frequency)
    omega = 2 * math.pi * frequency[chosen]
    conductance = float(numpy.mean(admittance[chosen].real))
    capacitance = float(numpy.sum(omega * admittance[chosen].imag) / numpy.sum(omega ** 2))
    if conductance <= 0 or capacitance < 0:
        raise FitError(f"pin admittance fits to G = {conductance:.4g} S, C = {capacitance:.4g} F")
    return conductance, capacitance


def fit_pole(frequency, response):
    """|H|^2 = A^2 / (1 + (f/fp)^2), so 1/|H|^2 is linear in f^2."""
    chosen = in_band(frequency)
    ghz = frequency[chosen] / 1e9
    inverse, slope = least_squares([numpy.ones_like(ghz), ghz ** 2],
                                   1 / numpy.abs(response[chosen]) ** 2)
    if inverse <= 0 or slope <= 0:
        raise FitError(f"the path response does not fit one pole (1/A^2 = {inverse:.4g}, "
                       f"slope {slope:.4g} per GHz^2)")
    return 1 / math.sqrt(inverse), math.sqrt(inverse / slope) * 1e9


def fit_pole_zero(frequency, response):
    """|H|^2 (1 + f^2/fp^2) = A^2 (1 + f^2/fz^2), linear in A^2, A^2/fz^2 and 1/fp^2.
    A response that falls like one pole over the band gives a zero term at or below
    zero, and is then fitted with its pole alone."""
    chosen = in_band(frequency)
    ghz = frequency[chosen] / 1e9
    square = numpy.abs(response[chosen]) ** 2
    gain_square, zero_term, pole_term = least_squares(
        [numpy.ones_like(ghz), ghz ** 2, -ghz ** 2 * square], square)
    if zero_term <= 0:
        gain, pole = fit_pole(frequency, response)
        return gain, FAR_ZERO_HZ, pole
    if gain_square <= 0 or pole_term <= 0:
        raise FitError(f"the path response does not fit a pole and a zero (A^2 = {gain_square:.4g}, "
                       f"A^2/fz^2 = {zero_term:.4g}, 1/fp^2 = {pole_term:.4g} per GHz^2)")
    return (math.sqrt(gain_square), math.sqrt(gain_square / zero_term) * 1e9,
            1e9 / math.sqrt(pole_term))


def fit_all_pass(frequency, response, fitted):
    """Corner fa of (1 - s/wa) / (1 + s/wa) for the phase that the path lags beyond
    its fitted pole and zero: tan(lag / 2) = f / fa, by least squares through zero."""
    chosen = in_band(frequency)
    lag = -numpy.angle(response[chosen] / fitted[chosen])
    slope = numpy.sum(frequency[chosen] * numpy.tan(lag / 2)) / numpy.sum(frequency[chosen] ** 2)
    if slope <= 1 / FAR_ZERO_HZ:
        return FAR_ZERO_HZ
    return 1 / slope


def fit_noise(frequency, density):
    """Source-referred density e^2 = e0^2 (1 + (f/fz)^2) over the band."""
    chosen = in_band(frequency)
    ghz = frequency[chosen] / 1e9
    white, rise = least_squares([numpy.ones_like(ghz), ghz ** 2], density[chosen] ** 2)
    if white <= 0:
        raise FitError(f"the noise density fits to a white part of {white:.4g} V^2/Hz")
    if rise <= 0:
        return math.sqrt(white), FAR_ZERO_HZ
    return math.sqrt(white), math.sqrt(white / rise) * 1e9


def emf_volts(dbm, source_ohm=50.0):
    """Peak EMF behind source_ohm that makes the given available power."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (dbm / 10))


def noise_figure_db(density, source_ohm=50.0):
    return 10 * math.log10(1 + density ** 2 / (4 * BOLTZMANN * 290 * source_ohm))


# MODEL RESPONSE

def pin_response(params, frequency, source_ohm=50.0):
    admittance = params["pin_conductance_s"] + 2j * math.pi * frequency * params["pin_capacitance_f"]
    return 1 / (1 + source_ohm * admittance)


def path_responses(params, frequency, excess=True):
    """outp and outn over the pin, with or without the all-pass of each path."""
    s = 1j * frequency
    outp = params["gain_p"] / (1 + s / params["pole_p_hz"])
    outn = -params["gain_n"] * (1 + s / params["zero_n_hz"]) / (1 + s / params["pole_n_hz"])
    if excess:
        outp *= (1 - s / params["delay_p_hz"]) / (1 + s / params["delay_p_hz"])
        outn *= (1 - s / params["delay_n_hz"]) / (1 + s / params["delay_n_hz"])
    return outp, outn


def differential_gain(params, frequency):
    outp, outn = path_responses(params, frequency)
    return abs(outp - outn)


# THIRD-ORDER TERM

def cubic_coefficient(params, tones_hz, emf_v, im3_dbc, source_ohm=50.0):
    """a3 of u = v + a3 v^3 at the pin from a two-tone's IM3 at the output.

    Tones of EMF E at f1 < f2 put A1 and A2 on the pin. The low product at 2 f1 - f2
    leaves the paths at (3/4)|a3| A1^2 A2 G(2 f1 - f2), against A1 G(f1) for the
    tone, and the high one likewise, so each side gives |a3| from its level in dBc.
    The worse side is kept, as the IIP3 row keeps it."""
    low, high = tones_hz
    pin_low = emf_v * abs(pin_response(params, low, source_ohm))
    pin_high = emf_v * abs(pin_response(params, high, source_ohm))
    sides = (
        (im3_dbc[0], 2 * low - high, low, pin_low),
        (im3_dbc[1], 2 * high - low, high, pin_high),
    )
    worst = 0.0
    for level_dbc, product_hz, tone_hz, pin_tone in sides:
        ratio = 10 ** (level_dbc / 20)
        gains = differential_gain(params, tone_hz) / differential_gain(params, product_hz)
        worst = max(worst, 4 / 3 * ratio * gains / (pin_low * pin_high))
    return -worst


# PARAMETER FILE

def write_params(path, params, comments=()):
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{key} = {params[key]:.9g}" for key in KEYS]
    Path(path).write_text("\n".join(lines) + "\n")
