* two-pole loop with a capacitor line that names one node, which ngspice only warns about
* the gate capacitance is a third of the node capacitance, so loading at the break counts
.param gm1=10m cg1=0.5p r0=1k
.param r1=1k c1=15.9155p r2=1k c2=1.0915p

* CG STAGE
.subckt cg_stage fb d vss
XM1 d cgg vss vss sg13_lv_nmos gm={gm1} cg={cg1}
R0 d vss {r0}
Xfb fb cgg vss lowpass r={r2} c={c2}
.ends cg_stage

.subckt cowbalo_lna vdd vss rfin outp outn ibias
X1 fb d vss cg_stage
Xpole d fb vss lowpass r={r1} c={c1}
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

* a load meant for the pin, written with one node at the top level
Cload rfin

* MIXER STAND-IN
.subckt mixer_quad inp inn vdd vss bbp bbn lop lon
Rbbp bbp vss 1k
Rbbn bbn vss 1k
.ends mixer_quad
