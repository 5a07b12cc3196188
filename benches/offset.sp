LAOTA input offset referred to in_p and in_n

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
Ven en_drive 0 DC {vdd}
Ren en_drive en 1k

* INPUT
* Zero input until 60 us, then +10 mV and -10 mV differential for 40 us each. The gain comes
* from those two steps, so the offset is referred by this sample's own gain.
Vsigp sig_p 0 PWL(0 {vdd/2} 60u {vdd/2} 61u {vdd/2+5m} 100u {vdd/2+5m} 101u {vdd/2-5m} 140u {vdd/2-5m})
Vsign sig_n 0 PWL(0 {vdd/2} 60u {vdd/2} 61u {vdd/2-5m} 100u {vdd/2-5m} 101u {vdd/2+5m} 140u {vdd/2+5m})
Rsp sig_p in_p 10k
Rsn sig_n in_n 10k

* LOAD
Clp out_p vss 5p
Cln out_n vss 5p

xdut vdd vss vdd33 en iref in_p in_n out_p out_n laota

.control
set num_threads=1
save v(out_p) v(out_n) v(sig_p) v(sig_n)

* The run starts from the operating point with en high and settles in a transient, because a
* failed op falls back to a transient of its own without saying so.
tran 0.1u 140u 0 0.5u
let vod = v(out_p) - v(out_n)
let vid = v(sig_p) - v(sig_n)
set wr_singlescale
set wr_vecnames
wrdata offset.dat vod vid
.endc

.end
