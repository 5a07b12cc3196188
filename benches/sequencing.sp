LAOTA supply sequencing with vdd33 held at 0 V and then ramped

.include ../spice/laota_ota.spice

* SUPPLIES
* vdd33 is driven to 0 V rather than left open, so a well that discharges into the dead rail shows
* up as current into this source.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd33 vdd33 0 PWL(0 0 20u 0 30u {vdd33})

* REFERENCE AND ENABLE
Vbias bias_supply 0 {vdd}
Iref bias_supply iref 1u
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

* AMPLIFIER
* The amplifier as laota joins it, with Vpair reading the main pair's current from the power
* switch into its sources.
xrnet vss in_p in_n sum_p sum_n out_p out_n laota_rnet
xota vdd vss vdd33 en iref sum_p sum_n out_p out_n out_p out_n vsw vsp well well well well laota_ota
Vpair vsw vsp 0

.control
set num_threads=1
save v(well) v(vdd) v(vdd33) i(vdd) i(vdd33) i(vpair)
tran 0.1u 70u 0 0.2u
let well = v(well) - v(vdd)
let rail33 = v(vdd33)
let idd = -i(vdd)
let i_vdd33 = i(vdd33)
let i_pair = i(vpair) / 2
set wr_singlescale
set wr_vecnames
wrdata sequencing.dat well rail33 idd i_vdd33 i_pair
.endc

.end
