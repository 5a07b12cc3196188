LAOTA start-up from power-down: pair current settling and idle supply currents

.include ../spice/laota_ota.spice

* SUPPLIES
* The reference has its own supply, so that Vdd and Vdd33 carry only the amplifier's currents.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd33 vdd33 0 {vdd33}

* REFERENCE AND ENABLE
* en is low from the operating point to 5 us, then rises in 10 ns. The dc value is only for the
* operating point taken after the transient.
Vbias bias_supply 0 {vdd}
Iref bias_supply iref 1u
Rref bias_supply iref 100Meg
Ven en_drive 0 dc {vdd} PWL(0 0 5u 0 5.01u {vdd})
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

* BIAS CELL ALONE
* A second bias cell on supplies, reference and enable of its own gives the bias cell's share of
* idd33. Its outputs drive only gates in the amplifier, so it draws alone what the amplifier's own
* bias cell draws.
Vddb vddb 0 {vdd}
Vdd33b vdd33b 0 {vdd33}
Irefb bias_supply irefb 1u
Rrefb bias_supply irefb 100Meg
Venb enb_drive 0 dc {vdd} PWL(0 0 5u 0 5.01u {vdd})
Renb enb_drive enb 1k
xbiasb vddb vss vdd33b enb irefb bnb enb_i enbb en33b vswb laota_bias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(well) v(vdd) i(vpair) i(vdd) i(vdd33) i(vdd33b)

* START-UP
* At ss, 0 C and 1.26 V a 20 ns step limit stops the run at the enable edge (timestep too small at
* iref) while the pass device shares the reference diode's charge with the bias line. With 10 ns
* and with 1 ns the run completes with the same single dip of iref.
tran 10n 65u 0 10n
let pair = i(vpair)
let well_rel = v(well) - v(vdd)
let enable = v(en)
let rail = v(vdd)
let idd = -i(vdd)
let idd33 = -i(vdd33)
wrdata startup_tran.dat pair well_rel enable rail idd idd33

* OPERATING POINT WITH EN HIGH
op
let idd_op = -i(vdd)
let idd33_op = -i(vdd33)
let pair_op = i(vpair)
let idd33_bias_op = -i(vdd33b)
wrdata startup_op.dat idd_op idd33_op pair_op idd33_bias_op
.endc

.end
