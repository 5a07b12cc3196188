LAOTA input noise referred to in_p and in_n

.include ../spice/laota_ota.spice
.include ../spice/laota.spice

* KLU breaks .noise, so this deck keeps the Sparse solver.
.options sparse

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
* The source resistors are noiseless, so the figure is the amplifier's own.
Vsigp sig_p 0 DC {vdd/2} AC 0.5
Vsign sig_n 0 DC {vdd/2} AC 0.5 180
Rsp sig_p in_p 10k noisy=0
Rsn sig_n in_n 10k noisy=0

* LOAD
Clp out_p vss 5p
Cln out_n vss 5p

xdut vdd vss vdd33 en iref in_p in_n out_p out_n laota

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* GAIN
* Each stage's own gain from its node voltages at 10 kHz: stage 1 from the summing nodes to d1,
* stage 2 from d1 to the outputs. The later stages' noise enters the input divided by stage 1.
ac dec 20 100 1Meg
let vod = v(out_p) - v(out_n)
let gain_re = real(vod)
let gain_im = imag(vod)
wrdata noise_gain.dat gain_re gain_im
let stage1 = db((v(xdut.xota.d1a) - v(xdut.xota.d1b)) / (v(xdut.sum_p) - v(xdut.sum_n)))
let stage2 = db(vod / (v(xdut.xota.d1a) - v(xdut.xota.d1b)))
meas ac stage1_gain_db find stage1 at=10k
meas ac stage2_gain_db find stage2 at=10k

* OUTPUT NOISE
noise v(out_p, out_n) vsigp dec 20 100 1Meg
setplot noise1
wrdata noise_output.dat onoise_spectrum
.endc

.end
