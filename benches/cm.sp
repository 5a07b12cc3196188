LAOTA pair common-mode current and well voltage over the input common mode

.include ../spice/laota_ota.spice

.csparam supply={vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd33 vdd33 0 {vdd33}

* REFERENCE AND ENABLE
Vbias bias_supply 0 {vdd}
Iref bias_supply iref 1u
Rref bias_supply iref 100Meg
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* INPUTS
* Vcm is swept. Vinp and Vinn are each input's own source on top of it.
Vcm cm 0 {vdd/2}
Vinp src_p cm 0
Vinn src_n cm 0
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

* WELL NEEDED
* The input stage alone (bias, pair and load, with the well loop's amplifier left on a 1 GOhm
* return) with its well driven from Vwell and its gates set through 10 kOhm. It shows the well
* that holds the nominal pair current at each gate common mode, also where the amplifier's own
* well sits on a clamp.
Iref2 bias_supply iref2 1u
Rref2 bias_supply iref2 100Meg
Vcm2 cm2 0 {vdd/2}
Rgp2 cm2 gate2_p 10k
Rgn2 cm2 gate2_n 10k
xbias2 vdd vss vdd33 en iref2 bn2 en2_i enb2 en2_33 vsw2 laota_bias
Vpair2 vsw2 vsp2 0
xpair2 vdd vsp2 enb2 gate2_p gate2_n gate2_p gate2_n d2a d2b rd2 well2 vss laota_pair
xea2 vdd vss vdd33 rd2 bn2 en2_33 ea2 ea2 ea2 laota_ea
Rea2 ea2 vdd 1G
xload2 vss d2a d2b laota_load
Vwell well2 vdd 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sum_p) v(sum_n) v(well) v(vdd) i(vpair) v(cm2) v(well2) i(vpair2)
save v(out_p) v(out_n)

* SWEEP
* The summing nodes move by 0.8 of the input, so 0.45 to 0.55 VDD at the inputs covers
* 0.47 to 0.53 VDD at the pair's gates.
let cm_lo = 0.45 * supply
let cm_hi = 0.55 * supply
let cm_step = 0.0025 * supply
dc vcm $&cm_lo $&cm_hi $&cm_step

let sum_cm = (v(sum_p) + v(sum_n)) / 2
let pair = i(vpair)
let well_rel = v(well) - v(vdd)
let rail = v(vdd)
wrdata cm_sweep.dat sum_cm pair well_rel rail
let out_cm = (v(out_p) + v(out_n)) / 2
wrdata cm_out.dat sum_cm out_cm rail

* Well from VDD - 0.6 V to VDD + 1.2 V at gate common modes of 0.47, 0.50 and 0.53 VDD.
let gate_lo = 0.47 * supply
let gate_hi = 0.5301 * supply
let gate_step = 0.03 * supply
dc vwell -0.6 1.2 0.01 vcm2 $&gate_lo $&gate_hi $&gate_step
let gate_cm = v(cm2)
let pair = i(vpair2)
let well_rel = v(well2) - v(vdd)
let rail = v(vdd)
wrdata cm_need.dat gate_cm pair well_rel rail
.endc

.end
