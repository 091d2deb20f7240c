* ideal stand-in for the kit, the loop gain of every test netlist is known exactly
.option seed=1
.temp 27
.param vdd=1.2

* MOS STAND-IN
.subckt sg13_lv_nmos d g s b gm=1m cg=1f
Gch d s g s {gm}
Cgs g s {cg}
.ends sg13_lv_nmos
