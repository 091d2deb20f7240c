v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {7 x 5u, one finger per replica stack; the width lowers vb_cg and lifts the input conductance} 340 -710 0 0 0.25 0.25 {}
T {16 x 10u/1u, eight Mtd units; the extra tail current lifts the input conductance toward 1/50 ohm at 2.5 GHz} 1440 -710 0 0 0.25 0.25 {}
T {~41 ohm, Rtd over seven, so the tail is about 7.7 units; keeps Vds - Vdsat of M3 above 60 mV} 2540 -710 0 0 0.25 0.25 {}
T {~197 ohm, centres outp/outn balance of the extracted core over corners} 340 -510 0 0 0.25 0.25 {}
T {~10k bias feed, puts the Cfb corner low enough for 0.4 GHz phase} 1440 -510 0 0 0.25 0.25 {}
T {~0.95 pF, couples csd swing to gate} 2540 -510 0 0 0.25 0.25 {}
N 220 -730 220 -750 {lab=outp}
N 180 -700 160 -700 {lab=cgg}
N 220 -670 220 -650 {lab=rfin}
N 220 -700 240 -700 {lab=vss}
N 1320 -730 1320 -750 {lab=rfin}
N 1280 -700 1260 -700 {lab=vb_tail}
N 1320 -670 1320 -650 {lab=s3}
N 1320 -700 1340 -700 {lab=vss}
N 2400 -730 2400 -750 {lab=s3}
N 2400 -670 2400 -650 {lab=vss}
N 200 -530 200 -550 {lab=vdd}
N 200 -470 200 -450 {lab=outp}
N 1300 -530 1300 -550 {lab=vb_cg}
N 1300 -470 1300 -450 {lab=cgg}
N 2400 -530 2400 -550 {lab=fb}
N 2400 -470 2400 -450 {lab=cgg}
C {iopin.sym} 80 -970 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 -940 0 0 {name=p2 lab=vss}
C {ipin.sym} 80 -910 0 0 {name=p3 lab=rfin}
C {opin.sym} 80 -880 0 0 {name=p4 lab=outp}
C {ipin.sym} 80 -850 0 0 {name=p5 lab=fb}
C {ipin.sym} 80 -820 0 0 {name=p6 lab=vb_cg}
C {ipin.sym} 80 -790 0 0 {name=p7 lab=vb_tail}
C {lab_pin.sym} 220 -750 1 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 160 -700 0 0 {name=l2 sig_type=std_logic lab=cgg}
C {lab_pin.sym} 220 -650 3 0 {name=l3 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 240 -700 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -700 0 0 {name=M1
l=0.13u
w=35u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 -750 1 0 {name=l5 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 1260 -700 0 0 {name=l6 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 1320 -650 3 0 {name=l7 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1340 -700 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -700 0 0 {name=M3
l=1u
w=160u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2400 -750 1 0 {name=l9 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2400 -650 3 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2400 -700 0 0 {name=Rs3
w=8u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 -550 1 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -450 3 0 {name=l12 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=Rcg
w=2u
l=1.26u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1300 -550 1 0 {name=l13 sig_type=std_logic lab=vb_cg}
C {lab_pin.sym} 1300 -450 3 0 {name=l14 sig_type=std_logic lab=cgg}
C {sg13g2_pr/rppd.sym} 1300 -500 0 0 {name=Rb1
w=0.5u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2400 -550 1 0 {name=l15 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2400 -450 3 0 {name=l16 sig_type=std_logic lab=cgg}
C {sg13g2_pr/cap_cmim.sym} 2400 -500 0 0 {name=Cfb
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X}
