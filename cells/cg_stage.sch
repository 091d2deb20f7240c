v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {~245 ohm, centres low-f outp/outn balance over corners} 800 -505 0 0 0.3 0.3 {}
T {7 x 3u, one finger per 50 uA tail unit} 800 -335 0 0 0.3 0.3 {}
T {~0.95 pF, couples csd swing to gate} 130 -300 0 0 0.3 0.3 {}
T {~5k bias feed, 5 ns with Cfb} 230 -455 0 0 0.3 0.3 {}
T {7 ref units (0.35 mA), 2u long keeps gm3 low and matches Mref} 800 -195 0 0 0.3 0.3 {}
N 620 -520 620 -540 {lab=vdd}
N 620 -460 620 -420 {lab=outp}
N 620 -420 620 -350 {lab=outp}
N 620 -420 760 -420 {lab=outp}
N 620 -320 740 -320 {lab=vss}
N 120 -400 260 -400 {lab=fb}
N 260 -400 260 -380 {lab=fb}
N 120 -480 440 -480 {lab=vb_cg}
N 440 -480 440 -420 {lab=vb_cg}
N 260 -320 360 -320 {lab=cgg}
N 360 -320 440 -320 {lab=cgg}
N 440 -320 520 -320 {lab=cgg}
N 520 -320 580 -320 {lab=cgg}
N 440 -360 440 -320 {lab=cgg}
N 620 -290 620 -250 {lab=rfin}
N 620 -250 620 -210 {lab=rfin}
N 120 -250 620 -250 {lab=rfin}
N 120 -180 580 -180 {lab=vb_tail}
N 620 -150 620 -130 {lab=vss}
N 620 -180 740 -180 {lab=vss}
C {iopin.sym} 80 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 -610 0 0 {name=p2 lab=vss}
C {ipin.sym} 120 -250 0 0 {name=p3 lab=rfin}
C {opin.sym} 760 -420 0 0 {name=p4 lab=outp}
C {ipin.sym} 120 -400 0 0 {name=p5 lab=fb}
C {ipin.sym} 120 -480 0 0 {name=p6 lab=vb_cg}
C {ipin.sym} 120 -180 0 0 {name=p7 lab=vb_tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -320 0 0 {name=M1
l=0.13u
w=21u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=M3
l=2u
w=40.04u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 620 -490 0 0 {name=Rcg
w=2u
l=1.61u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 440 -390 0 0 {name=Rb1
w=0.5u
l=9.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 260 -350 0 0 {name=Cfb
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X}
C {lab_pin.sym} 620 -540 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -320 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_wire.sym} 360 -320 0 0 {name=l3 sig_type=std_logic lab=cgg}
C {lab_pin.sym} 620 -130 3 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -180 0 1 {name=l5 sig_type=std_logic lab=vss}
C {capa.sym} 1000 -200 0 0 {name=Cw_cgg
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1000 -230 1 0 {name=l_Cw_cggp sig_type=std_logic lab=cgg}
C {lab_pin.sym} 1000 -170 3 0 {name=l_Cw_cggm sig_type=std_logic lab=vss}
T {estimated wire, 10f} 1020 -215 0 0 0.3 0.3 {}
