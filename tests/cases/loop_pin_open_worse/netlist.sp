* two-pole loop through the pin, T = gm1 (rin || rpin) HP(rh1 ch1) LP(r1 c1) LP(r2, c2 + cg1)
* the open pin leaves rin alone, so the open-pin gain is larger
.param gm1=50m cg1=1f rin=200
.param r1=1k c1=15.9155p r2=1k c2=1.5905p rh1=1k ch1=1.59155n

* CG STAGE
.subckt cg_stage rfin cgg vss
XM1 rfin cgg vss vss sg13_lv_nmos gm={gm1} cg={cg1}
.ends cg_stage

.subckt cowbalo_lna vdd vss rfin outp outn ibias
X1 rfin cgg vss cg_stage
Rin rfin vss {rin}
Xcouple rfin rh vss highpass r={rh1} c={ch1}
Xlp1 rh fb vss lowpass r={r1} c={c1}
Xfb fb cgg vss lowpass r={r2} c={c2}
Rbias ibias vss 10k
Eoutp outp vss rfin vss 1
Eoutn outn vss rfin vss -1
.ends cowbalo_lna

* BUFFERED FILTER SECTIONS
.subckt lowpass in out vss r=1k c=1p
Ebuf mid vss in vss 1
R1 mid out {r}
C1 out vss {c}
.ends lowpass

.subckt highpass in out vss r=1k c=1p
Ebuf mid vss in vss 1
C1 mid out {c}
R1 out vss {r}
.ends highpass

* MIXER STAND-IN
.subckt mixer_quad inp inn vdd vss bbp bbn lop lon
Rbbp bbp vss 1k
Rbbn bbn vss 1k
.ends mixer_quad
