* The cells of bench curves
* cowbalo_lna, extracted by the project
* cowbalo_lna
.subckt cowbalo_lna vdd vss rfin outp outn ibias
.ends
