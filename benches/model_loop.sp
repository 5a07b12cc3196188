LAOTA model parameters: the signal loop by double injection at the pair's gates

.include ../spice/laota_ota.spice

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
Vinp src_p 0 {vdd/2}
Vinn src_n 0 {vdd/2}
Rsp src_p in_p 10k
Rsn src_n in_n 10k

* LOAD
Clp out_p vss 5p
Cln out_n vss 5p

* AMPLIFIER
* The network's summing nodes are fb_p and fb_n, the amplifier's input pins sum_p and sum_n.
xrnet vss in_p in_n fb_p fb_n out_p out_n laota_rnet
xota vdd vss vdd33 en iref sum_p sum_n out_p out_n out_p out_n vsw vsw well well well well laota_ota

* PROBES
* The break is driven in antiphase on both sides. Vret* reads the current leaving the return side,
* Vinj* injects the voltage, Iinj* the current.
Vretp fb_p brk_p 0
Vinjp sum_p brk_p dc 0 ac 0
Iinjp 0 brk_p dc 0 ac 0
Vretn fb_n brk_n 0
Vinjn sum_n brk_n dc 0 ac 0
Iinjn 0 brk_n dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fb_p) v(fb_n) v(sum_p) v(sum_n) i(vretp) i(vretn) i(vinjp) i(vinjn)

op
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 180
ac dec 40 0.1 1g
wrdata model_sig_v.dat v(fb_p) v(fb_n) v(sum_p) v(sum_n)
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
alter @iinjn[acphase] = 180
ac dec 40 0.1 1g
wrdata model_sig_i.dat i(vretp) i(vretn) i(vinjp) i(vinjn)
.endc

.end
