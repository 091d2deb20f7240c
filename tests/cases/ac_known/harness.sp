* linear stand-in for the amplifier behind a series DC block: input of
* {rin} ohm in parallel with {cin}, outp = {gainp} v(pad) and
* outn = {gainn} v(pad) behind a pole at {fpole}
.param fpole=2.5g cblock=5p rin=75 cin=0.5p
Rsrc src board 50
Cblock board pad {cblock}
Rin pad 0 {rin}
Cin pad 0 {cin}
Iref 0 irefx 50u
Viref irefx ibias 0
Rbias ibias 0 1k
Ep outp 0 pad 0 {gainp}
En outx 0 pad 0 {gainn}
Rpole outx outn 1k
Cpole outn 0 {1/(2*3.14159265358979*1k*fpole)}
Rvdd vdd 0 1k
Rrefon refon 0 1k
