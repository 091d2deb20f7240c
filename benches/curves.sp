Cowbalo curves: gain, S11, balance and noise figure from 0.1 to 5 GHz for the datasheet
.include harness.sp

Vdd vdd 0 {vdd}
Vrefon refon 0 1
Vsrc src 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* SMALL-SIGNAL CURVES
* The 10 MHz grid holds 1 GHz and both band edges, as the ac bench does.
ac lin 491 0.1g 5g
let gain_db = db((v(outp) - v(outn))/v(pad))
let s11_db = db(2*v(board)/v(src) - 1)
let imbalance_db = db(v(outp)/v(outn))
let phase_error_deg = 180 - abs(ph(v(outp)/v(outn)))*180/pi
wrdata curves_ac.txt gain_db s11_db imbalance_db phase_error_deg
meas ac gain_1ghz_db find gain_db at=1g
meas ac gain_band_db min gain_db from=0.4g to=2.5g
meas ac s11_band_db max s11_db from=0.4g to=2.5g

* NOISE
* The source resistor is noiseless, so inoise_spectrum is the circuit's own
* noise referred to the 1 V EMF. KLU must stay off in this deck.
noise v(outp,outn) vsrc lin 141 0.2g 3g
setplot noise1
wrdata curves_noise.txt inoise_spectrum

* meas does not work on noise plots, so the 1 GHz figure has a run of its own.
noise v(outp,outn) vsrc lin 1 1g 1g 1
setplot noise3
let nf_1ghz_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_1ghz_db
.endc
.end
