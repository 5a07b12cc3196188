LAOTA power-on with vdd, vdd33 and iref ramping together in 1 us, en tied to vdd

.include ../spice/laota_ota.spice

* SUPPLIES AND REFERENCE
* Every source starts at 1 us and is up at 2 us. This is also what ngspice does in its fallback
* transient operating point, where the bias loop once oscillated.
Vdd vdd 0 PWL(0 0 1u 0 2u {vdd})
Vss vss 0 0
Vdd33 vdd33 0 PWL(0 0 1u 0 2u {vdd33})
Vbias bias_supply 0 PWL(0 0 1u 0 2u {vdd})
Iref bias_supply iref PWL(0 0 1u 0 2u 1u)
Rref bias_supply iref 100Meg
Ren vdd en 1k

* INPUTS
Einp src_p 0 vdd 0 0.5
Einn src_n 0 vdd 0 0.5
Rsp src_p in_p 10k
Rsn src_n in_n 10k

* LOAD
Clp out_p vss 5p
Cln out_n vss 5p

* AMPLIFIER
xrnet vss in_p in_n sum_p sum_n out_p out_n laota_rnet
xota vdd vss vdd33 en iref sum_p sum_n out_p out_n out_p out_n vsw vsp well well well well laota_ota
Vpair vsw vsp 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(well) v(vdd) i(vpair) i(vdd) i(vdd33) v(xota.en33)
tran 10n 40u 0 20n
let pair = i(vpair)
let well_rel = v(well) - v(vdd)
let rail = v(vdd)
let idd = -i(vdd)
let idd33 = -i(vdd33)
let en33 = v(xota.en33)
wrdata fastramp.dat pair well_rel rail idd idd33 en33
.endc

.end
