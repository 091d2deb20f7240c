* cowbalo_lna, extracted by Magic: one device per finger
.subckt cowbalo_lna vdd vss rfin outp outn ibias
X0 outp cgg rfin vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 rfin cgg outp vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 csd g4 x2 vss sg13_lv_nmos ad=0.33p pd=2.1u as=0.33p ps=2.1u w=1.72u l=0.13u pre_layout=0
X3 x2 g4 csd vss sg13_lv_nmos ad=0.33p pd=2.1u as=0.33p ps=2.1u w=1.72u l=0.13u pre_layout=0
X4 pd pd vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X5 vdd pd nt vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X6 vdd outp vss rppd l=1.34u w=2u
Cw0 outp vss 1.5e-15
Cw1 csd outn 2.3e-15
.ends cowbalo_lna
