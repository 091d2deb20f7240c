Design notes
============

Each note is a failure met while sizing the first cut, with its cause and the
fix that went in. Figures are from the schematic, simulated in ngspice with the
kit's models through ``signoff sim`` or a plain deck of the same harness, as
named in each note.

CS gain rolled off 2.5 dB below 2.4 GHz
---------------------------------------

The first cut had a 226 ohm cascode gate resistor and M4 at three times the
M2 width (480 um). ``v(csd)/v(g2)`` fell from 11.6 dB at 0.4 GHz to 8.3 dB
at 2.4 GHz in an AC run at tt (plain deck, schematic).

- Cause: the gate resistor let the M4 gate follow its source through Cgs, so
  the cascode stopped working at the top of the band, and the 480 um drain
  junction loaded csd.
- Fix: R_gate of about 50 ohm and M4 at 160 um (two thirds of M2, not the two
  to three times of the plan). The same ratio at tt fell by 1.2 dB instead.
  The narrower M4 costs headroom at the two-tone troughs (see the note on
  cascode headroom below).

Low-frequency balance drifted 1.4 dB over the corners
-----------------------------------------------------

With R_CG at 240 ohm the low-frequency ratio outp/outn ranged from +0.16 dB
(ff_cold) to +1.58 dB (ss_hot) in plain-deck AC runs at the four locked
corners (schematic). Single-parameter runs at tt showed that temperature
alone moved it by 1.1 dB from -40 to 85 C.

- Cause: gm1 of the PTAT-biased M1 rises about 1.3 dB from -40 to 85 C,
  because gm/Id in moderate inversion falls more slowly than 1/T. The ratio
  follows gm1 R_CG' alone, since A cancels between the two paths of the
  boosted stage. A current growing as T^0.5 held gm1 within 1.3 % in a test
  run, which a mirror fed from the PTAT reference cannot give.
- Tried: a wider M1 (deeper weak inversion, 60 and 100 um) left the spread at
  1.4 dB. rppd degeneration of M1 (100 ohm, M1 at 105 um) cut the spread to
  0.4 dB but cost 1 dB of gain and 2 dB of S11 at 2.5 GHz and 10 degrees of
  phase at the top of the band, because of the larger M1.
- Fix for the first cut: R_CG re-centred so that the spread sits about zero,
  M2 widened (below) so that 1/A weighs less, and the tail and reference
  devices made 2 um long at the same W/L to cut their mismatch. The sign-off
  run gives a worst imbalance of 0.97 dB (ff_cold, mismatch sample 2) against
  the 1.0 dB limit, so the margin is small and the drift is the first target
  of the corner work.

A lower-Vdsat tail moved the balance
------------------------------------

Doubling the tail and reference fingers at 1 um (to cut their mismatch)
raised the nominal ss_hot imbalance from 0.81 to 1.10 dB (``signoff sim ...
ac``, schematic).

- Cause: the tail M3 sits at the edge of saturation (Vdsat about 0.28 V
  against 0.29 V of rfin), so its current falls slightly where rfin is low,
  which partly offsets the gm1 drift above. The 14-finger tail has a lower
  Vdsat and follows the PTAT reference more closely.
- Fix: the tail keeps seven fingers and its W/L, and both it and the
  reference diode were made 2 um long instead, which cuts their mismatch
  without moving Vdsat.

Gain and noise figure missed at the cold and hot corners
--------------------------------------------------------

With M2 at 240 um the sign-off run gave 12.72 dB of least gain at ss_cold and
a noise figure of 4.65 dB at ss_hot (``signoff run``, schematic).

- Cause: the drop across R_CS is fixed by the headroom, so A follows gm/Id of
  M2, and the PTAT reference leaves M2 with 30 % less current at ss_cold.
  M2, R_CS and R_c together gave 60 % of F - 1.
- Fix: M2 at 320 um (100 fingers of 3.2 um) at the same current. The least
  gain is now 13.70 dB at ss_cold and the noise figure 4.32 dB at ss_hot.
  S11 at ss_cold moved from -9.21 to -9.40 dB.

Mixer switches loaded the outputs
---------------------------------

With 20 um switches the least gain over the band was 13.7 dB at tt; with 6 um
it was 14.6 dB (plain-deck AC, schematic).

- Cause: the off and on switch capacitance adds to C1 and C2 behind the 2 pF
  coupling.
- Fix: 6 um switches. Their on-resistance stays small against 1 kohm.

Bias not settled when the tone started
--------------------------------------

With the planned 50 ns filters (25 kohm with 2 pF) the supply current was
5.48 mA at 0.6 us, 7.10 mA at 0.8 us and 5.49 mA only after 3 us, in a
power-up transient at tt (plain deck, schematic).

- Cause: C_in (5 pF) charged through the vb_cs filter resistor, C_byp doubled
  the vb_cas filter capacitance, and the large fall of csd during start-up
  dragged cgg through C_fb, so vb_cg, rfin and, through C_in, vb_cs
  overshot together.
- Fix: shorter filters (vb_tail 25 ns, vb_cas 25 ns with C_byp, vb_cs 2.5 kohm,
  vb_cg 5 kohm), R_b1 and R_b2 of 5 kohm. The sign-off run gives a
  settling time to 1 % of 0.74 to 0.98 us over the four corners. The func
  bench starts its tone at 1.2 us, not 0.6 us, and takes
  the idle power from 1.0 to 1.2 us.

Power-up check failed a settled corner
--------------------------------------

A check that extrapolated the final supply current from the thirds of the
idle window failed ss_hot, where the current was within 0.15 % of its
operating point at 1.2 us (a 4 us transient of the same deck, schematic).

- Cause: at ss_hot the current recovers from an undershoot, and its slope in
  the idle window does not decay like a single exponential, so the
  extrapolation ran away.
- Fix: the check was taken out. A tail slower than the idle window is not
  caught, which is kept as a listed miss in tests/misses.txt.

Cascode headroom at the two-tone troughs
----------------------------------------

The twotone bench gives a least Vds - Vdsat of M2 between -94 mV (ss_hot) and
-43 mV (tt), and of M4 of -18 mV at ss_hot and more than +40 mV elsewhere
(``signoff run``, schematic). M2 leaves saturation at the troughs of the beat
envelope at every corner. IIP3 still meets its row (-6.1 dBm at ss_hot) but
not the stretch row. This is not mended in the first cut and is open for the
corner work.

Noise bench listed no device contributions
------------------------------------------

- Cause: ``noise`` without its summary argument leaves out the per-device
  vectors in ngspice.
- Fix: the deck runs ``noise v(outp,outn) vsrc lin 1 1g 1g 1``.

Noise listing carried repeated and spaced names
-----------------------------------------------

- Cause: the PSP model of the kit lists two flicker components under one name,
  and the r3_cmc resistor model names its components with spaces
  (``nr1_body thermal noise``).
- Fix: the block-share measurement accepts a repeated or spaced name for a
  component, which it never sums, and still fails on a repeated device total.

Power-up with a late reference and a slow supply
------------------------------------------------

The bias has no self-biased branch, so we ran two power-ups besides the func
bench's own, at tt, ss_hot, ss_cold, ff_cold and ss_hot_bcs (schematic). In
the first the reference arrives 2 us after the supply (supply 0 to vdd over
0.5 us from t = 0, refon 0 to 1 over 0.5 us from 2 us). In the second the
supply and the reference ramp together over 10 us. Both are copies of the
func deck with no tone, run to 5 us and 15 us, and are compared with a third
copy that keeps the func ramps and runs to 5 us. Final values are means over
the last 0.2 us of each run, and the settling time is where the supply
current enters its 1 % band for good, as in the func bench. The runs were
``signoff sim build/startup/startup.toml BENCH --corner
tt,ss_hot,ss_cold,ff_cold,ss_hot_bcs -j 2 --samples 0`` with BENCH normal,
late_ref and slow_ramp, after ``make netlists``. The scratch configuration
(which includes signoff/cowbalo.toml), the decks and the measurement script
are not kept in the repository.

Reference 2 us after the supply:

==========  ============  ============  =========  ==========
Corner      Current (mA)  Settled (us)  Peak (mA)  Worst node
==========  ============  ============  =========  ==========
tt          5.739         2.654         5.87       < 0.001 %
ss_hot      5.166         2.684         5.36       < 0.001 %
ss_cold     4.363         2.687         4.52       < 0.001 %
ff_cold     6.347         2.630         6.45       < 0.001 %
ss_hot_bcs  6.781         2.630         6.92       < 0.001 %
==========  ============  ============  =========  ==========

Supply and reference ramped over 10 us:

==========  ============  ============  =========  ==========
Corner      Current (mA)  Settled (us)  Peak (mA)  Worst node
==========  ============  ============  =========  ==========
tt          5.739         9.890         5.75       < 0.001 %
ss_hot      5.166         9.878         5.18       < 0.001 %
ss_cold     4.363         9.892         4.37       < 0.001 %
ff_cold     6.347         9.902         6.35       < 0.001 %
ss_hot_bcs  6.781         9.893         6.79       < 0.001 %
==========  ============  ============  =========  ==========

"Settled" counts from t = 0. "Worst node" is the largest error of vb_tail,
vb_cg, vb_cs and vb_cas against the normal power-up at the same corner, and
the currents agree with it to the same precision. Every corner reaches the
normal operating point in both variants, and no node sticks. With the late
reference the current settles 0.63 to 0.69 us after the reference starts and
overshoots by 3.8 % at most. Before that it is 0.10 to 0.20 mA, with vb_cg
and vb_cas pulled to 0.39 to 0.54 V and vb_tail at most 71 mV. Under the
slow ramp the current follows the supply, overshoots by 0.2 % at most and
enters its band about 0.1 us before the ramp ends.

Note that it is the normal power-up that overshoots. Its supply current
peaks near the end of the 0.5 us ramp at 6.51 mA (ff_cold) to 9.18 mA
(ss_hot_bcs), which is 3 % to 72 % above the final value (ss_cold is the
largest). Its idle window, 1.0 to 1.2 us, also reads the current 0.26 %
(ss_hot) and 0.44 % (ss_cold) above its value at 4.8 to 5.0 us, which is the
slow tail that the func bench does not catch (listed miss).
