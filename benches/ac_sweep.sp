* Sources and analysis of the ac benches, included after the harness.
Vdd vdd 0 {vdd}
Vrefon refon 0 1
Vsrc src 0 dc 0 ac 1

.control
op
let iref_ua = i(viref)*1e6
print iref_ua

* DC LEVELS OF THE PINS
let dc_rfin_v = v(pad)
let dc_outp_v = v(outp)
let dc_outn_v = v(outn)
let dc_ibias_v = v(ibias)
let supply_ma = -i(vdd)*1e3
print dc_rfin_v
print dc_outp_v
print dc_outn_v
print dc_ibias_v
print supply_ma

* SATURATED DEVICES
* Every MOS of cowbalo_lna is meant to be saturated. dc_margin.py reads both
* files, and finds these schematic devices by their nets once extracted.
echo xcg.xm1 xcg.xm3 xcs.xm2 xcs.xm4 xbias.xmref xbias.xmn1 xbias.xmy xbias.xmsk xbias.xmps xbias.xmpc xbias.xmpsh xbias.xmpa xbias.xmpcs xbias.xm1r xbias.xmtd xbias.xmfc xbias.xm4r xbias.xmfa xbias.xmr4 xbias.xmr2 > saturated.txt
show n : vds vdss > dcop.txt

* The linear sweep puts points exactly on both band edges.
ac lin 211 0.4g 2.5g

* FIGURES OVER THE BAND
* S11 is taken at the board node, behind the 50 ohm source with a 1 V EMF.
let vdiff = v(outp) - v(outn)
let gain = db(vdiff/v(pad))
let s11 = db(2*v(board)/v(src) - 1)
let imbalance = abs(db(v(outp)/v(outn)))
let phase_error = abs(180 - abs(cph(v(outp)/v(outn))*180/pi))
meas ac gain_db min gain from=0.4g to=2.5g
meas ac gain_peak_db max gain from=0.4g to=2.5g
meas ac gain_1ghz_db find gain at=1g
meas ac s11_db max s11 from=0.4g to=2.5g
meas ac imbalance_db max imbalance from=0.4g to=2.5g
meas ac phase_error_deg max phase_error from=0.4g to=2.5g
.endc
