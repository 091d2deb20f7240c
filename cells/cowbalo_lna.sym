v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path cowbalo_lna.sym]]/../design/cowbalo_lna.sp])"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rfin dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=ibias dir=in}
L 4 0 -80 0 -60 {}
T {vdd} -8 -56 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
T {vss} -8 44 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {rfin} -75 -26 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {outp} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {outn} 75 14 0 1 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {ibias} -75 14 0 0 0.2 0.2 {}
T {@symname} -80 85 0 0 0.25 0.25 {}
T {@name} -80 -100 0 0 0.25 0.25 {}
