* Leaf netlists are written by make from the xschem schematics in cells/.

.include ../build/netlists/cg_stage.spice
.include ../build/netlists/cs_stage.spice
.include ../build/netlists/bias_gen.spice

.subckt cowbalo_lna vdd vss rfin outp outn ibias

* AMPLIFIER PATHS
* The boost is tapped at csd, ahead of R_c, so the CS output pole stays
* outside the loop and can be set equal to the CG output pole.
Xcg vdd vss rfin outp csd vb_cg vb_tail cg_stage
Xcs vdd vss rfin csd outn vb_cs vb_cas cs_stage

* BIAS
Xbias vdd vss ibias vb_tail vb_cg vb_cs vb_cas bias_gen

.ends cowbalo_lna
