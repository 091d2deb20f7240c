* high-pass loop with no pole in the sweep, so it ends above unity at 50 GHz
.param gm1=4m cg1=1f r0=1k
.param rh1=1k ch1=15.9155p rh2=1k ch2=15.9155p r2=1k c2=0.158155p

* CG STAGE
.subckt cg_stage fb d cgg vss
XM1 d cgg vss vss sg13_lv_nmos gm={gm1} cg={cg1}
R0 d vss {r0}
.ends cg_stage

.subckt cowbalo_lna vdd vss rfin outp outn ibias
X1 fb d cgg vss cg_stage
Xhp1 d h1 vss highpass r={rh1} c={ch1}
Xhp2 h1 fb vss highpass r={rh2} c={ch2}
Xfb fb cgg vss lowpass r={r2} c=1e-18
Rin rfin vss 200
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
