Cowbalo wideband balun-LNA
==========================

Cowbalo is an inductorless low-noise amplifier for the multi-band radio of a
wireless microcontroller on IHP SG13G2. It takes one 50 ohm pin and gives at
least 13 dB of balanced gain from 0.4 to 2.5 GHz into a passive mixer, with no
balun and no coil. A common-gate stage matches the pin and gives outp, a
common-source stage gives outn, and the CS cascode drain boosts the CG gate
through C_fb. A series R_c gives outn the pole of outp, so the outputs stay
balanced at the top of the band. A mirror bias fed from the chip's reference
current sets every stage through RC filters. The core runs from 1.2 V. It
follows *Broadband RF Front-End Design for Multi-Standard Receiver with
High-Linearity and Low-Noise Techniques* (Texas A&M dissertation, 2011),
section IV.C.

Every figure below is generated from a run and names it. Model figures come
from the real-number model fitted at that corner, schematic figures from the
transistor schematics, and extracted figures from the drawn core after
extraction, always with the mixer's schematic as the load.

Block diagram
-------------

::

    pin (rfin) --+-------------------------------+
                 |                               |
             cg_stage                        cs_stage
             M3 tail, M1 common gate         C_in, M2 common source
             R_CG --> outp                   M4 cascode, R_CS --> csd
             C_fb from csd to cgg  <-------- csd --> R_c --> outn
             R_b1 from vb_cg
                 |                               |
             bias_gen: ibias mirrored, filtered --> vb_tail vb_cg vb_cs vb_cas

    outp, outn --> 100 fF of wire each --> passive mixer (2 pF coupling)

Pins
----

=======  =========  ===========================================================
Pin      Direction  Function
=======  =========  ===========================================================
vdd      supply     1.2 V, 1.08 to 1.32 V
vss      supply     ground
rfin     input      50 ohm RF pin, through an off-chip DC block and the pad
outp     output     CG output, in phase with rfin, to the mixer's coupling
outn     output     CS output, in antiphase, to the mixer's coupling
ibias    input      reference current sunk into the IP
=======  =========  ===========================================================

The DC levels at the operating point of the ac bench, with no mismatch, from
the sign-off run (extracted core):

.. begin dc_levels

From the operating point of the ac bench in signoff run signoff/cowbalo.toml (make check), extracted core, written by make datasheet. Voltages in V, currents in uA (iref_ua) and mA (supply_ma).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_bcs
     - Status
   * - ac.dc_rfin_v
     - printed
     - 0.33
     - 0.34
     - 0.38
     - 0.33
     - 0.36
     - printed
   * - ac.dc_outp_v
     - printed
     - 1.13
     - 1.01
     - 1.02
     - 1.25
     - 1.00
     - printed
   * - ac.dc_outn_v
     - printed
     - 0.77
     - 0.66
     - 0.72
     - 0.88
     - 0.61
     - printed
   * - ac.dc_ibias_v
     - printed
     - 0.54
     - 0.60
     - 0.53
     - 0.46
     - 0.62
     - printed
   * - ac.iref_ua
     - printed
     - 50.00
     - 54.24
     - 35.31
     - 43.15
     - 66.29
     - printed
   * - ac.supply_ma
     - printed
     - 5.59
     - 5.05
     - 4.26
     - 6.15
     - 6.58
     - printed

.. end dc_levels

Reference current
-----------------

The IP needs the reference that a microcontroller's bias generator gives an RF
block: a PTAT current over an on-chip rppd resistor, sunk into ``ibias``,

    I = 50 uA (T / 300.15 K) (260 ohm / R_sheet,rppd),

which is 50 uA at 27 C with typical rppd. R_sheet,rppd is the corner's sheet
resistance at 27 C, so the benches' reference carries no temperature
coefficient of rppd. The rows were run at this law exactly. With the reference
10 % above it, the imbalance row fails at ss_cold with mismatch. The bias
shapes its own law from it, so no other reference is needed. The benches make
it this way at every corner (``iref_ua`` above).

Results
-------

The rows are the specification's. Imbalance and phase give the worst of ten
fixed-seed mismatch samples at each corner, and power is taken at 1.2 V and
27 C. Stretch rows are printed and gate nothing. The corners are tt (1.2 V,
27 C), ss_hot (1.08 V, 85 C, passives wcs), ss_cold (1.08 V, -40 C, passives
wcs), ff_cold (1.32 V, -40 C, passives bcs) and ss_hot_bcs (1.08 V, 85 C,
passives bcs).

Model
~~~~~

.. begin model

From the model bench in signoff run signoff/cowbalo.toml (make check), written by make datasheet. The model is fitted at each corner to the extracted core. Its gain at 1 GHz is compared with a transient of the extracted transistors from power-up (row model). The band gain, imbalance and phase error are taken at 0.4, 1 and 2.5 GHz, the noise figure at 1 GHz, and the IIP3 from the model's own two tones at -25 dBm. fit_iip3_dbm is the transistors' short two-tone that sets the model's cubic, and fit_im3_drift_db how far its IM3 moved between its last two windows. The model has no supply, power or loop of its own.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_bcs
     - Status
   * - model
     - at most 0.5
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - met
   * - model.model_gain_db
     - printed
     - 16.56
     - 16.28
     - 16.77
     - 16.93
     - 16.20
     - printed
   * - model.transistor_gain_db
     - printed
     - 16.56
     - 16.28
     - 16.77
     - 16.93
     - 16.20
     - printed
   * - model.model_band_gain_db
     - printed
     - 15.21
     - 14.70
     - 15.21
     - 15.76
     - 14.99
     - printed
   * - model.model_imbalance_db
     - printed
     - 0.14
     - 0.21
     - 0.17
     - 0.17
     - 0.13
     - printed
   * - model.model_phase_error_deg
     - printed
     - 3.61
     - 4.57
     - 3.63
     - 2.73
     - 3.93
     - printed
   * - model.model_nf_db
     - printed
     - 3.54
     - 4.06
     - 2.95
     - 2.92
     - 4.03
     - printed
   * - model.model_iip3_dbm
     - printed
     - -5.55
     - -5.06
     - -5.72
     - -6.22
     - -4.24
     - printed
   * - model.fit_iip3_dbm
     - printed
     - -5.30
     - -4.81
     - -5.45
     - -5.97
     - -4.05
     - printed
   * - model.fit_im3_drift_db
     - printed
     - 0.17
     - 0.17
     - 0.19
     - 0.18
     - 0.12
     - printed

.. end model

Schematic
~~~~~~~~~

.. begin schematic

Schematic, from signoff sim signoff/cowbalo.toml BENCH --schematic for every bench, written by make datasheet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - View
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_bcs
     - Status
   * - gain
     - at least 13
     - schematic
     - 15.43
     - 14.94
     - 15.45
     - 15.94
     - 15.18
     - met
   * - s11
     - at most -9
     - schematic
     - -12.78
     - -11.76
     - -12.15
     - -13.34
     - -13.35
     - met
   * - nf
     - at most 4.5
     - schematic
     - 3.56
     - 4.08
     - 2.98
     - 2.96
     - 4.06
     - met
   * - imbalance
     - at most 1
     - schematic
     - 0.67
     - 0.75
     - 0.74
     - 0.68
     - 0.67
     - met
   * - phase
     - at most 6
     - schematic
     - 3.01
     - 3.72
     - 2.83
     - 2.49
     - 3.39
     - met
   * - iip3
     - at least -10
     - schematic
     - -5.19
     - -4.79
     - -5.10
     - -5.77
     - -4.27
     - met
   * - power
     - at most 12
     - schematic
     - 6.93
     - 6.01
     - n/a
     - 8.14
     - 7.85
     - met
   * - loop_pm
     - at least 45
     - schematic
     - 78.02
     - 79.63
     - 76.27
     - 76.34
     - 80.74
     - met
   * - function_tt
     - at least 13
     - schematic
     - 16.68
     - n/a
     - n/a
     - n/a
     - n/a
     - met
   * - function
     - at least 13
     - schematic
     - 16.68
     - 16.39
     - 16.88
     - 17.03
     - 16.30
     - met
   * - model
     - at most 0.5
     - schematic
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - met
   * - iip3_stretch
     - at least -5
     - schematic
     - -5.19
     - -4.79
     - -5.10
     - -5.77
     - -4.27
     - missed (stretch) at tt, ss_cold, ff_cold
   * - nf_stretch
     - at most 3.5
     - schematic
     - 3.56
     - 4.08
     - 2.98
     - 2.96
     - 4.06
     - missed (stretch) at tt, ss_hot, ss_hot_bcs
   * - imbalance_nominal
     - at most 0.3
     - schematic
     - 0.35
     - 0.42
     - 0.39
     - 0.36
     - 0.37
     - missed at tt, ss_hot, ss_cold, ff_cold, ss_hot_bcs

.. end schematic

Extracted
~~~~~~~~~

.. begin extracted

Extracted core with the mixer's schematic, from signoff run signoff/cowbalo.toml (make check), written by make datasheet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - View
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_bcs
     - Status
   * - gain
     - at least 13
     - extracted core
     - 15.23
     - 14.73
     - 15.24
     - 15.79
     - 15.02
     - met
   * - s11
     - at most -9
     - extracted core
     - -13.87
     - -12.48
     - -13.14
     - -14.80
     - -14.44
     - met
   * - nf
     - at most 4.5
     - extracted core
     - 3.53
     - 4.05
     - 2.94
     - 2.91
     - 4.02
     - met
   * - imbalance
     - at most 1
     - extracted core
     - 0.38
     - 0.44
     - 0.53
     - 0.44
     - 0.30
     - met
   * - phase
     - at most 6
     - extracted core
     - 3.69
     - 4.51
     - 3.63
     - 2.97
     - 4.03
     - met
   * - iip3
     - at least -10
     - extracted core
     - -5.15
     - -4.61
     - -5.03
     - -5.83
     - -4.12
     - met
   * - power
     - at most 12
     - extracted core
     - 6.70
     - 5.83
     - n/a
     - 7.84
     - 7.56
     - met
   * - loop_pm
     - at least 45
     - extracted core
     - 78.46
     - 80.13
     - 76.66
     - 76.59
     - 81.30
     - met
   * - function_tt
     - at least 13
     - extracted core
     - 16.56
     - n/a
     - n/a
     - n/a
     - n/a
     - met
   * - function
     - at least 13
     - extracted core
     - 16.56
     - 16.28
     - 16.77
     - 16.93
     - 16.20
     - met
   * - model
     - at most 0.5
     - extracted core
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - met
   * - iip3_stretch
     - at least -5
     - extracted core
     - -5.15
     - -4.61
     - -5.03
     - -5.83
     - -4.12
     - missed (stretch) at tt, ss_cold, ff_cold
   * - nf_stretch
     - at most 3.5
     - extracted core
     - 3.53
     - 4.05
     - 2.94
     - 2.91
     - 4.02
     - missed (stretch) at tt, ss_hot, ss_hot_bcs
   * - net_balance
     - at most 10
     - extracted core
     - 7.60
     - n/a
     - n/a
     - n/a
     - n/a
     - met
   * - csd_wire
     - at most 60
     - extracted core
     - 58.05
     - n/a
     - n/a
     - n/a
     - n/a
     - met
   * - imbalance_nominal
     - at most 0.3
     - extracted core
     - 0.14
     - 0.18
     - 0.15
     - 0.14
     - 0.11
     - met
   * - cons_s11
     - at most -9
     - extracted core
     - -10.49
     - -9.54
     - -9.82
     - -11.35
     - -11.13
     - met
   * - cons_gain
     - at least 13
     - extracted core
     - 14.46
     - 13.96
     - 14.46
     - 14.97
     - 14.24
     - met
   * - flat_s11
     - at most -9
     - extracted core
     - -9.88
     - n/a
     - n/a
     - n/a
     - n/a
     - met
   * - flat_gain
     - at least 13
     - extracted core
     - 14.25
     - n/a
     - n/a
     - n/a
     - n/a
     - met

.. end extracted

Curves
------

Gain, S11 and noise figure of the extracted core at every corner:

.. image:: curves_gain.png
.. image:: curves_s11.png
.. image:: curves_nf.png

Output balance over the band with ten mismatch samples at tt, and the boost
loop's gain and phase with the pin open:

.. image:: curves_balance.png
.. image:: curves_loop.png

Gain of a 0.9 GHz signal under a 2.4 GHz blocker, from the model (doc/records.rst
holds this and the other long records):

.. image:: records_blocker.png

The curves are drawn by ``doc/plots.py`` and ``model/records.py`` from the
runs that their footers name.

Layout
------

.. image:: layout.png

.. begin layout

Area in um2 from the LVS of signoff run signoff/cowbalo_lna.toml (make check), written by make datasheet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cowbalo_lna.area_um2
     - 38700.6

.. end layout
