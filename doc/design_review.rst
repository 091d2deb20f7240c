Design review
=============

Before any circuit was drawn, the plan was worked through case by case
against the specification, by hand calculation. Each finding below is a
failing case found that way. The table keeps the fix that went into the plan
and the bench, row or test that now covers it. The design notes record where
the first cut departs from these fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Boost taken from outn: the CS output pole cancels in outp/outn, leaving
       24 degrees and 1.2 dB of error at 2.5 GHz, with the phase limit crossed
       near 0.6 GHz.
     - blocks phase and imbalance
     - The boost is tapped at the cascode drain csd, and the rppd R_c from csd
       to outn sets R_c C2 equal to R_CG' C1 outside the loop.
     - Rows ``phase`` and ``imbalance`` of the ac bench, at every corner with
       ten mismatch samples, run with R_c in place. The planted fault
       ``tests/faults/rc_left_out.patch`` leaves R_c out of the schematic and
       the layout script alike, and row ``phase`` of signoff/cowbalo.toml
       (``spec:phase``) must fail on it.
   * - 2
     - Low-frequency balance is an absolute gm R product. A fixed reference
       moves it by 1.6 dB at ss_cold.
     - blocks imbalance
     - The reference is PTAT over rppd (50 uA at 27 C), made in the harness
       from the corner's rsh_rppd and temperature.
     - The ac bench prints ``iref_ua`` at each corner; rows ``imbalance`` and
       ``phase`` at every corner; the crossings table (see 7). The
       revision below replaced the plain PTAT mirror with a shaped law.
   * - 3
     - The tail noise enters with the source and is never cancelled; with
       gamma 4/3 and 85 C the noise figure reached 4.6 to 5.2 dB at ss_hot.
     - blocks nf at ss_hot
     - gm3 at most 2 mS (long-L tail), M2 near 5 mA, C_in of 5 pF against the
       M2 gate.
     - The noise bench prints each block's term in F - 1
       (``excess_cg_stage`` and the others) from the per-device
       contributions, at every corner; rows ``nf`` and ``nf_stretch``.
   * - 4
     - At -25 dBm per tone M1 cuts off on the beat peaks and csd and outn
       swing up to 0.3 V, so M2 and M4 can leave saturation.
     - costs IIP3 margin and headroom
     - Headroom budgeted for the larger swing, all loads rppd, M4 replica
       sets the M2 drain level.
     - The twotone bench prints the least Vds - Vdsat of M2 and M4 over the
       run (``m2_vds_margin_mv``, ``m4_vds_margin_mv``) at every corner; row
       ``iip3``.
   * - 5
     - A loop bench that splits a net the netlist does not name measures
       almost no loop gain and prints a false margin.
     - unfailable measurement
     - The loop command splits the cgg net at the M1 gate, exits non-zero
       unless exactly one gate was split and the open-pin loop gain crosses
       unity, and takes the least margin over every crossing and both
       source conditions.
     - Row ``loop_pm``; the loop command's own tests (a known two-pole loop,
       two crossings and two source conditions in both orders, a netlist
       without the net, gates of two devices on the net, a device written as
       finger lines, a loop that never crosses unity, a loop still above
       unity at either end of the sweep, a broken line that ngspice only
       warns about).
   * - 6
     - Bias filters of 0.5 us left the bias short when the transistor
       transient was measured, and the run count pushed CI towards 30
       minutes.
     - costs the model row and CI time
     - Shorter filters. The power-up measurement fails unless the supply
       current has entered its 1 % band before the last tenth of the idle
       window.
     - The func bench prints ``settle_us``; the power-up measurement's own
       tests include a slow tail that must fail.
   * - 7
     - The locked corners pair ss with wcs and ff with bcs, the mildest
       cases for the balance rows.
     - costs margin at the crossings
     - The crossings (ff at 1.08 V and 85 C, ss with bcs at 85 C, ff with wcs
       at -40 C) run once outside CI before the corners close.
     - ss with bcs at 85 C became the locked corner ``ss_hot_bcs``. The other
       crossings, with tt at 1.32 V and 85 C and at 1.08 V and -40 C, are run
       by ``make crossings`` on the extracted core (doc/crossings.rst).

Review of the revision
----------------------

After the first cut, the revised bias and its budgets were worked through by
hand against the first cut's measured operating points, in the same way. Each
finding below is a failing case found that way, with the fix that went into
the plan and the bench, row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - Holding gm against rppd at ss_hot_bcs needs about 1.5 times the tt
       current: 7.5 mA into 82 ohm drops 0.61 V, leaving csd near 0.45 V and
       about 30 mV for M2 and M4 at DC, nothing at the two-tone trough.
     - blocks headroom and iip3
     - M2 wider, for a gm/Id of at least 11 /V at that corner.
     - The ac bench prints ``dc_margin_mv`` and ``dc_margin_device`` at every
       corner; the twotone bench prints the least Vds - Vdsat of M2 and M4
       over its window (``m2_vds_margin_mv``, ``m4_vds_margin_mv``); the
       ``ss_hot_bcs`` corner of the sign-off run.
   * - 9
     - At the same corner M3's Vdsat grows to about 0.40 V, so an rfin with
       100 mV to spare needs vb_cg above vdd.
     - blocks a row
     - A short, wide M3 over rppd degeneration, its noise counted in the
       tail's share.
     - ``dc_margin_mv`` of the ac bench; the noise bench's
       ``excess_cg_stage`` at every corner.
   * - 10
     - A constant-gm core misses its own 5 % budget at ss_hot_bcs: ibias
       injected into its branches, moderate inversion and channel-length
       modulation of the degenerated device give about 0.7 dB of imbalance.
     - blocks imbalance
     - A start-up that lets go, ibias out of the core's branches, equal drain
       voltages on the core pair, and both candidate bias circuits compared.
     - The ac bench with ``--samples 0`` at every corner and the crossings
       table (doc/crossings.rst); the comparison's design note.
   * - 11
     - The core's own mismatch: a 50 uA pair at M1's density and
       L = 0.13 um has about 6.8 mV of Vth sigma, 0.45 dB sigma of imbalance.
     - blocks imbalance
     - Larger core devices, imbalance sigma at most 0.2 dB from 30 samples.
     - ``make mismatch`` (doc/mismatch.rst, 100 samples); row ``imbalance``
       with ten samples at every corner.
   * - 12
     - The power-up bench read power before 0.6 us with its tone at 0.6 us,
       when the bias was still 1.4 % short.
     - costs margin (model row, power)
     - Tone at 1.2 us, idle power from 1.0 to 1.2 us, both set once in the
       func deck.
     - The func bench prints ``settle_us`` at every corner, and the power-up
       measurement fails where the current has not settled before the last
       tenth of the idle window.

Review of the release
---------------------

The released core was run from a clean clone, its benches were run on cases
outside the specification's text, its extracted netlists and layout script
were read, and small slips were planted in the project's own measurement
code. The findings that the redrawn core answers are below. Findings on the
reference's spread, the bias loops, the model and the datasheet are answered
by later work and are not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The drawn core was matched in name only: every device in its own
       ring, M1's replica 225 um from M1, the PMOS mirrors 60 to 180 um
       apart, outp with 27.1 fF of wire against 7.7 fF on outn, csd with
       124.9 fF, and the nominal imbalance doubled to 0.44 to 0.52 dB. The
       core took 83,183 um2.
     - costs imbalance margin, mismatch unguarded
     - Matched groups on shared rings with end dummies, the PMOS mirrors as
       one array, drains and sources strapped at opposite ends of the
       fingers, outn's track lengthened to match outp, ports on the edges.
     - Rows ``net_balance`` and ``csd_wire`` (bench ``net``),
       ``imbalance_nominal`` at every corner, and ``area`` of
       signoff/cowbalo_lna.toml (at most 40,000 um2).
   * - 15
     - S11 rested on how the device capacitance is counted: -9.01 dB at tt
       with pre_layout=1 and -8.54 dB on Magic's flat netlist, against
       -11.82 dB signed off.
     - blocks S11 in a plausible view
     - Shorter wires on rfin and g2, then a tail of eight units, which
       brings the input conductance toward 1/50 ohm at the band edge, with
       R_CG and R_c re-centred. The kit's conventions are studied in the
       design notes (device capacitance in the extracted core), which leave
       both open.
     - Rows ``cons_s11`` and ``cons_gain`` at every corner (bench ``cons``)
       and ``flat_s11`` and ``flat_gain`` at tt (bench ``flat``).
   * - 18
     - Slips planted in the project's measurement code went uncaught, among
       them a finger merge that ignores device width.
     - tests that cannot fail
     - The merge keys on width, and its test merges two fingers that differ
       only in width, which must stay apart.
     - ``tests/test_merge_fingers.py``. The other slips of this finding (the
       two-tone reader's worse side, the gain window's band edges and the
       model's path signs) are not covered yet.
   * - 19
     - Documents disagreed with the design: the README's "mostly
       capacitors" for an empty core, the reason given for the finger merge,
       this table's R_c fault called unbuilt, the bias note saying nothing
       was drawn, and wire-load stubs left in the schematics.
     - misleads the next designer
     - Each corrected where it stood, the stubs removed.
     - Read again at the next review. The comments on Mpc, Rsil and the
       replica loop are not corrected yet.
   * - 20
     - Documents claimed margin on Magic's per-finger netlist, which misses
       S11 and phase at ss_hot, and gave the reference's law without its
       accuracy.
     - misleads an integrator
     - Both stated where a reader looks.
     - Read again at the next review.
