Cowbalo twotone: IIP3 from two -25 dBm tones at 0.8 and 1.0 GHz
.include harness.sp

Vdd vdd 0 {vdd}
Vrefon refon 0 1

* TWO TONES
* 35.57 mV EMF behind 50 ohm is -25 dBm available per tone.
Vtone1 src1 0 dc 0 sin(0 35.57m 0.8g)
Vtone2 src src1 dc 0 sin(0 35.57m 1.0g)

* SATURATION PROBES
* One finger of M2 and one of M4 are copied outside the amplifier and driven
* with the nets' voltages through ideal buffers, so their vdss is the device's
* own without loading it. The extracted netlist renames the devices but keeps
* the nets. The finger sizes must follow cs_stage.
Eg2 probe_g2 0 xlna.xcs.g2 0 1
Ex2 probe_x2 0 xlna.xcs.x2 0 1
Eg4 probe_g4 0 xlna.xcs.g4 0 1
Ecsd probe_csd 0 xlna.csd 0 1
Xprobe2 probe_x2 probe_g2 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=1
Xprobe4 probe_csd probe_g4 probe_x2 0 sg13_lv_nmos w=1.72u l=0.13u ng=1

.control
save v(outp) v(outn) v(xlna.csd) v(xlna.xcs.x2) @n.xprobe2.nsg13_lv_nmos[vdss] @n.xprobe4.nsg13_lv_nmos[vdss]
* The bias nodes shift under the large signal and settle over about 250 ns,
* so only the last 50 ns are kept. twotone_iip3.py reads the last two 20 ns
* windows and gives no figure where their IM3 differs by more than 0.3 dB.
tran 2p 300n 250n 2p

* CASCODE HEADROOM
let margin_m2 = 1000*(v(xlna.xcs.x2) - @n.xprobe2.nsg13_lv_nmos[vdss])
let margin_m4 = 1000*(v(xlna.csd) - v(xlna.xcs.x2) - @n.xprobe4.nsg13_lv_nmos[vdss])
meas tran m2_least min margin_m2 from=260n to=300n
meas tran m4_least min margin_m4 from=260n to=300n
echo "m2_vds_margin_mv = $&m2_least"
echo "m4_vds_margin_mv = $&m4_least"

set wr_singlescale
set wr_vecnames
wrdata twotone.dat v(outp) v(outn)
.endc
.end
