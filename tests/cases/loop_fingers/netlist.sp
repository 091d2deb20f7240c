* two-pole loop of loop_two_pole, flattened with the gate device as three
* finger lines, as Magic extracts it
.param gm1=10m cg1=0.5p r0=1k
.param r1=1k c1=15.9155p r2=1k c2=1.0915p rh1=1k ch1=1.59155n

.SUBCKT COWBALO_LNA VDD VSS RFIN OUTP OUTN IBIAS
X0 X1_D X1_CGG VSS VSS SG13_LV_NMOS GM={gm1/3} CG={cg1/3}
X1 X1_D X1_CGG VSS VSS SG13_LV_NMOS GM={gm1/3} CG={cg1/3}
X2 X1_D X1_CGG VSS VSS SG13_LV_NMOS GM={gm1/3} CG={cg1/3}
Rx1_R0 X1_D VSS {r0}
Ex1_xfb_buf x1_xfb_mid vss fb vss 1
Rx1_xfb_r1 x1_xfb_mid x1_cgg {r2}
Cx1_xfb_c1 x1_cgg vss {c2}
* the coupling and the pole ahead of the gate stage
Excouple_buf xcouple_mid vss x1_d vss 1
Cxcouple_c1 xcouple_mid dh {ch1}
Rxcouple_r1 dh vss {rh1}
Expole_buf xpole_mid vss dh vss 1
Rxpole_r1 xpole_mid fb {r1}
Cxpole_c1 fb vss {c1}
Rin rfin vss 200
Rbias ibias vss 10k
Eoutp outp vss x1_d vss 1
Eoutn outn vss x1_d vss -1
.ENDS COWBALO_LNA

.subckt mixer_quad inp inn vdd vss bbp bbn lop lon
Rbbp bbp vss 1k
Rbbn bbn vss 1k
.ends mixer_quad
