LAOTA closed-loop differential AC response

.include ../spice/laota_ota.spice
.include ../spice/laota.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd33 vdd33 0 {vdd33}

* REFERENCE AND ENABLE
Vbias bias_supply 0 {vdd}
Iref bias_supply iref 1u
Rref bias_supply iref 100Meg
Ven en_drive 0 DC {vdd}
Ren en_drive en 1k

* INPUT
Vsigp sig_p 0 DC {vdd/2} AC 0.5
Vsign sig_n 0 DC {vdd/2} AC 0.5 180
Rsp sig_p in_p 10k
Rsn sig_n in_n 10k

* LOAD
Clp out_p vss 5p
Cln out_n vss 5p

xdut vdd vss vdd33 en iref in_p in_n out_p out_n laota

.control
set num_threads=1
save v(out_p) v(out_n) v(xdut.well) v(vdd) i(vdd)

* OPERATING POINT
op
let op_well_v = v(xdut.well) - v(vdd)
let op_idd_ua = -i(vdd) * 1e6
let op_vocm_v = (v(out_p) + v(out_n)) / 2
echo "op_well_v = $&op_well_v"
echo "op_idd_ua = $&op_idd_ua"
echo "op_vocm_v = $&op_vocm_v"

* RESPONSE
ac dec 50 10 100Meg
let vod = v(out_p) - v(out_n)
let gain_re = real(vod)
let gain_im = imag(vod)
set wr_singlescale
set wr_vecnames
wrdata ac.dat gain_re gain_im
.endc

.end
