* cowbalo_lna, extracted stand-in with wire capacitors written as Magic does and
* in other forms. Over the C lines of cowbalo_lna:
*   outp = 10 + 2 + 3               = 15 fF
*   outn = 2 + 4 + 1                =  7 fF
*   csd  = 3 + 7.5 + 1.5            = 12 fF
*   rfin = 5 + 1.5                  = 6.5 fF
* so out_mismatch_pct = 100 * 8 / 7. The capacitors of the other cell, the
* commented ones and those of other nets must not count.
.subckt pad_cell outp outn rfin csd
C9 outp outn 1p
C10 rfin csd 1p
.ends pad_cell
.subckt cowbalo_lna vdd vss rfin outp outn ibias
X0 outp cgg rfin vss sg13_lv_nmos w=5u l=0.13u pre_layout=0
X1 vss vss vss rppd l=1u w=2u
Cw0 outp vss 1e-14
Cw1 outp outn 2e-15
Cw2 csd outp 3.0e-15
Cw3 outn vss 4fF
* Cw4 outp vss 1p
Cw5 rfin vss 0.005p
Cw6 csd vdd 7.5e-15
Cw7 rfin csd
+ 1.5f
Cw8 vdd vss 1p
Cw9 OUTN vss 1f $ a comment after the value
Rw0 outp outn 1k
X2 csd cgg cap_cmim l=25u w=25u
.ends cowbalo_lna
Cw10 outp vss 1p
