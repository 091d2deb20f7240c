* cowbalo_lna, extracted stand-in: one flat cell, renumbered devices,
* M2 drawn as two devices and M1 with drain and source exchanged
.subckt cowbalo_lna vdd vss rfin outp outn ibias
X0 xa_mid rfin outp vss sg13_lv_nmos w=2u l=0.13u ng=1
X1 xa_mid ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
X2 vss ibias xa_mid vss sg13_lv_nmos w=2u l=0.5u ng=1
X3 outn ibias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2
X4 vdd outp vss rppd w=1u l=2u b=0
Cw0 outp vss 1.5e-15
.ends cowbalo_lna
