v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {~5 pF, large against the M2 gate so little of rfin is lost} 340 -710 0 0 0.25 0.25 {}
T {~5k bias feed, with Cin the 25 ns vb_cs filter} 1440 -710 0 0 0.25 0.25 {}
T {145 x 3.2u, 5 mA; gm/Id near 11 /V at the hot corners holds NF} 2540 -710 0 0 0.25 0.25 {}
T {145 x 1.72u, narrow to keep csd cap and phase low} 340 -510 0 0 0.25 0.25 {}
T {~50 ohm, de-Qs cascode gate} 1440 -510 0 0 0.25 0.25 {}
T {~2 pF, local AC ground} 2540 -510 0 0 0.25 0.25 {}
T {~89 ohm load, A near 3.9; its 0.50 V drop at ff_hot_low sets the stack margins} 340 -310 0 0 0.25 0.25 {}
T {~174 ohm, CS output pole = CG output pole with the extracted wires} 1440 -310 0 0 0.25 0.25 {}
N 200 -730 200 -750 {lab=rfin}
N 200 -670 200 -650 {lab=g2}
N 1300 -730 1300 -750 {lab=vb_cs}
N 1300 -670 1300 -650 {lab=g2}
N 2420 -730 2420 -750 {lab=x2}
N 2380 -700 2360 -700 {lab=g2}
N 2420 -670 2420 -650 {lab=vss}
N 2420 -700 2440 -700 {lab=vss}
N 220 -530 220 -550 {lab=csd}
N 180 -500 160 -500 {lab=g4}
N 220 -470 220 -450 {lab=x2}
N 220 -500 240 -500 {lab=vss}
N 1300 -530 1300 -550 {lab=vb_cas}
N 1300 -470 1300 -450 {lab=g4}
N 2400 -530 2400 -550 {lab=vb_cas}
N 2400 -470 2400 -450 {lab=vss}
N 200 -330 200 -350 {lab=vdd}
N 200 -270 200 -250 {lab=csd}
N 1300 -330 1300 -350 {lab=csd}
N 1300 -270 1300 -250 {lab=outn}
C {iopin.sym} 80 -970 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 -940 0 0 {name=p2 lab=vss}
C {ipin.sym} 80 -910 0 0 {name=p3 lab=rfin}
C {opin.sym} 80 -880 0 0 {name=p4 lab=csd}
C {opin.sym} 80 -850 0 0 {name=p5 lab=outn}
C {ipin.sym} 80 -820 0 0 {name=p6 lab=vb_cs}
C {ipin.sym} 80 -790 0 0 {name=p7 lab=vb_cas}
C {lab_pin.sym} 200 -750 1 0 {name=l1 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 200 -650 3 0 {name=l2 sig_type=std_logic lab=g2}
C {sg13g2_pr/cap_cmim.sym} 200 -700 0 0 {name=Cin
model=cap_cmim
w=58u
l=58u
m=1
spiceprefix=X}
C {lab_pin.sym} 1300 -750 1 0 {name=l3 sig_type=std_logic lab=vb_cs}
C {lab_pin.sym} 1300 -650 3 0 {name=l4 sig_type=std_logic lab=g2}
C {sg13g2_pr/rppd.sym} 1300 -700 0 0 {name=Rb2
w=0.5u
l=9.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2420 -750 1 0 {name=l5 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2360 -700 0 0 {name=l6 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2420 -650 3 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 -700 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -700 0 0 {name=M2
l=0.13u
w=464u
ng=145
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -550 1 0 {name=l9 sig_type=std_logic lab=csd}
C {lab_pin.sym} 160 -500 0 0 {name=l10 sig_type=std_logic lab=g4}
C {lab_pin.sym} 220 -450 3 0 {name=l11 sig_type=std_logic lab=x2}
C {lab_pin.sym} 240 -500 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=M4
l=0.13u
w=249.4u
ng=145
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1300 -550 1 0 {name=l13 sig_type=std_logic lab=vb_cas}
C {lab_pin.sym} 1300 -450 3 0 {name=l14 sig_type=std_logic lab=g4}
C {sg13g2_pr/rppd.sym} 1300 -500 0 0 {name=Rg
w=4u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2400 -550 1 0 {name=l15 sig_type=std_logic lab=vb_cas}
C {lab_pin.sym} 2400 -450 3 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 -500 0 0 {name=Cbyp
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -350 1 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -250 3 0 {name=l18 sig_type=std_logic lab=csd}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=Rcs
w=4u
l=1.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1300 -350 1 0 {name=l19 sig_type=std_logic lab=csd}
C {lab_pin.sym} 1300 -250 3 0 {name=l20 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 1300 -300 0 0 {name=Rc
w=2u
l=1.10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
