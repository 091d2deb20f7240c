* hierarchical stand-in: a stage with two devices and a mirror pair
.subckt stage vdd vss in out bias
XM1 out in mid vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM2 mid bias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
.ends stage

.subckt cowbalo_lna vdd vss rfin outp outn ibias
Xa vdd vss rfin outp ibias stage
XMp outn ibias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=1
XR1 vdd outp vss rppd w=1u l=2u m=1 b=0
.ends cowbalo_lna
