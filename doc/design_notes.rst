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

On the first cut the twotone bench gave a least Vds - Vdsat of M2 between
-94 mV (ss_hot) and -43 mV (tt), and of M4 of -18 mV at ss_hot (``signoff
run``, schematic). With the shaped bias, M2 at 145 fingers and the extracted
core, the sign-off run (``signoff run signoff/cowbalo.toml``) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - M2 (mV)
     - M4 (mV)
     - IIP3 (dBm)
   * - tt
     - 18.6
     - 129.5
     - -4.91
   * - ss_hot
     - 17.5
     - 13.0
     - -4.44
   * - ss_cold
     - -1.1
     - 120.2
     - -4.12
   * - ff_cold
     - 13.5
     - 257.0
     - -5.54
   * - ss_hot_bcs
     - 15.9
     - -27.3
     - -4.34

At the crossings (doc/crossings.rst) M4 reaches -51.7 mV at ff_hot_low and M2
-3.9 mV at tt_cold_low. At DC every device keeps 74 mV or more at the locked
corners and 63.5 mV at the crossings.

- Cause: the beat peaks swing csd and outn by up to 0.3 V while M1 cuts off,
  and the drop across R_CS grows at 85 C with the bcs passives.
- Not mended: M2 and M4 leave saturation only at the deepest troughs, by up
  to 52 mV, and IIP3 meets its row with 4.4 dB or more to spare. The iip3
  stretch row of -5 dBm is missed at ff_cold (-5.54 dBm).

Headroom probes of the two-tone bench
-------------------------------------

The twotone bench read the saturation voltage of M2 and M4 from the devices
themselves (``@n.xlna.xcs.xm2...[vdss]``), which the extracted netlist renames.

- Fix: one finger of each is copied outside the amplifier and driven with
  the nets' voltages (g2, x2, g4, csd) through ideal buffers, which do not
  load them. At tt and ss_hot the copies gave the devices' own margins within
  0.001 mV for M2 and 0.5 uV for M4 (``signoff sim ... twotone``, schematic,
  first-cut bias, both read in one run). The finger sizes in the deck must
  follow cs_stage.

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

Phase error at the low band edge
--------------------------------

The phase error of the first cut peaked at 0.4 GHz, where the high-pass of
R_b1 and C_fb at the CG gate (5 kohm with 0.95 pF, corner near 33 MHz) still
leads outp. A longer R_b1 lowers that corner, but the boost loop then gains a
unity crossing near 3 MHz, where the pin looks open behind the board DC block,
and the bias settles later. We ran R_b1 at one to four times its length
(``signoff sim signoff/cowbalo.toml ac``, ``loop`` and ``func``, ``--samples 0``,
schematic with estimated wire loads, on the first cut's bias):

.. list-table::
   :header-rows: 1

   * - R_b1 (length)
     - phase tt
     - phase ss_hot
     - phase ff_cold
     - loop_pm tt
     - crossings, pin open
     - settle_us tt
   * - 5 kohm (9.5 um)
     - 3.81
     - 3.88
     - 4.50
     - 90.2 (2.26 GHz)
     - 2
     - 0.96
   * - 10 kohm (19 um)
     - 2.73
     - 3.65
     - 2.61
     - 89.4 (2.28 GHz)
     - 2
     - 1.00
   * - 15 kohm (28.5 um)
     - 2.64
     - 3.58
     - 2.50
     - 85.8 (3 MHz)
     - 2, and 2 with the source
     - 1.01
   * - 20 kohm (38 um)
     - 2.60
     - 3.55
     - 2.45
     - 81.0 (2.8 MHz)
     - 2, and 2 with the source
     - no figure, not settled at 1.2 us

- Cause: the phase lead of the R_b1 C_fb high-pass at 0.4 GHz.
- Fix: R_b1 at twice its length (10 kohm, 19 um), which the shaped bias
  keeps. It takes most of the gain in phase (4.50 to 2.61 degrees at
  ff_cold), adds no crossing and costs 0.04 us of settling. Beyond that the
  worst phase is at the top of the band, so a longer R_b1 buys little, while
  the low-frequency crossing appears and the bias no longer settles before the
  tone.

Choice of the bias
------------------

Two circuits were built to hold gm1 R_CG' by construction, each on the same
benches: a constant-gm core in bias_gen, and the reference mirror with its
law shaped from ibias (doc/bias_shaped_mirror.rst). The constant-gm core was
built twice. The first (A) was a beta multiplier of K = 16 whose unit is six
fingers of 3 um at M1's length, its drains held equal by a five-transistor
amplifier, with a start-up driven by ibias, written as netlists outside the
repository. The second (B) was drawn as schematics: an 89 uA core of 30/0.3 um
units with a 16 times wider device over a resistor partly of rsil, an
amplifier holding the drains within 0.3 mV, a start-up of about 3 uA taken
from ibias, and M3, M2 and the CG and cascode levels all fed from the core.
The figures are from the schematic with estimated wire loads: the systematic
imbalance from the ac bench with ``--samples 0`` at the five corners and the
four crossings, the sigma from 30 samples at tt, the least Vds - Vdsat at DC
over every MOS of cowbalo_lna, and the supply current at 1.2 V and 27 C over
the process and passive corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - Constant-gm core A
     - Constant-gm core B
     - Shaped mirror
   * - systematic imbalance, tt / ss_hot / ss_cold / ff_cold / ss_hot_bcs (dB)
     - at most 0.3
     - 0.100 / 0.146 / 0.270 / 0.105 / 0.109
     - 0.168 / 0.164 / 0.303 / 0.192 / 0.184
     - 0.168 / 0.246 / 0.213 / 0.159 / 0.159
   * - systematic imbalance, ff_hot_low / ff_cold_wcs / tt_hot_high / tt_cold_low (dB)
     - at most 0.3
     - 0.294 / 0.128 / 0.114 / 0.259
     - 0.104 / 0.293 / 0.213 / 0.220
     - 0.241 / 0.231 / 0.246 / 0.267
   * - imbalance sigma, 30 samples at tt (dB)
     - at most 0.2
     - 0.162
     - 0.106
     - 0.102
   * - least Vds - Vdsat at DC (mV)
     - at least 50
     - -218 (a stacked replica), seven devices under 50
     - 21 (core device, ff_hot_low), 44 (cascode level PMOS, ss_hot_bcs)
     - 64 (Mtd, ff_hot_low)
   * - supply current at 1.2 V, 27 C, greatest (mA)
     - at most 7.5
     - 7.44 (ff, bcs)
     - 6.80 (ff, bcs)
     - 6.74 (ff, bcs)
   * - S11, worst of corners and crossings (dB)
     - -10 aimed
     - -9.23
     - -10.63
     - -10.49
   * - phase with ten mismatch samples, worst (deg)
     - 5 aimed
     - 5.30
     - 5.67, over 5 at every corner
     - 4.73
   * - self-biased loops to show stable and started
     - 
     - the core with its start-up, and the amplifier that holds its drains
     - the core with its start-up, and the amplifier that holds its drains
     - none

Core A's figures were taken from netlists written outside the repository,
with the same benches run through a copy of the configuration. Its core
tracks M1 only at M1's own length (a core of long devices left 1.1 to 1.5 dB
of spread over the corners), so it meets the sigma budget with core area and a
large K rather than long devices, and its column of vdd, the level PMOS, Vgs1
and the tail leaves seven devices under 50 mV at ss_hot_bcs and ff_hot_low.
Core B reaches the sigma budget with its wider units, but its equal drains put
one core device at its own Vgs, 21 mV from triode at ff_hot_low; lifting the
drains gave the core a second stable state, at which the ac bench's operating
point landed with -50 dB of gain. Its bias cell draws about 0.69 mA. Both
cores hold their drains with an amplifier, a second feedback loop whose
margin (73 to 80 degrees for A) was taken only with exploration decks, and
would need a bench of its own, with a start-up whose release the func bench
would have to show at every corner.

We kept the shaped mirror. It meets every budget with margin to spare on
headroom, S11 and phase, it has no self-biased block, so it needs no start-up
and adds no loop, and it is the smaller circuit to draw. Its risk is that the
rsil share relies on the kit moving rsil and rppd together at the passive
corners, which the shaped-mirror note states.

Gates shorted to the substrate through the guard ring
-----------------------------------------------------

The first layout took each gate up to Metal3 over the top side of the device's
guard ring, with that side's contacts switched off. LVS found the gates of
every transistor on one net with the substrate and vb_tail (``signoff run
signoff/cowbalo_lna.toml --only lvs``, on a test layout of the two stages).

- Cause: the generator keeps the ring's Metal1 on a side without contacts.
- Fix: the gate is taken up on the contact pad of its middle finger, whose
  Metal1 is widened along the gate bar for the via's end cover, and the
  source and drain fingers keep their Metal2 to the lower three quarters of
  the diffusion to leave room for it.

Last drain of an even finger count unconnected
----------------------------------------------

LVS counted six NMOS in the layout of the two stages against four in the
schematic: the last finger of M2 and of M4 (100 fingers each then) had a drain
of its own.

- Cause: with an even finger count the generator labels every source and
  drain but the last drain, so the script found no stripe to strap there.
- Fix: where the labels number one fewer than the fingers plus one, the
  script adds the last drain one finger pitch past the last stripe.

Small Metal1 and EXTBlock faults of the generators
--------------------------------------------------

KLayout's deck found, on the whole core: the lone bottom gate contact of each
single-finger 0.13 um device under the least Metal1 area (M1.d), and the
EXTBlock of every rsil segment 0.17 um from the pSD of its guard ring
(EXTB.c, 44 markers). Magic writes rppd without EXTBlock at all.

- Fix: the script widens the lone bottom pad to 0.46 um, the rsil segments
  are drawn without a guard ring (their body is the substrate, tied to vss by
  the other rings), and ``layout/extblock.py`` adds EXTBlock over the poly of
  each salicide-blocked PolyRes body, heads included, as Magic draws it on
  rsil.

Terminal positions read at the wrong scale
------------------------------------------

A test layout of three devices placed its straps half as far from the origin
as its devices.

- Cause: Magic writes a cell at the coarsest scale that holds its contents,
  so the top cell came out at 10 nm while the generator cells were at 5 nm.
  Before that, a fixed scale kept in a global named ``unit`` was overwritten
  by the generators' own global of that name.
- Fix: the script reads each written cell's magscale, and keeps its own
  names out of the generators' way.

Long signal tracks on the first floorplan
-----------------------------------------

The first floorplan placed the resistors at one end of the device row and the
amplifier's transistors at the other. Magic's extraction gave 159 fF of wiring
on csd, 195 fF on g2, 116 fF on rfin, 48.5 fF on outp and 4.8 fF on outn,
against the schematic's estimates of 10 to 20 fF, and the core's gain row
fell to 12.89 dB at ss_hot (``signoff run signoff/cowbalo_lna.toml``, extracted
core, each finger a device).

- Cause: the csd, rfin and g2 tracks ran the length of the core, about
  450 um.
- Fix: the amplifier was regrouped apart from the bias, each device beside
  the one it shares a net with (M2 and M4 on x2, M4 and the balance resistors
  on csd, R_CG and M1 on outp, M1 and the tail on rfin), with its capacitors
  right over it, and the risers taken at the facing ends of the wide devices.
  csd fell to 125 fF, outp to 27 fF and rfin to 95 fF, and the gain row met
  with 14.09 dB or more. outp and outn are now drawn on tracks of one span,
  but outp still carries M1's drain wiring, 27 fF against 7.7 fF on outn.

Transistor fingers simulated one by one
---------------------------------------

With Magic's extraction the netlist held 486 transistor fingers, each a device
of its own, against 20 transistors in the schematic. The two-tone transient of the sign-off run had not
finished after 11 minutes of CPU time at each corner (10 ns of it took two
minutes), and the AC figures at tt fell to 13.77 dB of gain and -8.54 dB of
S11, against 14.97 dB and -11.52 dB on the schematic.

- Cause of the run time: every finger is a PSP device of its own, 486 of
  them against 23 once merged.
- Cause of the AC figures: the kit's outer fringe, not the junctions. Magic
  splits each shared diffusion between the two fingers beside it, so the
  junction areas and perimeters of M1, M2 and M4, summed over their fingers
  in ``build/extracted/cowbalo_lna.spice``, are within 1 % of what the kit
  computes for one device of that finger count (only in the bias's
  common-centroid groups, whose fingers do not share every diffusion, are
  Magic's areas larger, by up to 28 %). The kit's lv cards write
  the outer fringe as cfrw = 2e-16/ng (NMOS), while PSP 103 already counts
  it at both gate edges of every finger, so a device of ng fingers carries
  1/ng of the fringe that the same fingers carry written one by one. A
  single M2 gave the same DC current both ways but 50 % more imaginary drain
  admittance as separate fingers (a one-device AC run). Which count is
  physical is not settled (the note on device capacitance in the extracted
  core, below).
- Fix: ``layout/merge_fingers.py`` merges the parallel fingers of each
  transistor (same cell, gate, bulk, pair of channel nets, length and
  finger width) into one device with ng, and drops Magic's junction areas
  and perimeters, so the kit computes them for that finger count, as in the
  schematic. The wiring capacitance stays Magic's. The netlist holds 23
  transistors (the dummies' three groups among them), and the whole sign-off
  run takes about seven minutes. The same AC run gives 14.79 dB and
  -11.82 dB. The merge is kept for the run time. It also takes the flat
  count of the fringe out of the signed-off rows, and project rows on
  Magic's own netlist at tt hold that count instead.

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

Balance of the extracted core
-----------------------------

The systematic imbalance (the ac bench with ``--samples 0``) met its budget of
0.3 dB on the schematic with estimated wire loads, 0.267 dB at worst, but not
on the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_bcs
     - ff_hot_low
     - ff_cold_wcs
     - tt_hot_high
     - tt_cold_low
   * - imbalance (dB)
     - 0.475
     - 0.452
     - 0.523
     - 0.458
     - 0.445
     - 0.351
     - 0.478
     - 0.376
     - 0.691
   * - phase error (deg)
     - 1.85
     - 2.32
     - 1.50
     - 2.17
     - 2.30
     - 2.31
     - 1.46
     - 1.87
     - 1.83

(``signoff sim signoff/cowbalo.toml ac --samples 0`` and ``signoff sim
benches/crossings.toml ac --samples 0``, extracted core.) With mismatch the
imbalance row is met with 0.73 dB at worst of ten samples (ss_cold) and
0.81 dB at worst of 100 (doc/mismatch.rst), against 1.0 dB.

- Cause: outp/outn falls from -0.05 dB at 0.4 GHz to -0.47 dB at 2.5 GHz at
  tt. outp carries 27 fF of wiring against 7.7 fF on outn (M1's drain wiring
  is outp's alone), and csd carries 125 fF, which adds a second pole to the
  CS path. The outn path then lags more in phase while outp falls more in
  magnitude, so no single element restores both.
- Tried, on the extracted netlist at tt (AC run of the ac deck with one
  element changed): a longer R_c (1.24 to 1.42 um) moved the whole curve up
  but left its slope at -0.33 to -0.42 dB and raised the phase error to
  3.2 degrees; 10, 20 and 30 fF added on outn cut the top-edge imbalance to
  0.40, 0.31 and 0.22 dB but raised the phase error to 3.0, 4.4 and 5.7
  degrees.
- Not mended: the drawn values are kept, with their phase error under
  2.4 degrees. Restoring both would take less wiring on csd, whose M4 drain
  straps and track dominate it, and outn wiring that matches outp's.

Model fit: the CS path gave no zero on a linear grid
----------------------------------------------------

The model bench first fitted the CS path with a pole and a zero from the
magnitude of ``v(outn)/v(pad)`` on the ac bench's linear grid of 85 points
over 0.4 to 2.5 GHz. At tt on the extracted core the least-squares zero term
came out negative (A^2/fz^2 = -0.0063 per GHz^2), which no real zero gives
(plain run of the model bench's decks, outside signoff). A logarithmic grid
of the same sweep had given a zero near 15 GHz, so the zero is not resolved
inside the band.

- Cause: over the band the CS path falls exactly like one pole, and the fit
  traded its zero against its pole.
- Fix: a zero term at or below zero means no zero inside the band, and the
  path is fitted with its pole alone, the zero being put at 10 THz, where it
  does nothing. The gain at 1 GHz of the fitted model then agreed with the
  transistors' AC within 0.01 dB at tt.

Model fit: the short two-tone had not settled
---------------------------------------------

The model's cubic is fitted from a short two-tone on the transistors,
started from the operating point. With the twotone bench's settling check
(IM3 of the last two windows within 0.3 dB) the bench stopped at most
corners (run ``signoff sim signoff/cowbalo.toml model --samples 0``,
extracted core, and plain runs of its two-tone deck):

- at -30 dBm per tone and 50 ns, IM3 moved by 0.35 to 0.86 dB with the
  planted long filter resistor, and by 0.19 dB at tt without it;
- at -35 dBm and 80 ns, by 0.26 to 0.64 dB, where the IM3 products lie 60 dB
  under the tones and the simulator's own error shows;
- at -25 dBm and 100 ns, by 0.14 to 0.49 dB without the fault.

- Cause: the bias nodes move under the tones for about 250 ns, as the
  twotone bench found, and a record short enough for the model bench cannot
  wait for them.
- Fix: the fit takes -25 dBm per tone (the IIP3 row's level, well below M1's
  cut-off), 100 ns and windows of four common periods, and allows 1 dB of
  IM3 change between its windows, which moves the fitted IIP3 by at most
  0.5 dB. The change is printed as ``fit_im3_drift_db``. The IIP3 row keeps
  its own 300 ns record and the 0.3 dB check.

Model phase balance off by up to 14.6 degrees
---------------------------------------------

With one pole per path (and the CS path's zero), the model's outputs met the
transistors' gain at 1 GHz within 0.007 dB at every corner, but their phase
difference lay 4.1 to 14.6 degrees from 180 degrees over the band (ff_cold
worst), where the transistors stay within 2.8 degrees even with mismatch (the
phase row of the sign-off run). The model figures were computed from the
fitted equations of the parameter files of ``signoff sim signoff/cowbalo.toml
model --samples 0`` (extracted core).

- Cause: each path lags by the phase of its poles above the band, 5.7
  degrees at 1 GHz on outp and 9 degrees on outn at tt, which a pole fitted
  to the magnitude alone leaves out. The two paths lose different amounts.
- Fix: each path gets an all-pass section whose corner is fitted to the
  phase left over by its pole and zero. It keeps the fitted magnitudes. The
  model's own phase error at 0.4, 1 and 2.5 GHz is now 1.3 to 3.2 degrees
  (``model_phase_error_deg`` of the same bench, rerun).

Device capacitance in the extracted core
----------------------------------------

The S11 and gain rows of the extracted core rest on two conventions of the
kit for the transistors' own capacitance, and the signed-off netlist takes
both the favourable way: the extraction writes every MOS with pre_layout=0,
and each transistor's fingers are merged into one device (note above). We
read the kit's model card to see what each convention changes, and ran the
devices alone to size it.

The lv devices are the subcircuits ``sg13_lv_nmos`` and ``sg13_lv_pmos`` of
``libs.tech/ngspice/models/sg13g2_moslv_mod.lib`` in IHP's open SG13G2 PDK,
with the PSP 103.6 parameters of ``sg13g2_moslv_parm.lib``. pre_layout is 1
by default. The kit ships the PSP source it compiles
(``libs.tech/verilog-a/psp103/PSP103_module.include``), which gives the
equations below.

- pre_layout=0 shortens two lengths and changes nothing else in the
  default (rfmode=0) model. The overlap length lov falls from 29.4 to
  20.4 nm for the NMOS (25.3 to 16.4 nm for the PMOS), and dlq takes 20 nm
  more off the charge length (30 nm for the PMOS). PSP puts an overlap
  capacitance of eps_ox W_Ecv LOV / TOXOV at the source and at the drain,
  and takes the intrinsic charge over L_Ecv = L - 2 LAP + DLQ, which for the
  NMOS at L = 0.13 um falls from 57 to 37 nm. The outer fringe cfrw is the
  same for both settings. Only the RF model (rfmode=1) also drops most of
  its fringe at pre_layout=0.
- Neither the card nor the kit's documentation (libs.doc holds the process
  specification, the layout rules and an EM note) says what an extraction
  must return in place of the removed share. The share sits at and under
  the gate edge. Magic cannot return it, because the kit's Magic rules
  (``libs.tech/magic/ihp-sg13g2-extract.tech``) leave the transistor types
  out of every parasitic capacitance to active and poly and have no poly to
  diffusion coupling. They give metal over and beside the gates, and the
  poly edges' coupling to Metal1. At M4, pre_layout=0 takes 44.7 fF out of the
  gate to drain capacitance (table below), and Magic gives 13.4 fF between
  M4's gate and csd.
- The NMOS card writes the outer fringe as cfrw = 2e-16/ng F per um of
  width (1e-16/ng for the PMOS). PSP already applies it per finger, at the
  source edge and at the drain edge, on the finger width W/NF, and
  multiplies the finger by NF. On its own, PSP therefore gives two fringed
  edges per finger and the same total however the fingers are written. The
  kit's division by ng makes the total depend on the netlist. A device of
  ng fingers carries 1/ng of the fringe that the same fingers carry as
  ng devices, a difference of 2 cfrw(ng=1) W_cv (1 - 1/ng) per finger,
  where W_cv is the finger width less 10 nm. The card gives no reason for
  the division.

We ran one-device decks in ngspice at tt and 27 C, with the kit's tt section
of ``cornerMOSlv.lib`` and the OSDI models loaded as ``benches/spice_run.py``
loads them, one thread per run. The gate, drain, source and bulk each sit on
a DC source, the gate's with 1 V of AC, and Cgg, Cgd and Cgs are the
imaginary gate, drain and source currents at 1 GHz over omega. "Merged" is
one ``sg13_lv_nmos`` with w=20u l=0.13u ng=10, "flat" is ten with w=2u ng=1
in parallel, with source and bulk at 0 V.

=====================  ==========  ==========  ==========  ==========
Cgg (fF), Vgs / Vds    merged, 1   flat, 1     merged, 0   flat, 0
=====================  ==========  ==========  ==========  ==========
0 / 0 V                18.97       26.13       13.33       20.49
0.4 / 0.6 V            19.71       26.88       13.82       20.98
0.55 / 0.6 V           24.00       31.17       16.63       23.79
0.6 / 0.6 V            24.98       32.14       17.27       24.43
1.2 / 0.6 V            30.52       37.68       20.91       28.08
=====================  ==========  ==========  ==========  ==========

The column heads give the view and pre_layout. The figures of the shared
notes (24.0, 31.2, 16.6 and 23.8 fF) are those at Vgs = 0.55 V and
Vds = 0.6 V. Flat exceeds merged by 7.16 fF at every bias, which is
2 x 10 x 0.2 fF/um x 1.99 um x 0.9, since the fringe charge is linear in
the voltage. pre_layout=0 takes out 5.6 fF at 0 V, 7.7 fF at 0.6 V and
9.6 fF at 1.2 V. In a copy of the card in which lov and dlq each follow a
switch of their own, lov takes 5.1 fF and dlq 2.6 fF at Vgs = Vds = 0.6 V
(5.4 and 4.2 fF at Vgs = 1.2 V).

The same decks on the core's own devices, at the tt operating point of the
harness (an operating-point run of the conservative view's ac deck, all
four terminals driven to their node voltages):

==============================  ==========  ==========  ==========  ==========
Device, figure (fF)             merged, 0   merged, 1   flat, 0     flat, 1
==============================  ==========  ==========  ==========  ==========
M1 (7 x 5 um), Cgg              28.1        40.2        40.1        52.2
M2 (145 x 3.2 um), Cgg          381.1       558.4       564.9       742.1
M4 (145 x 1.72 um), Cgd         97.1        141.7       148.3       192.9
==============================  ==========  ==========  ==========  ==========

The first column is the signed-off view. On M2's gate each of the two
conventions is worth about 180 fF, which C_in places at rfin. It is the
largest device share of the input capacitance on which the views differ.

The one measured figure that the kit gives for these terms is the Miller
capacitance of its process specification
(SG13G2 Process Specification, sections 2.1 and 2.2), 0.36
fF/um for the NMOS (0.32 to 0.40) and 0.35 fF/um for the PMOS (0.31 to 0.39).
It names no test structure, finger count or bias, and refers the method to
note A.k1, which describes the MIM measurement. Taken as the gate to drain
capacitance per um of drain edge with every terminal at 0 V, the same decks
give:

=====  ==========  ==========  ==========  ==========  ============
Cgd    merged, 1   merged, 0   flat, 1     flat, 0     specification
=====  ==========  ==========  ==========  ==========  ============
NMOS   0.426       0.302       0.606       0.481       0.32 to 0.40
PMOS   0.392       0.258       0.483       0.349       0.31 to 0.39
=====  ==========  ==========  ==========  ==========  ============

For the NMOS no view falls inside the range. The specification lies between
the two merged views, and both flat views lie above it. For the PMOS the
flat view with pre_layout=0 sits on the target. The kit's overlap at
pre_layout=1 alone gives about 0.40 fF/um for the NMOS, the top of the
range. An open issue in the kit's public repository, on the gate capacitance of the lv devices, reports the
0.64 fF/um of a single 5 um finger as about twice that of other 0.13 um
processes.

Neither question is settled by this.

- Whether the share that pre_layout=0 removes is real. It is settled that
  our extraction does not return it, since Magic has no term for the gate
  edge. At M4 it gives 13.4 fF of metal coupling against the 44.7 fF
  removed. Whether the signed-off view then lacks device capacitance
  depends on whether the pre_layout=1 lengths are physical, and the kit's
  one measured figure lies between the two settings.
- Which count of the fringe is physical. Both netlists describe the same
  drawn fingers, so at most one can be right. PSP's own rule counts every
  gate edge, which is the flat count. The kit divides by ng without a
  stated reason, and its measured Miller capacitance lies below the flat
  count for the NMOS in both settings. This speaks against adding the full
  fringe on top of the card's overlap, but the figure's conditions are not
  given.

Either question would be settled by IHP stating which extraction
pre_layout=0 expects and on which structures (finger count) the lv card's
capacitances were fitted, or by a measured Cgg of a multi-finger device.
Until then the project takes no view as physical. The signed-off rows stay
on the merged netlist with pre_layout=0, the kit's post-layout setting with
Magic's wiring. The merged netlist with pre_layout=1 on every MOS is the
conservative view, because it keeps the whole overlap and charge length that
Magic does not return, and its S11 and gain rows are judged at every corner.
Magic's flat netlist adds the full per-edge fringe on top and is held at tt
as the bound. At ss_hot it fails the S11 row, and with mismatch the phase row.
Both kinds of project rows stay.

The core redrawn as matched groups
----------------------------------

The released core placed every device in its own guard ring, 591 x 141 um.
The redraw keeps the Magic script and the kit's generators, and places the
devices in two rows on either side of one routing channel, with the
amplifier's capacitors and the PMOS mirror array above.

- Each matched group shares one guard ring: the tail group (M3 around its
  tail unit Mtd, M1 with its replica M1r), the cascode group (M2 around its
  replica Mr2, and above it M4 with its replicas Mr4 and M4r, so that x2 is a
  short Metal4 hop), the reference group (My, Mn1 and Mref in common
  centroid, with Msk) and the PMOS mirror array (Mps split over two strips,
  Mpc, Mpsh, Mpa and Mpcs on one N-well).
- Every strip ends in a dummy whose terminals are tied to its ring on one
  Metal3 plate, so signoff's LVS drops them as shorted dummies. A dummy
  gate on the diffusion of a device whose edge is not on the ring's net
  would be an off transistor between two nets, which the schematics do not
  hold, so the dummies are separate diffusions at the strip ends.
- The outputs leave on the lower edge below R_CG and R_c; vdd, vss, rfin and
  ibias leave on the left edge.

The script still finds the x of a riser where one is taken, which the review
of the release asked to replace by a table. That is not done.

Figures below are wire capacitances summed from the C lines of the merged
extraction (``python3 benches/net_caps.py --netlist
build/extracted/cowbalo_lna_fingers.spice``, extracted layout), taken as
the script stood at each step.

csd carried 124 fF after the first redraw
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The compact placement left csd at 124.2 fF, the same as the released core,
with 79.8 fF of it to x2.

- Cause: the share is M4's own metal, not the routing. The generator strapped
  drain and source on Metal2 over the lower three quarters of every finger,
  so 290 drain and source stripes ran side by side over 1.72 um, on Metal1
  and Metal2.
- Fix: drains and sources are strapped at opposite ends of the fingers
  (generator via coverage +40 and -40), so their Metal2 never runs side by
  side (86.4 fF), and M4's diffusion contacts cover 30 % of the finger
  height (57.3 fF). The gate's via is then set 0.1 um above its contact, to
  keep its Metal2 clear of the upper straps. The amplifier's other devices
  take the split straps and 50 % contacts as well.

outp carried twice the wire of outn
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With outp and outn drawn over the same track span, outp had 12.3 fF and
outn 5.8 fF.

- Cause: outp also carries M1's drain metal, 3.4 fF of it to rfin alone,
  and its riser from M1, which R_c has no counterpart for.
- Fix: outn's track runs on by 72 um past the pair's span (``outn_extra``),
  which brings it to 11.4 fF against 12.3 fF (7.7 %).

S11 in the conservative view
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The conservative view (every MOS of the extracted core with pre_layout=1,
``signoff sim signoff/cowbalo.toml cons``) missed S11 at ss_hot on the
redrawn core. S11 is worst at 2.5 GHz in this view (-18.3 dB at 0.4 GHz and
-8.85 dB at 2.5 GHz at ss_hot, from the cons deck rerun with points added).
We first took the input as capacitance limited. With a real part of 50 ohm,
-9 dB at 2.5 GHz allows about 0.97 pF at rfin, and pre_layout=1 adds about
180 fF of M2's gate capacitance through C_in (see the note above).

Three attempts on the layout, each run with ``signoff sim
signoff/cowbalo.toml cons --corner ss_hot`` on the extracted core:

1. The compact redraw with split straps and balanced outputs: -8.82 dB
   (tt -9.75 dB, ss_cold -9.08 dB). rfin carried 58.0 fF of wire and g2
   113.9 fF.
2. C_in's bottom plate tapped at its right end toward M2, M2's gate risers
   moved to the near ends of its strips, and M2's gates contacted at the
   top only: g2 fell to 100.3 fF and S11 to -8.85 dB (ss_cold -9.11 dB).
3. M3's drain strapped low, away from its gate bar: -8.85 dB, no change.

A smaller C_in (52 um, 2.7 pF) was also run: -8.80 dB, because the CS gain
and with it the boost fell, and the gain fell by 0.25 dB at ss_hot. It was
not kept. Of g2's 100 fF, about 30 fF is C_in's own bottom plate over the
substrate and about 20 fF M2's gate contacts and poly, so the wires that are
left are worth about 0.1 dB.

The admittance at the board node, read from the cons deck at ss_hot with
points added, settled it. Normalised to 1/50 ohm it was 0.83 + j0.14 at
0.4 GHz, 0.80 + j0.21 at 1 GHz and 0.68 + j0.55 at 2.5 GHz, so the input
conductance gm1 (1 + A) sat well below 1/50 ohm and fell further toward the
band edge. For a susceptance of 0.55 the conductance that gives the least
reflection is about 1.14, so a larger gm1 (1 + A) helps S11 at 2.5 GHz more
than any capacitance that is left to remove.

4. The tail raised from seven to eight units (M3 at 16 fingers, Rs3 kept at
   Rtd over seven, about 7.7 units of current), with R_CG and R_c
   re-centred on the extracted core (below). S11 in the conservative view
   is -9.54 dB at ss_hot, -9.82 dB at ss_cold and -10.49 dB at tt, and on
   the flat netlist -9.88 dB at tt (``signoff sim`` of cons and flat,
   extracted). The noise figure stays at 4.05 dB at ss_hot and the IIP3
   moves from -5.59 to -5.83 dBm at ff_cold (``signoff sim`` of noise and
   twotone, extracted).

R_CG and R_c re-centred on the extracted core
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

On the redrawn core with the seven-unit tail, the ac bench without mismatch
gave an imbalance of 0.19 to 0.27 dB and a phase error of 2.8 to 4.4
degrees over the five corners (``signoff sim signoff/cowbalo.toml ac
--samples 0``, extracted). With R_c at 1.14 um the phase error fell to 2.3
to 3.3 degrees but the imbalance rose to 0.34 to 0.40 dB.

With the eight-unit tail the sign of the low-frequency balance differs
between the views. On the schematic a shorter R_CG lowered the imbalance
(0.09 to 0.14 dB with R_CG at 1.20 um and R_c at 1.10 um), but on the
extracted core the same values gave 0.33 to 0.39 dB. On the extracted core
R_CG at 1.16, 1.20 and 1.26 um (R_c at 1.10 um) gave 0.51 to 0.56, 0.33 to
0.39 and 0.11 to 0.18 dB, and the phase error 3.5 to 5.1, 3.1 to 4.6 and 2.5
to 4.0 degrees (1.16 um run at tt, ss_hot and ff_cold only, the others at
all five corners).
R_CG is 1.26 um (about 197 ohm) and R_c 1.10 um (about 174 ohm), with the
array's dummies at the same lengths.

Extraction stalled on shorted nets
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first build of the redraw ran Magic's extraction for over ten minutes,
where it takes 3 s, and its partial netlist held most devices on a few nets.

- Cause: a narrow device took its source and drain out on Metal3 stubs to
  the side, which suited the released core's wide gaps. In the shared rings
  the stubs ran into the neighbours' straps at the same height.
- Fix: a narrow device takes its source and drain risers in the gaps on
  either side, and the script stops where a stub would reach another
  device. LVS then found one more short, the last x2 hop under M4r, whose
  source strap is at the height of M4's, so the hops are placed only under
  M4's own source strap.
