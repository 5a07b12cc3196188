LAOTA pair common-mode current, well voltage and clamp currents over the input common mode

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
* Vpair reads the main pair's current from the power switch into its sources. Vclamphi and
* Vclamplo join each clamp's output to the well and read its current.
xrnet vss in_p in_n sum_p sum_n out_p out_n laota_rnet
xota vdd vss vdd33 en iref sum_p sum_n out_p out_n out_p out_n vsw vsp well well clamp_hi clamp_lo
+ laota_ota
Vpair vsw vsp 0
Vclamphi clamp_hi well 0
Vclamplo clamp_lo well 0

* WELL NEEDED
* The input stage alone (bias, pair and load) with its well driven from Vwell and its gates set
* through 10 kOhm. It shows the well that holds the nominal pair current at each gate common mode,
* also where the amplifier's own well sits on a clamp. Rrd2 stands in for the
* error amplifier's input diode, which carries the replica's current only: with the error
* amplifier there, its output on a bare return made the operating point at slow_cold fall back
* to a transient.
Iref2 bias_supply iref2 1u
Rref2 bias_supply iref2 100Meg
Vcm2 cm2 0 {vdd/2}
Rgp2 cm2 gate2_p 10k
Rgn2 cm2 gate2_n 10k
xbias2 vdd vss vdd33 en iref2 bn2 en2_i enb2 en2_33 vsw2 laota_bias
Vpair2 vsw2 vsp2 0
xpair2 vdd vsp2 enb2 gate2_p gate2_n gate2_p gate2_n d2a d2b rd2 well2 vss laota_pair
Rrd2 rd2 vss 200k
xload2 vss d2a d2b laota_load
Vwell well2 vdd 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in_p) v(in_n) v(sum_p) v(sum_n) v(well) v(vdd) i(vpair) i(vclamphi) i(vclamplo)
save v(out_p) v(out_n) v(cm2) v(well2) i(vpair2)

* Points at the input pins, over vdd
let in0463 = 0.4625
let in0500 = 0.5
let in0538 = 0.5375

* SWEEP
* The window is 0.4625 to 0.5375 VDD at in_p and in_n. The source sweep runs one step wider on
* each side, because the pins sit a few millivolts closer to VDD/2 than the sources.
let cm_lo = 0.455 * supply
let cm_hi = 0.5451 * supply
let cm_step = 0.0025 * supply
dc vcm $&cm_lo $&cm_hi $&cm_step

let in_cm = (v(in_p) + v(in_n)) / 2
let sum_cm = (v(sum_p) + v(sum_n)) / 2
let pair = i(vpair)
let well_rel = v(well) - v(vdd)
let rail = v(vdd)
let hi_sink = -i(vclamphi)
let lo_source = i(vclamplo)
wrdata cm_sweep.dat in_cm sum_cm pair well_rel rail hi_sink lo_source
let out_cm = (v(out_p) + v(out_n)) / 2
wrdata cm_out.dat in_cm out_cm rail

* WELL NEEDED
* The input stage alone over a grid of gate common modes. The post script takes the need at the
* gate common mode that the amplifier sets at each point. An operating point of the whole
* amplifier from zero at each point would not be needed for this, and at ss, 0 C and 1.26 V one
* at 0.5375 VDD found no solution.
let gate_lo = 0.45 * supply
let gate_hi = 0.5501 * supply
let gate_step = 0.01 * supply
dc vwell -0.6 1.2 0.01 vcm2 $&gate_lo $&gate_hi $&gate_step
let gate_cm = v(cm2)
let pair = i(vpair2)
let well_rel = v(well2) - v(vdd)
let rail = v(vdd)
wrdata cm_need.dat gate_cm pair well_rel rail
.endc

.end
