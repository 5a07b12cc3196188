LAOTA power-down with en low throughout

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
Ven en_drive 0 DC 0
Ren en_drive en 1k

* INPUT
Vsigp sig_p 0 DC {vdd/2}
Vsign sig_n 0 DC {vdd/2}
Rsp sig_p in_p 10k
Rsn sig_n in_n 10k

* LOAD
Clp out_p vss 5p
Cln out_n vss 5p

xdut vdd vss vdd33 en iref in_p in_n out_p out_n laota

.control
set num_threads=1
save v(out_p) v(out_n) v(xdut.well) v(vdd) i(vdd) i(vdd33)
tran 0.2u 200u 0 1u
let well = v(xdut.well) - v(vdd)
let idd = -i(vdd)
let idd33 = -i(vdd33)
let out_p = v(out_p)
let out_n = v(out_n)
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat well idd idd33 out_p out_n
.endc

.end
