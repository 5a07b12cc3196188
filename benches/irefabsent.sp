LAOTA enable with iref absent

.include ../spice/laota_ota.spice
.include ../spice/laota.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd33 vdd33 0 {vdd33}

* REFERENCE AND ENABLE
* The reference source is absent: 0 A with its output resistance left in place.
Vbias bias_supply 0 {vdd}
Iref bias_supply iref 0
Rref bias_supply iref 100Meg
Ven en_drive 0 PWL(0 0 10n {vdd})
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
save v(xdut.well) v(vdd) i(vdd) i(vdd33)
tran 0.1u 60u 0 0.2u
let well = v(xdut.well) - v(vdd)
let idd = -i(vdd)
let idd33 = -i(vdd33)
set wr_singlescale
set wr_vecnames
wrdata irefabsent.dat well idd idd33
.endc

.end
