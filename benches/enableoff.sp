LAOTA falling enable and a quick re-enable: well excursions

.include ../spice/laota_ota.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd33 vdd33 0 {vdd33}

* REFERENCE AND ENABLE
* After start-up and 10 us off, en comes back 30 ns, 150 ns and 2 us after a falling edge, while
* the well, the bias line and the outputs are still moving. Then one pulse falls 1 us into a
* start-up, and the last rise starts from rest. Every edge takes 10 ns.
Vbias bias_supply 0 {vdd}
Iref bias_supply iref 1u
Rref bias_supply iref 100Meg
Ven en_drive 0 PWL(0 0 1u 0 1.01u {vdd} 20u {vdd} 20.01u 0 30u 0 30.01u {vdd}
+ 50u {vdd} 50.01u 0 50.03u 0 50.04u {vdd} 70u {vdd} 70.01u 0 70.15u 0 70.16u {vdd}
+ 90u {vdd} 90.01u 0 92u 0 92.01u {vdd} 110u {vdd} 110.01u 0 112u 0 112.01u {vdd}
+ 113u {vdd} 113.01u 0 120u 0 120.01u {vdd})
Ren en_drive en 1k

* INPUTS
Vinp src_p 0 {vdd/2}
Vinn src_n 0 {vdd/2}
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
save v(en) v(well) v(vdd) i(vpair)
tran 10n 140u 0 20n
let pair = i(vpair)
let well_rel = v(well) - v(vdd)
let enable = v(en)
let rail = v(vdd)
wrdata enableoff.dat pair well_rel enable rail
.endc

.end
