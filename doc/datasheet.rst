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
     - 0.34
     - 0.35
     - 0.39
     - 0.33
     - 0.36
     - printed
   * - ac.dc_outp_v
     - printed
     - 1.13
     - 1.01
     - 1.02
     - 1.25
     - 1.01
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
     - 5.55
     - 5.01
     - 4.23
     - 6.11
     - 6.53
     - printed

.. end dc_levels

Reference current
-----------------

The IP needs the reference that a microcontroller's bias generator gives an RF
block: a PTAT current over an on-chip rppd resistor, sunk into ``ibias``,

    I = 50 uA (T / 300.15 K) (260 ohm / R_sheet,rppd),

which is 50 uA at 27 C with typical rppd. The bias shapes its own law from
it, so no other reference is needed. The benches make it this way at every
corner (``iref_ua`` above).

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
     - 0.01
     - 0.01
     - met
   * - model.model_gain_db
     - printed
     - 16.26
     - 15.98
     - 16.48
     - 16.63
     - 15.89
     - printed
   * - model.transistor_gain_db
     - printed
     - 16.26
     - 15.98
     - 16.48
     - 16.62
     - 15.88
     - printed
   * - model.model_band_gain_db
     - printed
     - 14.76
     - 14.23
     - 14.77
     - 15.34
     - 14.54
     - printed
   * - model.model_imbalance_db
     - printed
     - 0.45
     - 0.42
     - 0.49
     - 0.47
     - 0.44
     - printed
   * - model.model_phase_error_deg
     - printed
     - 2.36
     - 3.17
     - 2.06
     - 1.29
     - 2.75
     - printed
   * - model.model_nf_db
     - printed
     - 3.58
     - 4.12
     - 2.99
     - 2.95
     - 4.08
     - printed
   * - model.model_iip3_dbm
     - printed
     - -5.38
     - -5.09
     - -5.18
     - -5.97
     - -4.53
     - printed
   * - model.fit_iip3_dbm
     - printed
     - -5.12
     - -4.82
     - -4.91
     - -5.71
     - -4.31
     - printed
   * - model.fit_im3_drift_db
     - printed
     - 0.12
     - 0.49
     - 0.35
     - 0.14
     - 0.14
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
     - 15.20
     - 14.71
     - 15.22
     - 15.72
     - 14.95
     - met
   * - s11
     - at most -9
     - schematic
     - -11.95
     - -10.89
     - -11.26
     - -12.74
     - -12.58
     - met
   * - nf
     - at most 4.5
     - schematic
     - 3.56
     - 4.08
     - 2.97
     - 2.94
     - 4.05
     - met
   * - imbalance
     - at most 1
     - schematic
     - 0.55
     - 0.63
     - 0.62
     - 0.55
     - 0.53
     - met
   * - phase
     - at most 6
     - schematic
     - 3.31
     - 4.05
     - 3.12
     - 2.65
     - 3.67
     - met
   * - iip3
     - at least -10
     - schematic
     - -5.02
     - -4.64
     - -4.32
     - -5.60
     - -4.50
     - met
   * - power
     - at most 12
     - schematic
     - 6.89
     - 5.97
     - n/a
     - 8.09
     - 7.80
     - met
   * - loop_pm
     - at least 45
     - schematic
     - 77.91
     - 79.56
     - 76.19
     - 76.21
     - 80.67
     - met
   * - function_tt
     - at least 13
     - schematic
     - 16.49
     - n/a
     - n/a
     - n/a
     - n/a
     - met
   * - function
     - at least 13
     - schematic
     - 16.49
     - 16.21
     - 16.69
     - 16.84
     - 16.11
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
     - -5.02
     - -4.64
     - -4.32
     - -5.60
     - -4.50
     - missed (stretch) at tt, ff_cold
   * - nf_stretch
     - at most 3.5
     - schematic
     - 3.56
     - 4.08
     - 2.97
     - 2.94
     - 4.05
     - missed (stretch) at tt, ss_hot, ss_hot_bcs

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
     - 14.79
     - 14.24
     - 14.78
     - 15.37
     - 14.56
     - met
   * - s11
     - at most -9
     - extracted core
     - -11.82
     - -10.43
     - -11.00
     - -13.18
     - -12.46
     - met
   * - nf
     - at most 4.5
     - extracted core
     - 3.58
     - 4.12
     - 2.99
     - 2.94
     - 4.07
     - met
   * - imbalance
     - at most 1
     - extracted core
     - 0.68
     - 0.67
     - 0.73
     - 0.66
     - 0.66
     - met
   * - phase
     - at most 6
     - extracted core
     - 2.00
     - 2.79
     - 1.73
     - 2.30
     - 2.60
     - met
   * - iip3
     - at least -10
     - extracted core
     - -4.91
     - -4.44
     - -4.12
     - -5.54
     - -4.34
     - met
   * - power
     - at most 12
     - extracted core
     - 6.66
     - 5.80
     - n/a
     - 7.79
     - 7.51
     - met
   * - loop_pm
     - at least 45
     - extracted core
     - 78.97
     - 80.64
     - 77.14
     - 77.10
     - 81.93
     - met
   * - function_tt
     - at least 13
     - extracted core
     - 16.26
     - n/a
     - n/a
     - n/a
     - n/a
     - met
   * - function
     - at least 13
     - extracted core
     - 16.26
     - 15.98
     - 16.48
     - 16.62
     - 15.88
     - met
   * - model
     - at most 0.5
     - extracted core
     - 0.00
     - 0.00
     - 0.00
     - 0.01
     - 0.01
     - met
   * - iip3_stretch
     - at least -5
     - extracted core
     - -4.91
     - -4.44
     - -4.12
     - -5.54
     - -4.34
     - missed (stretch) at ff_cold
   * - nf_stretch
     - at most 3.5
     - extracted core
     - 3.58
     - 4.12
     - 2.99
     - 2.94
     - 4.07
     - missed (stretch) at tt, ss_hot, ss_hot_bcs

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
     - 83183

.. end layout
