LAOTA vdd ramp with en tied high and vdd33 present

.include ../spice/laota_ota.spice

* With vdd at 0 V the well and much of the vdd side have no DC path, and the operating point found
* none without ngspice's transient fallback. A 1 TOhm shunt on every node (1 pA at 1 V) gives
* each node one, far below the well's nanoampere budget. The fallback stopped on a singular matrix
* under KLU, so this deck keeps the Sparse solver.
.options sparse rshunt=1e12

* SUPPLIES
* vdd ramps from 0 V to its corner value in 10 us, starting at 1 us. vdd33 is up throughout.
Vdd vdd 0 PWL(0 0 1u 0 11u {vdd})
Vss vss 0 0
Vdd33 vdd33 0 {vdd33}

* REFERENCE AND ENABLE
* The reference comes from a block that is already up, and en is tied to the rising vdd.
Vbias bias_supply 0 {vdd}
Iref bias_supply iref 1u
Rref bias_supply iref 100Meg
Ren vdd en 1k

* INPUTS
* The input common mode follows vdd, as it would from a divider on the same supply.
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
tran 10n 60u 0 20n
let pair = i(vpair)
let well_rel = v(well) - v(vdd)
let rail = v(vdd)
let idd = -i(vdd)
let idd33 = -i(vdd33)
let en33 = v(xota.en33)
wrdata vddramp.dat pair well_rel rail idd idd33 en33
.endc

.end
