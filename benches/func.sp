Cowbalo func: power-up from zero supply and reference, then a 1 GHz tone
.include harness.sp

* IDLE WINDOW
* The bias, with the boost loop's couplings and the board DC block, takes
* about 1 us to settle within 1 %, so power is read from 1.0 to 1.2 us and
* the tone starts where the window ends. powerup.py reads the window from
* func_window.txt.
.param idle_from=1.0u idle_to=1.2u
.csparam idle_from={idle_from}
.csparam idle_to={idle_to}

* SUPPLY AND REFERENCE RAMPS
Vdd vdd 0 pwl(0 0 0.5u {vdd})
Vrefon refon 0 pwl(0 0 0.5u 1)

* TONE
* 6.325 mV EMF behind 50 ohm is -40 dBm available.
Vsrc src 0 dc 0 sin(0 6.325m 1g {idle_to})

.control
let stop = idle_to + 60n
tran 10p $&stop 0 10p
echo $&idle_from $&idle_to > func_window.txt
set wr_singlescale
set wr_vecnames
wrdata func.dat v(vdd) i(vdd) v(pad) v(outp) v(outn)
.endc
.end
