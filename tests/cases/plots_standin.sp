* linear stand-in for the amplifier behind a series DC block: input of
* {rin} ohm in parallel with {cin}, outp = {gainp} v(pad) and
* outn = {gainn} v(pad) behind a pole at {fpole}. Only rin is noisy.
.param vdd=1.2 gainp=3.2 gainn=-2.6 fpole=2g cblock=5p rin=60 cin=0.4p
Rsrc src board 50 noisy=0
Cblock board pad {cblock}
Rin pad 0 {rin}
Cin pad 0 {cin}
Ep outp 0 pad 0 {gainp}
En outx 0 pad 0 {gainn}
Rpole outx outn 1k noisy=0
Cpole outn 0 {1/(2*3.14159265358979*1k*fpole)}
Rvdd vdd 0 1k noisy=0
Rrefon refon 0 1k noisy=0
