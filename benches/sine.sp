LAOTA 1 kHz differential sine: signed gain and THD

.include ../spice/laota_ota.spice
.include ../spice/laota.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd33 vdd33 0 {vdd33}

* REFERENCE AND ENABLE
Vbias bias_supply 0 {vdd}
Iref bias_supply iref 1u
Rref bias_supply iref 100Meg
Ven en_drive 0 PWL(0 0 10n {vdd})
Ren en_drive en 1k

* INPUT
* The sine starts at 100 us, once the well loop has settled after the enable edge.
Vsigp sig_p 0 SIN({vdd/2} 50m 1k 100u)
Vsign sig_n 0 SIN({vdd/2} -50m 1k 100u)
Rsp sig_p in_p 10k
Rsn sig_n in_n 10k

* LOAD
Clp out_p vss 5p
Cln out_n vss 5p

xdut vdd vss vdd33 en iref in_p in_n out_p out_n laota

.control
set num_threads=1
save v(out_p) v(out_n) v(sig_p) v(sig_n)
tran 1u 3.1m 1.05m 1u

* LAST TWO PERIODS
let vod = v(out_p) - v(out_n)
let vid = v(sig_p) - v(sig_n)
set wr_singlescale
set wr_vecnames
wrdata sine.dat vod vid
.endc

.end
