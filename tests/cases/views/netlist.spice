* The cells of a view bench, laid out as signoff writes $SIGNOFF_NETLIST: the
* extracted core with merged fingers, then the mixer's schematic.
* cowbalo_lna
.subckt cowbalo_lna vdd vss rfin outp outn ibias
Xfinger0 outp cgg rfin vss sg13_lv_nmos w=3.5e-05 l=0.13u pre_layout=0 ng=7
Xfinger1 csd g4 x2 vss sg13_lv_nmos w=0.0002494 l=0.13u
+ pre_layout=0 ng=145
Xfinger2 pd pd vdd vdd sg13_lv_pmos w=0.0003 l=2u ng=30
Xfinger3 vdd pd nt vdd SG13_LV_PMOS w=2e-05 l=2u PRE_LAYOUT = 0 ng=2
X0 vdd outp vss rppd l=1.34u w=2u
X1 csd cgg cap_cmim l=25u w=25u
Cw0 outp vss 1.5e-15
R0 csd outn 100
.ends cowbalo_lna

* mixer_quad
.subckt mixer_quad rfp rfn lop lon bbp bbn bbcm vss
XM1 rfp lop bbp vss sg13_lv_nmos w=10u l=0.13u ng=4 pre_layout=0
XM2 rfn lon bbn vss sg13_lv_nmos w=10u l=0.13u ng=4
C1 rfp bbcm 2p
.ends mixer_quad
XMtop d g s vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
