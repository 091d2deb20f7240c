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
.. end model

Schematic
~~~~~~~~~

.. begin schematic
.. end schematic

Extracted
~~~~~~~~~

.. begin extracted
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
.. end layout
