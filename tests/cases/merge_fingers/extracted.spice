* cowbalo_lna, extracted stand-in: M1 as three fingers, one with drain and
* source exchanged, beside a longer device and a device of another gate on
* the same nets
.subckt cowbalo_lna vdd vss rfin outp outn ibias
X0 outp cgg rfin vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 rfin cgg outp vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 vss vss vss vss rppd l=1u w=2u
X3 outp cgg rfin vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 outp cgg rfin vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X5 outp ibias rfin vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X6 outn outn vdd vdd sg13_lv_pmos ad=1.9p pd=10.4u as=1.9p ps=10.4u w=10u l=2u pre_layout=0
Cw0 outp vss 1.5e-15
.ends cowbalo_lna
