Reference mirror with a shaped law
==================================

bias_gen keeps the mirror fed from ``ibias`` (a PTAT current over rppd,
50 uA at 27 C) and shapes the current that it hands to the tail and the CS
stage so that gm1 R_CG' holds at the inversion level M1 and M2 actually run
at. The law is built from ``ibias`` alone. No branch is self-biased: with
``ibias`` at zero every mirror branch carries zero, and the only other
currents are those of two rppd pull-ups, which cannot sustain themselves. The
circuit therefore has no start-up, and the func bench shows power-up from zero
supply and reference at every corner (table below).

Every figure in this note comes from the schematic as it stood before the
core was drawn, with estimated wire loads, in ngspice with the kit's models.
The core (cg_stage, cs_stage and bias_gen) has since been drawn in Magic and
is signed off on its extracted netlist, whose wiring replaces the estimates.
The figures of the drawn core are in the README's results and in the design
notes (balance of the extracted core).

The law
-------

The balance follows gm1 R_CG' (1 + 1/A). At tt a 1 % change of the tail
current moves the imbalance by 0.055 dB (the stack's PMOS widened by 5 %
either way, AC run of the ac deck's harness), so the tail current must be
right to about 2 % at every corner. The current that the balance asks for
goes as about T^0.40 and (rsh_rppd)^-1.29, and ss and ff need 3.5 % and
1.2 % less current than tt at 27 C (table below). A mirror of the PTAT
reference gives T^1 and R^-1, which is what left the first cut at +0.76 dB
at ss_hot and -0.71 dB at ff_cold.

We sum two shares in the PMOS diode Mps:

- a PTAT share, Mn1, two of the five reference fingers (20 uA at tt);
- an rsil share, My, which copies V(sref) = ``ibias`` x Ra (0.2 V) across
  Rsil at the reference density (58 uA at tt). Because V(sref) is PTAT over
  rppd times rppd, this current goes as T over rsil, which with rsil's
  3100 ppm/K is nearly flat in temperature, and it follows the rsil corner
  (14 % against 10 % for rppd), which gives the stronger R dependence.

A share of Vgs over rppd was the first idea and was set aside. The reference
unit's Vgs is 13 % higher at ss and 12.5 % lower at ff than at tt (one-device
DC run of the 40u/2u reference at 50 uA, scratch deck), while the balance
needs less current at ss. We estimate that a Vgs share large enough to
flatten the temperature law, about half the current, would have added 0.4 to
0.5 dB at the ss corners.

The table compares the tail current the circuit gives with the one the
balance asks for, both relative to tt at 1.2 V and 27 C (operating point of
the same harness with the final netlists; the needed value is I3 x
exp(-imbalance / 5.5 dB), from the sensitivity above).

=====================  ======  ==========  ==========
Point                  iref    I3 given    I3 needed
=====================  ======  ==========  ==========
tt, -40 C              0.777   0.889       0.914
tt, 85 C               1.193   1.090       1.087
tt, wcs, 27 C          0.909   0.893       0.883
tt, bcs, 27 C          1.111   1.137       1.143
ss, 27 C               1.000   0.985       0.965
ff, 27 C               1.000   1.014       0.988
tt, 1.08 V             1.000   0.980       0.986
tt, 1.32 V             1.000   1.018       1.009
=====================  ======  ==========  ==========

What is left is a concave temperature error of 2.7 % at -40 C and the
process term. tt needs more current than both ss and ff, which no monotonic
share can give, so the law is centred on it and ss and ff sit 0.11 and
0.14 dB above tt.

Note that the rsil share relies on the kit's passive corners, which move rsil
and rppd together (res_bcs and res_wcs). If rsil moved by its full 14 % while
rppd stayed typical, the tail current would move by about 10 % and the
imbalance by about 0.45 dB. The kit gives no corner to check this, so it is
a risk the sign-off rows do not cover.

Circuit
-------

============  ==========================================================
Group         Contents
============  ==========================================================
law           Mref with Ra, Mn1 with Ra1 (PTAT share), My with Rsil
              (rsil share), summed in Mps (30 x 10u/2u)
tail and CG   Mpc feeds one stack of M1r (one M1 finger) over Mtd (one
              seventh of M3, Rtd = 7 Rs3). Mtd's drain is the rfin
              replica, so M3 runs at Mtd's Vds. Mpsh and Rsh lift Mtd's
              gate 27 mV above its drain, which lowers rfin and vb_cg.
              The follower Mfc, pulled up by Rupc, holds M1r's drain low.
cascode       Mpa into M4r over Ry, with the follower Mfa and Rupa
CS            Mpcs into Mr4 over Mr2 (two fingers each). Rls with the PTAT
              sink Msk puts Mr4's drain 0.1 V above vb_cs.
filters       vb_tail: Rft, Cft (24 ns); vb_cg: Rfcg, Cfcg (10 ns);
              vb_cas: Rfcas, Cfcas with C_byp (6 ns); vb_cs: R_b2 with
              C_in (25 ns)
============  ==========================================================

The stages were resized with the bias:

- M1 7 x 5 um (was 7 x 3 um). More gm1 per current raises the input
  conductance and lowers Vgs1, so vb_cg stays below vdd at ss_cold.
- M3 14 x 10u/1u over 41 ohm (was 7 fingers 2 um long), saturated by
  construction since its Vds equals the unit diode's. The redrawn core
  raised it to 16 fingers over the same resistor and re-centred R_CG and
  R_c (design notes, S11 in the conservative view).
- M2 145 x 3.2 um (was 100) at 5.0 mA, gm/Id 11.4 /V at ss_hot_bcs; M4
  145 x 1.72 um.
- R_CG 210 ohm, R_CS 89 ohm, R_c 196 ohm (rppd), re-centred so that the
  1 GHz imbalance sits at +0.14 dB at tt and the 2.5 GHz phase error at
  3.3 degrees.
- R_b1 10 kohm (was 5 kohm), which moves the C_fb coupling corner down and
  cut the 0.4 GHz phase error at the bcs corners from 4.6 to 2.6 degrees.

The bias draws about 0.37 mA with the reference at tt. In the runs of this
note the mirror gate line ``pd`` carried an estimated wire load of 20 fF,
which the drawn core replaces with its extracted wiring.

Results
-------

All rows below are from these runs, after ``make netlists``:

- ``signoff run signoff/cowbalo.toml -j 2`` for the five corners (imbalance
  and phase with ten fixed-seed mismatch samples, the other rows at the
  nominal point, as the locked rows define them). It ends SIGNOFF OPEN, with
  only the model row open;
- ``signoff sim signoff/cowbalo.toml ac --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_bcs -j 2 --samples 0``
  for the systematic imbalance;
- ``signoff sim benches/crossings.toml BENCH --corner ff_hot_low,ff_cold_wcs,tt_hot_high,tt_cold_low -j 2 --samples 0``
  for every bench at the crossings, and ``ac`` again with ``--samples 10``;
- the least Vds - Vdsat from an operating-point deck of the same harness and
  netlists outside the repository, which reads
  ``@n.PATH.nsg13_lv_nmos[vds] - [vdss]`` (or ``_pmos``) for every MOS of
  cowbalo_lna.

==============  ======  =====  ======  =====  ======  =====  =====  =====  =====  ======  ============
Corner          Imb.    Gain   S11     NF     Imb.    Phase  IIP3   PM     Func   Settle  Least margin
                (sys.)                        (mm)    (mm)                 gain
==============  ======  =====  ======  =====  ======  =====  =====  =====  =====  ======  ============
tt              0.168   14.98  -11.58  3.58   0.489   3.91   -5.38  78.4   16.39  0.77    92 (M1r)
ss_hot          0.246   14.47  -10.49  4.11   0.577   4.73   -5.32  80.0   16.11  0.91    104 (M2)
ss_cold         0.213   14.98  -10.86  2.99   0.566   3.78   -5.56  76.6   16.60  0.97    92 (Mr2)
ff_cold         0.159   15.52  -12.47  2.96   0.482   3.19   -5.83  76.7   16.74  0.68    76 (M1r)
ss_hot_bcs      0.159   14.75  -12.22  4.07   0.463   4.27   -4.71  81.2   16.01  0.76    98 (M2)
ff_hot_low      0.241   14.64  -11.71  4.11   0.533   4.45   -4.68  82.4   15.93  0.68    64 (Mtd)
ff_cold_wcs     0.231   15.22  -10.83  2.97   0.570   3.56   -5.82  75.6   16.81  0.81    70 (M1r)
tt_hot_high     0.246   14.89  -11.64  4.05   0.554   4.11   -4.94  79.1   16.29  0.74    90 (M1r)
tt_cold_low     0.267   14.79  -10.97  3.04   0.389   3.87   -5.43  79.0   16.22  0.83    83 (Mr2)
==============  ======  =====  ======  =====  ======  =====  =====  =====  =====  ======  ============

Units: imbalance and gain in dB (gain least over the band), S11 greatest
over the band in dB, NF at 1 GHz in dB, phase error in degrees, IIP3 in
dBm, loop phase margin in degrees, func gain in dB at 1 GHz, settling to
1 % in us, margin in mV. "sys." has no mismatch, "mm" is the worst of ten
samples.

The least margin over all corners and crossings is 64 mV, on Mtd at
ff_hot_low. Among the amplifier devices the least are M1 471 mV (ss_hot_bcs),
M2 84 mV (tt_cold_low), M3 84 mV and M4 71 mV (both ff_hot_low). Every
margin under 100 mV is on M1r, Mtd or Mr2 in the bias or on M2 or M4 in the
CS stack.

Imbalance spread from 30 mismatch samples at tt
(``signoff sim signoff/cowbalo.toml ac --corner tt --samples 30 -j 2``):
imbalance_db has a mean of 0.258 dB, a standard deviation of 0.102 dB and a
worst sample of 0.489 dB. The signed 1 GHz imbalance of the same 30 samples
(same seeds, scratch deck) has a standard deviation of 0.125 dB. Its mean is
0.077 dB above the nominal figure, an offset of the kit's mismatch libraries
against its nominal ones, which the sampled rows carry and the systematic
figures do not.

Supply current at 1.2 V and 27 C (func bench ``idle_ma``, the power row's
own runs, reference included):

==================  ==========  ==========
Process, passives   Current     Power
==================  ==========  ==========
tt                  5.74 mA     6.89 mW
ss, wcs             4.98 mA     5.97 mW
ss, bcs             6.50 mA     7.80 mW
ff, bcs             6.74 mA     8.09 mW
ff, wcs             5.16 mA     6.19 mW
==================  ==========  ==========

Against the budgets:

- systematic imbalance at most 0.3 dB: met, worst 0.267 dB (tt_cold_low);
- imbalance sigma at most 0.2 dB: met, 0.102 dB (0.125 dB signed);
- Vds - Vdsat at least 50 mV: met, least 64 mV (Mtd, ff_hot_low). The aim
  of 100 mV is missed at eight of the nine points, by at most 36 mV;
- supply current at most 7.5 mA and power at most 12 mW: met, 6.74 mA and
  8.09 mW (ff, bcs);
- gain at least 14 dB, S11 at or below -10 dB, NF at or below 4.2 dB,
  imbalance at or below 0.7 dB, phase within 5 degrees: met at every corner
  and crossing, worst 14.47 dB, -10.49 dB, 4.11 dB, 0.577 dB and 4.73
  degrees; gain and S11 over the 30 tt samples stay at or above 14.59 dB and
  at or below -11.08 dB;
- IIP3 at least -10 dBm: met, worst -5.83 dBm; loop_pm at least 45 degrees:
  met, worst 75.6 degrees;
- func gain at least 13 dB: met, worst 15.93 dB. The slowest settling is
  0.97 us at ss_cold.

Not met, or not covered:

- The two-tone troughs still take M2 and M4 out of saturation at some
  corners (twotone bench: M2 -16 mV at ss_cold and tt_cold_low, M4 -69 mV at
  ss_hot_bcs and -91 mV at ff_hot_low, against -94 mV and -18 mV for M2 and
  M4 in the first cut). The DC margins above hold and IIP3 meets its row,
  but the iip3 stretch row of -5 dBm is missed at six of the nine points.
- The vb_cg and vb_cas filters are 10 ns and 6 ns, shorter than the 25 to
  50 ns aimed at. Both were shortened to settle the CS replica with M2.
- The delayed-reference and slow-ramp power-ups were run later and are
  recorded in the design notes (power-up with a late reference and a slow
  supply).

Failures met on the way
-----------------------

PMOS replica feeds could not saturate
    Cause: the first cut's Mp1 and Mp2 sat 131 and 155 mV inside triode at
    ss_hot. vb_cg and vb_cas sit 70 to 200 mV under a 1.08 V supply (vb_cg
    1.008 V at ss_cold in the final circuit), and the kit's PMOS reports a
    Vdsat of at least 0.13 V even deep in weak inversion, so no PMOS can
    feed a diode at those nodes.
    Fix: the replica drains are held low by PMOS source followers in their
    own wells, pulled up by rppd resistors, which need no headroom. The
    mirror outputs keep 205 mV or more.

The tail mirror drifted with process
    Cause: with a separate tail diode, M3 ran up to 100 mV below its diode's
    Vds, and its current moved between 0.957 and 0.997 of the mirror ratio
    from ss to ff.
    Fix: the tail unit is stacked under the M1 replica, so that its drain is
    the rfin replica. In the same sizing the ratio then stayed within 1.011
    to 1.017 over the corners.

Wide PMOS fingers in the model
    Cause: single PMOS fingers wider than about 15 um carry less current per
    um in the kit model, and a 100 um finger carries 0.78 uA where ten 10 um
    fingers carry 102 uA at the same bias (one-device DC run).
    Fix: every PMOS finger is 10 um, and mirrored devices share one finger
    width.

CS replica cascode at the hot corners
    Cause: in a cascoded diode Mr4's Vds is Vgs2 minus x2, which leaves no
    room at 85 C (Mr4 -62 mV at ff_hot_low).
    Fix: Rls with the sink Msk sets Mr4's drain 0.1 V above the gate of Mr2.

Supply current not settled at 1.2 us
    Cause: at ss_hot and ss_cold the func bench failed its settling check.
    The CS replica loop had a slow pole-zero pair from its vb_cs filter and
    C_in behind R_b2, and at ss_cold vb_cg had to reach 1.038 V, which its
    pull-up did only after the supply ramp ended. The late rise of rfin
    pushed g2 up through C_in, and the supply current overshot to about
    7 mA against 4.4 mA.
    Fix: the vb_cs filter is left to R_b2 and C_in, the replica runs at two
    fingers, its sink follows the PTAT reference, the vb_cas filter is 2 kohm
    with 1 pF, and Rsh lowers rfin by 27 mV (vb_cg 1.008 V at ss_cold).
    Settling is now 0.68 to 0.97 us.

S11 after the wider M2
    Cause: at 2.5 GHz C_in in series with the larger M2 gate added to the
    input susceptance while the input conductance was 13 to 15 mS, which
    gave -8.4 dB at ss_cold.
    Fix: M1 at 35 um and A raised to 3.9 (R_CS 89 ohm, 5 mA), which brings
    the 1 GHz conductance to 17 to 22 mS and S11 to -10.49 dB or better.

M4 at ff_hot_low
    Cause: the drop across R_CS grows with the law at 85 C and bcs, and with
    M2 at 400 um M4 kept 10 mV at ff_hot_low.
    Fix: M2 at 464 um for more gm/Id at the same drop, R_CS re-centred;
    M4 keeps 71 mV.
