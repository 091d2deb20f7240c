* level above the cells for the loop tests
* the deck supplies: node vdd, node src, node refon

* SOURCE
Rsrc src pad 50

* REFERENCE
Rref refon ibias 10k

* AMPLIFIER AND ITS LOAD
Xlna vdd 0 pad outp outn ibias cowbalo_lna
Xmix outp outn vdd 0 bbp bbn 0 0 mixer_quad
