LAOTA operating point from zero with en high

.include ../spice/laota_ota.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd33 vdd33 0 {vdd33}

* REFERENCE AND ENABLE
* No .nodeset and no .ic: the operating point starts from zero with en already high.
Vbias bias_supply 0 {vdd}
Iref bias_supply iref 1u
Rref bias_supply iref 100Meg
Ven en_drive 0 {vdd}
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
* Vpair reads the main pair's current from the power switch into its sources.
xrnet vss in_p in_n sum_p sum_n out_p out_n laota_rnet
xota vdd vss vdd33 en iref sum_p sum_n out_p out_n out_p out_n vsw vsp well well well well laota_ota
Vpair vsw vsp 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rail = v(vdd)
let rail33 = v(vdd33)
let en33 = v(xota.en33)
let en_i = v(xota.en_i)
let bias_line = v(xota.bn)
let reference = v(iref)
let pair = i(vpair)
let well_rel = v(well) - v(vdd)
let idd = -i(vdd)
let idd33 = -i(vdd33)
wrdata opstart.dat rail rail33 en33 en_i bias_line reference pair well_rel idd idd33
.endc

.end
