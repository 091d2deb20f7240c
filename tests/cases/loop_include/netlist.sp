* two-pole loop of loop_two_pole with the gate cell in an included file
.param gm1=10m cg1=0.5p r0=1k
.param r1=1k c1=15.9155p r2=1k c2=1.0915p rh1=1k ch1=1.59155n

.include cells/cg_stage.sp

.subckt cowbalo_lna vdd vss rfin outp outn ibias
X1 fb d vss cg_stage
Xcouple d dh vss highpass r={rh1} c={ch1}
Xpole dh fb vss lowpass r={r1} c={c1}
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
