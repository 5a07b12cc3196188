LAOTA model parameters: the closed loop, the input stage on a driven well, the clamps and the gain network

.include ../spice/laota_ota.spice

.csparam supply={vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd33 vdd33 0 {vdd33}

* REFERENCE AND ENABLE
* en is high for every analysis up to the power-down point, and rises at 2 us in the transient.
Vbias bias_supply 0 {vdd}
Iref bias_supply iref 1u
Rref bias_supply iref 100Meg
Ven en_drive 0 dc {vdd} PWL(0 0 2u 0 2.01u {vdd})
Ren en_drive en 1k

* INPUTS
* Vdif sets in_p's source above the common mode, Edif in_n's the same distance below.
Vcm cm 0 {vdd/2}
Vdif src_p cm dc 0 ac 0.5
Edif src_n cm src_p cm -1
Rsp src_p in_p 10k
Rsn src_n in_n 10k

* LOAD
Clp out_p vss 5p
Cln out_n vss 5p

* AMPLIFIER
xrnet vss in_p in_n sum_p sum_n out_p out_n laota_rnet
xota vdd vss vdd33 en iref sum_p sum_n out_p out_n out_p out_n vsw vsp well well well well laota_ota
Vpair vsw vsp 0

* INPUT STAGE ON A DRIVEN WELL
* Bias, pair and load with the well from Vwell and the gates through 10 kOhm, as in the
* common-mode bench: the well that holds the nominal current at each gate common mode.
Iref2 bias_supply iref2 1u
Rref2 bias_supply iref2 100Meg
Vcm2 cm2 0 {vdd/2}
Rgp2 cm2 gate2_p 10k
Rgn2 cm2 gate2_n 10k
xbias2 vdd vss vdd33 en2 iref2 bn2 en2_i enb2 en2_33 vsw2 laota_bias
Ven2 en2 0 {vdd}
Vpair2 vsw2 vsp2 0
xpair2 vdd vsp2 enb2 gate2_p gate2_n gate2_p gate2_n d2a d2b rd2 well2 vss laota_pair
* The error amplifier's output and clamps sit on the driven well, as in the assembly; left
* loose they close a loop of their own that no operating point solves.
xea2 vdd vss vdd33 rd2 bn2 en2_33 well2 well2 well2 laota_ea
xload2 vss d2a d2b laota_load
Vwell well2 vdd 0

* ERROR AMPLIFIER ALONE
* The replica current forced by Ird: at 0 A the well sits on the lower clamp, at 8 uA on the upper.
Iref3 bias_supply iref3 1u
Rref3 bias_supply iref3 100Meg
xbias3 vdd vss vdd33 en3 iref3 bn3 en3_i enb3 en3_33 vsw3 laota_bias
Ven3 en3 0 {vdd}
Ird vdd rd3 0
xea3 vdd vss vdd33 rd3 bn3 en3_33 well3 well3 well3 laota_ea

* GAIN NETWORK ALONE
* Every pin is held by a source, so the summing node's source reads one resistor in each copy.
Vrin rin 0 1
Vrsum4 rsum4 0 0
xrnet4 vss rin 0 0 rsum4 0 0 laota_rnet
Vrout rout 0 1
Vrsum5 rsum5 0 0
xrnet5 vss 0 0 0 rsum5 rout 0 laota_rnet

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(sum_p) v(sum_n) v(well) v(vdd) v(en) i(vpair) v(src_p) v(src_n)
save v(cm2) v(well2) i(vpair2) v(well3) i(vrsum4) i(vrsum5) v(cm)

* SWEEP LIMITS
* Set before the first analysis, so that they stay in the constant plot.
let cm_mid = 0.50 * supply
let cm_lo = 0.30 * supply
let cm_hi = 0.70 * supply
let cm_step = 0.005 * supply
let cm_down = -cm_step
let gate_lo = 0.47 * supply
let gate_hi = 0.5301 * supply
let gate_step = 0.03 * supply

* GAIN NETWORK
op
let ri = 1 / i(vrsum4)
let rf = 1 / i(vrsum5)
wrdata model_rnet.dat ri rf

* OPERATING POINT
op
let gate_cm = (v(sum_p) + v(sum_n)) / 2
let out_cm = (v(out_p) + v(out_n)) / 2
let out_d = v(out_p) - v(out_n)
let well_rel = v(well) - v(vdd)
let pair = i(vpair)
let rail = v(vdd)
wrdata model_op.dat gate_cm out_cm out_d well_rel pair rail

* RESPONSE
ac dec 50 10 100Meg
let vod = v(out_p) - v(out_n)
let gain_re = real(vod)
let gain_im = imag(vod)
wrdata model_ac.dat gain_re gain_im

* DIFFERENTIAL SWEEP
* 0.4 V at each source drives the outputs well past their swing.
dc vdif -0.4 0.4 0.01
let in_d = v(src_p) - v(src_n)
let out_p_v = v(out_p)
let out_n_v = v(out_n)
let rail = v(vdd)
wrdata model_dif.dat in_d out_p_v out_n_v rail

* COMMON-MODE SWEEP
* From 0.30 to 0.70 VDD at the sources, where the well sits on its clamps. Each half starts at
* VDD/2, because an operating point taken first at an end can settle with the amplifier disabled.
dc vcm $&cm_mid $&cm_lo $&cm_down
let in_cm = v(cm)
let gate_cm = (v(sum_p) + v(sum_n)) / 2
let out_cm = (v(out_p) + v(out_n)) / 2
let well_rel = v(well) - v(vdd)
let pair = i(vpair)
let rail = v(vdd)
wrdata model_cm_down.dat in_cm gate_cm out_cm well_rel pair rail
dc vcm $&cm_mid $&cm_hi $&cm_step
let in_cm = v(cm)
let gate_cm = (v(sum_p) + v(sum_n)) / 2
let out_cm = (v(out_p) + v(out_n)) / 2
let well_rel = v(well) - v(vdd)
let pair = i(vpair)
let rail = v(vdd)
wrdata model_cm_up.dat in_cm gate_cm out_cm well_rel pair rail

* WELL NEEDED
dc vwell -0.6 1.2 0.005 vcm2 $&gate_lo $&gate_hi $&gate_step
let gate_cm = v(cm2)
let pair = i(vpair2)
let well_rel = v(well2) - v(vdd)
let rail = v(vdd)
wrdata model_need.dat gate_cm pair well_rel rail

* CLAMP LEVELS
dc ird 0 8u 0.25u
let well_rel = v(well3) - v(vdd)
wrdata model_clamps.dat well_rel

* POWER-DOWN
* en low with 50 mV across the sources.
alter @ven[dc] = 0
alter @vdif[dc] = 0.025
op
let in_cm = (v(src_p) + v(src_n)) / 2
let in_d = v(src_p) - v(src_n)
let out_cm = (v(out_p) + v(out_n)) / 2
let out_d = v(out_p) - v(out_n)
let pair = i(vpair)
wrdata model_pd.dat in_cm in_d out_cm out_d pair
alter @vdif[dc] = 0

* START-UP
* en stays low for the transient's operating point, which takes the dc value.
tran 10n 30u 0 10n
let pair = i(vpair)
let enable = v(en)
let rail = v(vdd)
wrdata model_startup.dat pair enable rail
.endc

.end
