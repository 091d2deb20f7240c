Real-number model
=================

``model/cowbalo_lna.sv`` is a real-number SystemVerilog model of cowbalo_lna
with its pad and its mixer load, for the chip's simulations and for the
records that are too long for the transistors. It runs in Verilator with a
fixed step of 15.625 ps (64 GS/s) and has no logic.

Ports
-----

The model has one input and one output vector, since ngspice's ``vlnggen``
(d_cosim) reorders ports. Each holds reals as ``$realtobits``, upper field
first.

==========  ======  ===========================================================
Port        Width   Fields
==========  ======  ===========================================================
source      128     EMF of the driver (V), its series resistance (ohm)
pins        192     pin voltage, outp, outn (V, small signal about the
                    operating point)
==========  ======  ===========================================================

The parameter file is named by ``+params=FILE``. ``+noise=1`` turns the noise
on and ``+seed=N`` seeds it. A missing or garbled file, a missing, repeated or
unknown key, or a value out of range stops the run with ``$fatal`` and a
non-zero exit.

Equations
---------

- Pin: ``C_in dv/dt = (e + n - v)/R_s - G_in v``, with the driver's EMF ``e``
  and resistance ``R_s``.
- Noise: ``n`` is white Gaussian noise of density ``noise_v_rthz`` through a
  zero at ``noise_zero_hz``, referred to the source's EMF, so that
  ``NF = 10 log10(1 + S_n / (4 k 290 R_s))`` with a 50 ohm source.
- Third order: ``u = v + a3 v^3``, held at its extremum beyond
  ``|v| = sqrt(-1/(3 a3))`` so that it saturates.
- CG path: ``outp = gain_p u / (1 + s/wp) * (1 - s/wap)/(1 + s/wap)``.
- CS path: ``outn = -gain_n u (1 + s/wz)/(1 + s/wn) * (1 - s/wan)/(1 + s/wan)``.
- Imbalance: ``20 log10(gain_p/gain_n)`` at low frequency.

The all-pass sections give each path the phase of its poles above the band,
which a single pole leaves out, so that the phase balance of the outputs
follows the transistors'. The pole sections are solved exactly for an input
that is linear across each step, which leaves their gain short by about
``(pi f T)^2 / 3`` (0.007 dB at 1 GHz). The all-pass sections are bilinear,
so that their gain is exactly one.

Parameters and their fit
------------------------

The model bench (``benches/model.py``) fits every parameter at its own corner
from runs of the netlist that signoff gives it (the extracted core with the
mixer's schematic in the sign-off run), through ``model/fit.py``:

=====================================  =========================================================
Parameter                              Fitted from
=====================================  =========================================================
pin_conductance_s, pin_capacitance_f   ``Y = i / v(pad)`` of the AC sweep, least squares over
                                       0.4 to 2.5 GHz
gain_p, pole_p_hz                      ``|v(outp)/v(pad)|^2``, one pole, least squares in f^2
gain_n, zero_n_hz, pole_n_hz           ``|v(outn)/v(pad)|^2``, pole and zero; where the zero term
                                       comes out at or below zero, the pole alone and the zero at
                                       10 THz
delay_p_hz, delay_n_hz                 the phase that each path lags beyond its fitted pole and
                                       zero, ``tan(lag/2) = f/fa``, least squares; none (10 THz)
                                       where the path leads
noise_v_rthz, noise_zero_hz            inoise of ``.noise`` with a noiseless source,
                                       ``e^2 = e0^2 (1 + (f/fz)^2)`` over the band
a3_per_v2                              a two-tone of -25 dBm per tone at 0.8 and 1.0 GHz, 100 ns
                                       from the operating point, worse IM3 side
=====================================  =========================================================

The magnitudes are fitted rather than the complex responses, so that the gain
and the imbalance, which the specification judges, are fitted first. The
two-tone record is short, and the bias still moves under the tones, so the
fit allows 1 dB of IM3 change between its last two windows and prints it
(``fit_im3_drift_db``). The design notes give the reasons for both.

Model bench
-----------

The bench runs, at its corner:

- an AC sweep and a ``.noise`` sweep of the core over 0.4 to 2.5 GHz,
- the two-tone above,
- the func bench's own deck (power-up from zero supply and reference, a
  -40 dBm tone at 1 GHz from 1.2 us), beside the others,

then writes the parameter file, builds the model, runs it on the same tone
behind 50 ohm, and prints ``gain_error_db``, the magnitude of the difference
of the two gains at 1 GHz, for the model row. It also prints the model's own
figures: the gain at 1 GHz, the least gain, imbalance and phase error at 0.4,
1 and 2.5 GHz, the noise figure at 1 GHz from its parameters, and the IIP3 of
its own two-tone. The datasheet's model table is made from them.

Limits of the model
-------------------

- The outputs are small signals. DC levels, supply current and the bias's
  own settling are not modelled, so a slow bias shows as a gain error
  against the transistor transient.
- The third-order term is memoryless at the pin. The bias shift under large
  tones, which the twotone bench waits 250 ns for, is not in the model.
- The noise is one density with one zero, fitted over the band. Above about
  5 GHz the model's discrete noise falls below the equation.
- Outside 0.4 to 2.5 GHz the responses are extrapolations of the fit.
