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

* WELL FORCED
* A third error amplifier at the nominal replica current, on the second bias, with its output held
* by a source and its clamp outputs read apart.
Irf vdd rf 2u
Vforce force vdd 0
xeaf vdd vss vdd33 rf bn2 en2_33 force force_hi force_lo laota_ea
Vhi force force_hi 0
Vlo force_lo force 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cm) v(well) v(vdd) i(vpair) v(well2)
save v(force) i(vhi) i(vlo)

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
* Each clamp from its own end. Between the clamps only the output resistances of the copy and
* the sink hold well2, and Newton's method stalls there.
dc ird 0 1u 0.25u
let well_rel = v(well2) - v(vdd)
wrdata clamps_levels_low.dat well_rel
dc ird 8u 3u -0.25u
let well_rel = v(well2) - v(vdd)
wrdata clamps_levels_high.dat well_rel

* CLAMP CURRENTS
* Positive currents flow from the well into clamp_hi and from clamp_lo into the well.
dc vforce -0.45 0.55 1m
let well_rel = v(force) - v(vdd)
let upper = i(vhi)
let lower = i(vlo)
wrdata clamps_forced.dat well_rel upper lower

* WAKE-UP
* The well held 1 us, then ramped through one knee at 1 V/us or 0.2 V/us.
alter @vforce[pwl] = [ 0 0.2 1u 0.2 1.35u 0.55 ]
tran 1n 1.6u
let well_rel = v(force) - v(vdd)
let current = i(vhi)
wrdata clamps_ramp_upper_fast.dat well_rel current
alter @vforce[pwl] = [ 0 0.2 1u 0.2 2.75u 0.55 ]
tran 1n 3u
let well_rel = v(force) - v(vdd)
let current = i(vhi)
wrdata clamps_ramp_upper_slow.dat well_rel current
alter @vforce[pwl] = [ 0 -0.1 1u -0.1 1.35u -0.45 ]
tran 1n 1.6u
let well_rel = v(force) - v(vdd)
let current = i(vlo)
wrdata clamps_ramp_lower_fast.dat well_rel current
alter @vforce[pwl] = [ 0 -0.1 1u -0.1 2.75u -0.45 ]
tran 1n 3u
let well_rel = v(force) - v(vdd)
let current = i(vlo)
wrdata clamps_ramp_lower_slow.dat well_rel current
.endc

.end
