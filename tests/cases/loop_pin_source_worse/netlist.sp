* two-pole loop sensing the current into the pin,
* T = gm1 r0 rs / (rs + (rin || rpin)) HP(rh1 ch1) LP(r1 c1) LP(r2, c2 + cg1)
* the 50 ohm source draws more current, so the gain with the source is larger
.param gm1=18.3333m cg1=1f r0=1k rs=50 rin=250
.param r1=1k c1=15.9155p r2=1k c2=1.5905p rh1=1k ch1=1.59155n

* CG STAGE
.subckt cg_stage d cgg vss
XM1 d cgg vss vss sg13_lv_nmos gm={gm1} cg={cg1}
R0 d vss {r0}
.ends cg_stage

.subckt cowbalo_lna vdd vss rfin outp outn ibias
X1 d cgg vss cg_stage
Edrv nd vss d vss 1
Rs nd rfin {rs}
Rin rfin vss {rin}
Esense ns vss nd rfin 1
Xcouple ns nh vss highpass r={rh1} c={ch1}
Xlp1 nh fb vss lowpass r={r1} c={c1}
Xfb fb cgg vss lowpass r={r2} c={c2}
Rbias ibias vss 10k
Eoutp outp vss d vss 1
Eoutn outn vss d vss -1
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
