LAOTA well clamps with the input common mode driven beyond its range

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
Vcm cm 0 {vdd/2}
Rsp cm in_p 10k
Rsn cm in_n 10k

* LOAD
Clp out_p vss 5p
Cln out_n vss 5p

* AMPLIFIER
* Vpair reads the main pair's current from the power switch into its sources.
xrnet vss in_p in_n sum_p sum_n out_p out_n laota_rnet
xota vdd vss vdd33 en iref sum_p sum_n out_p out_n out_p out_n vsw vsp well well well well laota_ota
Vpair vsw vsp 0

* ERROR AMPLIFIER ALONE
* A second bias and error amplifier with the replica current forced by Ird. At 0 A the copy is
* off and the sink's whole current pulls the well onto the lower clamp. At 8 uA, four times the
* nominal replica current, the copy pushes about 1.5 uA into the upper clamp.
Iref2 bias_supply iref2 1u
Rref2 bias_supply iref2 100Meg
xbias2 vdd vss vdd33 en iref2 bn2 en2_i enb2 en2_33 vsw2 laota_bias
Ird vdd rd2 0
xea2 vdd vss vdd33 rd2 bn2 en2_33 well2 well2 well2 laota_ea

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cm) v(well) v(vdd) i(vpair) v(well2)

* SWEEP
* The clamps alone hold the well at both ends, 0.40 and 0.60 VDD at the inputs. Each half starts
* from VDD/2, because an operating point taken first at 0.40 VDD can settle with the bias-ok
* detector off and the amplifier disabled.
let cm_mid = 0.50 * supply
let cm_lo = 0.40 * supply
let cm_hi = 0.60 * supply
let cm_step = 0.005 * supply
let cm_down = -cm_step
dc vcm $&cm_mid $&cm_lo $&cm_down
let in_cm = v(cm)
let pair = i(vpair)
let well_rel = v(well) - v(vdd)
let rail = v(vdd)
wrdata clamps_down.dat in_cm pair well_rel rail
dc vcm $&cm_mid $&cm_hi $&cm_step
let in_cm = v(cm)
let pair = i(vpair)
let well_rel = v(well) - v(vdd)
let rail = v(vdd)
wrdata clamps_up.dat in_cm pair well_rel rail

* CLAMP LEVELS
dc ird 0 8u 0.25u
let well_rel = v(well2) - v(vdd)
wrdata clamps_levels.dat well_rel
.endc

.end
