v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref diode, 5 x 8u/2u, 10 uA a finger; long for matching and low CLM} 340 -710 0 0 0.25 0.25 {}
T {~4k, 0.2 V of PTAT that Rsil turns into the flat share} 1440 -710 0 0 0.25 0.25 {}
T {PTAT share, 2 of the 5 ref fingers (20 uA)} 2540 -710 0 0 0.25 0.25 {}
T {~10k, Ra x 5/2 keeps the ref density} 340 -510 0 0 0.25 0.25 {}
T {follower that copies V(sref) onto Rsil, ref density at 27 C} 1440 -510 0 0 0.25 0.25 {}
T {~3.6k rsil, 3100 ppm/K: about 58 uA, nearly flat in T, high at bcs} 2540 -510 0 0 0.25 0.25 {}
T {mirror diode, 30 x 10u/2u carries both shares (78 uA)} 340 -310 0 0 0.25 0.25 {}
T {16 fingers, one M1 finger of current into the stack} 2540 -310 0 0 0.25 0.25 {}
T {one M1 finger; drain held low by the follower shift} 340 -110 0 0 0.25 0.25 {}
T {one seventh of M3; its drain is the rfin replica} 1440 -110 0 0 0.25 0.25 {}
T {~287 ohm, seven times Rs3} 2540 -110 0 0 0.25 0.25 {}
T {2 fingers, 5 uA through Rsh} 340 90 0 0 0.25 0.25 {}
T {~5.3k, gate 27 mV above drain lowers rfin and vb_cg at ss_cold} 1440 90 0 0 0.25 0.25 {}
T {shift follower, own well; wide so Vsg leaves M1r 70 mV} 2540 90 0 0 0.25 0.25 {}
T {~10k pull-up, needs no headroom where vb_cg nears vdd} 340 290 0 0 0.25 0.25 {}
T {vb_cg filter ~5k, 10 ns with Cfcg} 1440 290 0 0 0.25 0.25 {}
T {~2 pF filter cap} 2540 290 0 0 0.25 0.25 {}
T {~12.5k, 25 ns with Cft} 340 490 0 0 0.25 0.25 {}
T {~2 pF filter cap} 1440 490 0 0 0.25 0.25 {}
T {16 fingers into the cascode replica} 2540 490 0 0 0.25 0.25 {}
T {one M4 finger, vb_cas = V(yr) + Vgs4} 340 690 0 0 0.25 0.25 {}
T {~5.8k, puts x2 near 0.27 V} 1440 690 0 0 0.25 0.25 {}
T {shift follower, own well; keeps Mpa out of triode at 1.08 V} 2540 690 0 0 0.25 0.25 {}
T {~10k pull-up of the follower} 340 890 0 0 0.25 0.25 {}
T {vb_cas filter ~2k, short so M2 and its replica settle together} 1440 890 0 0 0.25 0.25 {}
T {~1 pF, with Cbyp 6 ns} 2540 890 0 0 0.25 0.25 {}
T {35 fingers, two M2 fingers of current plus the shift sink} 340 1090 0 0 0.25 0.25 {}
T {cascode replica, two M4 fingers, Mr2 drain tracks x2} 1440 1090 0 0 0.25 0.25 {}
T {two M2 fingers, M2 runs at 72x} 2540 1090 0 0 0.25 0.25 {}
T {~4.2k, Mr4 drain ~0.1 V above vb_cs for its headroom at hot} 340 1290 0 0 0.25 0.25 {}
T {PTAT sink for Rls (~23 uA), tracks the reference during the ramp} 1440 1290 0 0 0.25 0.25 {}
T {~2.2k degeneration} 2540 1290 0 0 0.25 0.25 {}
N 220 -730 220 -750 {lab=ibias}
N 180 -700 160 -700 {lab=ibias}
N 220 -670 220 -650 {lab=sref}
N 220 -700 240 -700 {lab=vss}
N 1300 -730 1300 -750 {lab=sref}
N 1300 -670 1300 -650 {lab=vss}
N 2420 -730 2420 -750 {lab=pd}
N 2380 -700 2360 -700 {lab=ibias}
N 2420 -670 2420 -650 {lab=sn1}
N 2420 -700 2440 -700 {lab=vss}
N 200 -530 200 -550 {lab=sn1}
N 200 -470 200 -450 {lab=vss}
N 1320 -530 1320 -550 {lab=pd}
N 1280 -500 1260 -500 {lab=ibias}
N 1320 -470 1320 -450 {lab=sy}
N 1320 -500 1340 -500 {lab=vss}
N 2400 -530 2400 -550 {lab=sy}
N 2400 -470 2400 -450 {lab=vss}
N 220 -330 220 -350 {lab=vdd}
N 180 -300 160 -300 {lab=pd}
N 220 -270 220 -250 {lab=pd}
N 220 -300 240 -300 {lab=vdd}
N 2420 -330 2420 -350 {lab=vdd}
N 2380 -300 2360 -300 {lab=pd}
N 2420 -270 2420 -250 {lab=dcg}
N 2420 -300 2440 -300 {lab=vdd}
N 220 -130 220 -150 {lab=dcg}
N 180 -100 160 -100 {lab=ncg}
N 220 -70 220 -50 {lab=xr}
N 220 -100 240 -100 {lab=vss}
N 1320 -130 1320 -150 {lab=xr}
N 1280 -100 1260 -100 {lab=nt}
N 1320 -70 1320 -50 {lab=st}
N 1320 -100 1340 -100 {lab=vss}
N 2400 -130 2400 -150 {lab=st}
N 2400 -70 2400 -50 {lab=vss}
N 220 70 220 50 {lab=vdd}
N 180 100 160 100 {lab=pd}
N 220 130 220 150 {lab=nt}
N 220 100 240 100 {lab=vdd}
N 1300 70 1300 50 {lab=nt}
N 1300 130 1300 150 {lab=xr}
N 2420 70 2420 50 {lab=ncg}
N 2380 100 2360 100 {lab=dcg}
N 2420 130 2420 150 {lab=vss}
N 2420 100 2440 100 {lab=ncg}
N 200 270 200 250 {lab=vdd}
N 200 330 200 350 {lab=ncg}
N 1300 270 1300 250 {lab=ncg}
N 1300 330 1300 350 {lab=vb_cg}
N 2400 270 2400 250 {lab=vb_cg}
N 2400 330 2400 350 {lab=vss}
N 200 470 200 450 {lab=nt}
N 200 530 200 550 {lab=vb_tail}
N 1300 470 1300 450 {lab=vb_tail}
N 1300 530 1300 550 {lab=vss}
N 2420 470 2420 450 {lab=vdd}
N 2380 500 2360 500 {lab=pd}
N 2420 530 2420 550 {lab=dcas}
N 2420 500 2440 500 {lab=vdd}
N 220 670 220 650 {lab=dcas}
N 180 700 160 700 {lab=ncas}
N 220 730 220 750 {lab=yr}
N 220 700 240 700 {lab=vss}
N 1300 670 1300 650 {lab=yr}
N 1300 730 1300 750 {lab=vss}
N 2420 670 2420 650 {lab=ncas}
N 2380 700 2360 700 {lab=dcas}
N 2420 730 2420 750 {lab=vss}
N 2420 700 2440 700 {lab=ncas}
N 200 870 200 850 {lab=vdd}
N 200 930 200 950 {lab=ncas}
N 1300 870 1300 850 {lab=ncas}
N 1300 930 1300 950 {lab=vb_cas}
N 2400 870 2400 850 {lab=vb_cas}
N 2400 930 2400 950 {lab=vss}
N 220 1070 220 1050 {lab=vdd}
N 180 1100 160 1100 {lab=pd}
N 220 1130 220 1150 {lab=ncs}
N 220 1100 240 1100 {lab=vdd}
N 1320 1070 1320 1050 {lab=ncs}
N 1280 1100 1260 1100 {lab=vb_cas}
N 1320 1130 1320 1150 {lab=yy}
N 1320 1100 1340 1100 {lab=vss}
N 2420 1070 2420 1050 {lab=yy}
N 2380 1100 2360 1100 {lab=vb_cs}
N 2420 1130 2420 1150 {lab=vss}
N 2420 1100 2440 1100 {lab=vss}
N 200 1270 200 1250 {lab=ncs}
N 200 1330 200 1350 {lab=vb_cs}
N 1320 1270 1320 1250 {lab=vb_cs}
N 1280 1300 1260 1300 {lab=ibias}
N 1320 1330 1320 1350 {lab=ssk}
N 1320 1300 1340 1300 {lab=vss}
N 2400 1270 2400 1250 {lab=ssk}
N 2400 1330 2400 1350 {lab=vss}
C {iopin.sym} 80 -970 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 -940 0 0 {name=p2 lab=vss}
C {ipin.sym} 80 -910 0 0 {name=p3 lab=ibias}
C {opin.sym} 80 -880 0 0 {name=p4 lab=vb_tail}
C {opin.sym} 80 -850 0 0 {name=p5 lab=vb_cg}
C {opin.sym} 80 -820 0 0 {name=p6 lab=vb_cs}
C {opin.sym} 80 -790 0 0 {name=p7 lab=vb_cas}
C {lab_pin.sym} 220 -750 1 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 160 -700 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 -650 3 0 {name=l3 sig_type=std_logic lab=sref}
C {lab_pin.sym} 240 -700 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -700 0 0 {name=Mref
l=2u
w=40u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1300 -750 1 0 {name=l5 sig_type=std_logic lab=sref}
C {lab_pin.sym} 1300 -650 3 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 -700 0 0 {name=Ra
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2420 -750 1 0 {name=l7 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2360 -700 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2420 -650 3 0 {name=l9 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 2440 -700 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -700 0 0 {name=Mn1
l=2u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 200 -550 1 0 {name=l11 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 200 -450 3 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=Ra1
w=0.5u
l=18.75u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1320 -550 1 0 {name=l13 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1260 -500 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1320 -450 3 0 {name=l15 sig_type=std_logic lab=sy}
C {lab_pin.sym} 1340 -500 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -500 0 0 {name=My
l=2u
w=48u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2400 -550 1 0 {name=l17 sig_type=std_logic lab=sy}
C {lab_pin.sym} 2400 -450 3 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 2400 -500 0 0 {name=Rsil
w=0.5u
l=264u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 220 -350 1 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -300 0 0 {name=l20 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 -250 3 0 {name=l21 sig_type=std_logic lab=pd}
C {lab_pin.sym} 240 -300 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=Mps
l=2u
w=300u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2420 -350 1 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 -300 0 0 {name=l26 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2420 -250 3 0 {name=l27 sig_type=std_logic lab=dcg}
C {lab_pin.sym} 2440 -300 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=Mpc
l=2u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 -150 1 0 {name=l29 sig_type=std_logic lab=dcg}
C {lab_pin.sym} 160 -100 0 0 {name=l30 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 220 -50 3 0 {name=l31 sig_type=std_logic lab=xr}
C {lab_pin.sym} 240 -100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M1r
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 -150 1 0 {name=l33 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1260 -100 0 0 {name=l34 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1320 -50 3 0 {name=l35 sig_type=std_logic lab=st}
C {lab_pin.sym} 1340 -100 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=Mtd
l=1u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2400 -150 1 0 {name=l37 sig_type=std_logic lab=st}
C {lab_pin.sym} 2400 -50 3 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2400 -100 0 0 {name=Rtd
w=1.1429u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 220 50 1 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 100 0 0 {name=l40 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 150 3 0 {name=l41 sig_type=std_logic lab=nt}
C {lab_pin.sym} 240 100 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=Mpsh
l=2u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1300 50 1 0 {name=l43 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1300 150 3 0 {name=l44 sig_type=std_logic lab=xr}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=Rsh
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2420 50 1 0 {name=l45 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 2360 100 0 0 {name=l46 sig_type=std_logic lab=dcg}
C {lab_pin.sym} 2420 150 3 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 100 0 1 {name=l48 sig_type=std_logic lab=ncg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 100 0 0 {name=Mfc
l=0.13u
w=320u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 200 250 1 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 350 3 0 {name=l50 sig_type=std_logic lab=ncg}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=Rupc
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1300 250 1 0 {name=l51 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 1300 350 3 0 {name=l52 sig_type=std_logic lab=vb_cg}
C {sg13g2_pr/rppd.sym} 1300 300 0 0 {name=Rfcg
w=0.5u
l=9.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2400 250 1 0 {name=l53 sig_type=std_logic lab=vb_cg}
C {lab_pin.sym} 2400 350 3 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=Cfcg
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 450 1 0 {name=l55 sig_type=std_logic lab=nt}
C {lab_pin.sym} 200 550 3 0 {name=l56 sig_type=std_logic lab=vb_tail}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=Rft
w=0.5u
l=24u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1300 450 1 0 {name=l57 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 1300 550 3 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 500 0 0 {name=Cft
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {lab_pin.sym} 2420 450 1 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 500 0 0 {name=l60 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2420 550 3 0 {name=l61 sig_type=std_logic lab=dcas}
C {lab_pin.sym} 2440 500 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=Mpa
l=2u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 650 1 0 {name=l63 sig_type=std_logic lab=dcas}
C {lab_pin.sym} 160 700 0 0 {name=l64 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 220 750 3 0 {name=l65 sig_type=std_logic lab=yr}
C {lab_pin.sym} 240 700 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M4r
l=0.13u
w=1.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1300 650 1 0 {name=l67 sig_type=std_logic lab=yr}
C {lab_pin.sym} 1300 750 3 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 700 0 0 {name=Ry
w=0.5u
l=11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2420 650 1 0 {name=l69 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2360 700 0 0 {name=l70 sig_type=std_logic lab=dcas}
C {lab_pin.sym} 2420 750 3 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 700 0 1 {name=l72 sig_type=std_logic lab=ncas}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 700 0 0 {name=Mfa
l=0.13u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 200 850 1 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 950 3 0 {name=l74 sig_type=std_logic lab=ncas}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=Rupa
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1300 850 1 0 {name=l75 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1300 950 3 0 {name=l76 sig_type=std_logic lab=vb_cas}
C {sg13g2_pr/rppd.sym} 1300 900 0 0 {name=Rfcas
w=0.5u
l=4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2400 850 1 0 {name=l77 sig_type=std_logic lab=vb_cas}
C {lab_pin.sym} 2400 950 3 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 900 0 0 {name=Cfcas
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X}
C {lab_pin.sym} 220 1050 1 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 1100 0 0 {name=l80 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 1150 3 0 {name=l81 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 240 1100 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=Mpcs
l=2u
w=350u
ng=35
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 1050 1 0 {name=l83 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 1260 1100 0 0 {name=l84 sig_type=std_logic lab=vb_cas}
C {lab_pin.sym} 1320 1150 3 0 {name=l85 sig_type=std_logic lab=yy}
C {lab_pin.sym} 1340 1100 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=Mr4
l=0.13u
w=3.44u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2420 1050 1 0 {name=l87 sig_type=std_logic lab=yy}
C {lab_pin.sym} 2360 1100 0 0 {name=l88 sig_type=std_logic lab=vb_cs}
C {lab_pin.sym} 2420 1150 3 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 1100 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=Mr2
l=0.13u
w=6.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 200 1250 1 0 {name=l91 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 200 1350 3 0 {name=l92 sig_type=std_logic lab=vb_cs}
C {sg13g2_pr/rppd.sym} 200 1300 0 0 {name=Rls
w=0.5u
l=8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1320 1250 1 0 {name=l93 sig_type=std_logic lab=vb_cs}
C {lab_pin.sym} 1260 1300 0 0 {name=l94 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1320 1350 3 0 {name=l95 sig_type=std_logic lab=ssk}
C {lab_pin.sym} 1340 1300 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1300 0 0 {name=Msk
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2400 1250 1 0 {name=l97 sig_type=std_logic lab=ssk}
C {lab_pin.sym} 2400 1350 3 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2400 1300 0 0 {name=Rsk
w=0.5u
l=4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
