* The cells of a view bench on the schematic: cowbalo_lna places its stages,
* and the mixer a switch cell of its own.
.subckt cg_stage vdd vss rfin outp fb
XM1 outp cgg rfin vss sg13_lv_nmos w=35u l=0.13u ng=7 m=1
Rb1 cgg fb 10k
.ends cg_stage
.subckt cs_stage vdd vss rfin csd outn
XM2 x2 rfin vss vss sg13_lv_nmos w=464u l=0.13u ng=145 m=1
Xbuf vdd vss x2 csd cs_inner
.ends cs_stage
.subckt cs_inner vdd vss x2 csd
XM4 csd vb x2 vss sg13_lv_nmos w=249.4u l=0.13u ng=145 m=1 pre_layout=0
.ends cs_inner
.subckt switch a b g vss
XMs a g b vss sg13_lv_nmos w=10u l=0.13u ng=4 pre_layout=0
.ends switch
.subckt cowbalo_lna vdd vss rfin outp outn ibias
Xcg vdd vss rfin outp csd cg_stage
Xcs vdd vss rfin csd outn cs_stage
.ends cowbalo_lna
.subckt mixer_quad rfp rfn lop lon bbp bbn bbcm vss
Xs1 rfp bbp lop vss switch
Xs2 rfn bbn lon vss switch
.ends mixer_quad
