v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {~97 ohm load, 0.48 V drop is the ss_hot limit} 960 -780 0 0 0.3 0.3 {}
T {~225 ohm, CS output pole = CG output pole} 960 -625 0 0 0.3 0.3 {}
T {100 x 1.6u, narrow to keep csd cap low} 1000 -575 0 0 0.3 0.3 {}
T {~50 ohm, de-Qs cascode gate} 560 -525 0 0 0.3 0.3 {}
T {~2 pF, local AC ground} 150 -470 0 0 0.3 0.3 {}
T {100 x 3.2u, 4.9 mA, gm2 sets NF and the gain at ss_cold} 1000 -355 0 0 0.3 0.3 {}
T {~5 pF, 7x M2 gate cap} 130 -310 0 0 0.3 0.3 {}
T {~5k bias feed, 25 ns with Cin} 530 -300 0 0 0.3 0.3 {}
N 820 -780 820 -800 {lab=vdd}
N 820 -720 820 -660 {lab=csd}
N 820 -660 820 -590 {lab=csd}
N 820 -660 900 -660 {lab=csd}
N 900 -660 1000 -660 {lab=csd}
N 900 -660 900 -720 {lab=csd}
N 900 -720 1200 -720 {lab=csd}
N 1060 -660 1200 -660 {lab=outn}
N 820 -560 940 -560 {lab=vss}
N 650 -560 710 -560 {lab=g4}
N 710 -560 780 -560 {lab=g4}
N 120 -560 400 -560 {lab=vb_cas}
N 400 -560 590 -560 {lab=vb_cas}
N 400 -500 400 -480 {lab=vss}
N 820 -530 820 -450 {lab=x2}
N 820 -450 820 -370 {lab=x2}
N 820 -450 860 -450 {lab=x2}
N 820 -310 820 -290 {lab=vss}
N 820 -340 940 -340 {lab=vss}
N 120 -340 290 -340 {lab=rfin}
N 350 -340 500 -340 {lab=g2}
N 500 -340 640 -340 {lab=g2}
N 640 -340 780 -340 {lab=g2}
N 500 -280 500 -240 {lab=vb_cs}
N 500 -240 120 -240 {lab=vb_cs}
C {iopin.sym} 80 -860 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 -830 0 0 {name=p2 lab=vss}
C {ipin.sym} 120 -340 0 0 {name=p3 lab=rfin}
C {opin.sym} 1200 -720 0 0 {name=p4 lab=csd}
C {opin.sym} 1200 -660 0 0 {name=p5 lab=outn}
C {ipin.sym} 120 -240 0 0 {name=p6 lab=vb_cs}
C {ipin.sym} 120 -560 0 0 {name=p7 lab=vb_cas}
C {sg13g2_pr/cap_cmim.sym} 320 -340 3 0 {name=Cin
model=cap_cmim
w=58u
l=58u
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 -310 2 0 {name=Rb2
w=0.5u
l=9.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -340 0 0 {name=M2
l=0.13u
w=320u
ng=100
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -560 0 0 {name=M4
l=0.13u
w=160u
ng=100
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 620 -560 3 0 {name=Rg
w=4u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 400 -530 0 0 {name=Cbyp
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 820 -750 0 0 {name=Rcs
w=4u
l=1.23u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1030 -660 3 0 {name=Rc
w=2u
l=1.46u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 820 -800 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -560 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_wire.sym} 710 -560 0 0 {name=l3 sig_type=std_logic lab=g4}
C {lab_pin.sym} 400 -480 3 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -450 0 1 {name=l5 sig_type=std_logic lab=x2}
C {lab_pin.sym} 820 -290 3 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -340 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} 640 -340 0 0 {name=l8 sig_type=std_logic lab=g2}
C {capa.sym} 1300 -200 0 0 {name=Cw_g2
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1300 -230 1 0 {name=l_Cw_g2p sig_type=std_logic lab=g2}
C {lab_pin.sym} 1300 -170 3 0 {name=l_Cw_g2m sig_type=std_logic lab=vss}
T {estimated wire, 20f} 1320 -215 0 0 0.3 0.3 {}
C {capa.sym} 1500 -200 0 0 {name=Cw_x2
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1500 -230 1 0 {name=l_Cw_x2p sig_type=std_logic lab=x2}
C {lab_pin.sym} 1500 -170 3 0 {name=l_Cw_x2m sig_type=std_logic lab=vss}
T {estimated wire, 20f} 1520 -215 0 0 0.3 0.3 {}
C {capa.sym} 1700 -200 0 0 {name=Cw_g4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1700 -230 1 0 {name=l_Cw_g4p sig_type=std_logic lab=g4}
C {lab_pin.sym} 1700 -170 3 0 {name=l_Cw_g4m sig_type=std_logic lab=vss}
T {estimated wire, 5f} 1720 -215 0 0 0.3 0.3 {}
