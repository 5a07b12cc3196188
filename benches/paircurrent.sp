LAOTA main pair current per device at the operating point, input common mode at VDD/2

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(sum_p) v(sum_n) v(well) i(vpair)

op

* The extracted pair's devices are renumbered, so each main device is read as the load nMOS that
* its drain feeds (M1a into M2a, M1b into M2b). The load's 3.3 MOhm resistors to cmid carry
* picoamperes at zero differential input. post_paircurrent.py checks the two readings against
* the pair's total from Vpair.
let i_a = @n.xota.xload.xm2a.nsg13_lv_nmos[ids]
let i_b = @n.xota.xload.xm2b.nsg13_lv_nmos[ids]
let i_a_ua = i_a * 1e6
let i_b_ua = i_b * 1e6
echo "i_a_ua = $&i_a_ua"
echo "i_b_ua = $&i_b_ua"

let rail = v(vdd)
let gate_cm = (v(sum_p) + v(sum_n)) / 2
let well_rel = v(well) - v(vdd)
let pair = i(vpair)
wrdata paircurrent.dat rail gate_cm well_rel pair i_a i_b
.endc

.end
