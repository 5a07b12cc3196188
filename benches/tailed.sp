Long-tailed pMOS pair of LAOTA's pair size on an 8 uA tail, pair current at the operating point

.include ../build/cells/laota_load.spice

.csparam supply={vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* TAIL BIAS
* A 1:1 pMOS mirror from a diode fed with 8 uA, both devices L = 2 um for output resistance.
Itail bias vss 8u
XMd bias bias vdd vdd sg13_lv_pmos w=16u l=2u ng=2 m=1
XMt tail bias vdd vdd sg13_lv_pmos w=16u l=2u ng=2 m=1

* INPUT PAIR
* Each side is four 1.96/5.6 um units, as M1a and M1b. The n-well is tied to the pair's own
* sources, as a pair with a well of its own is drawn, so the threshold does not rise with the
* body effect as the tail node falls and the tailed pair gets its best headroom.
Vcm cm 0 {vdd/2}
XM1a drain_a cm tail tail sg13_lv_pmos w=7.84u l=5.6u ng=4 m=1
XM1b drain_b cm tail tail sg13_lv_pmos w=7.84u l=5.6u ng=4 m=1
Vida drain_a d1a 0
Vidb drain_b d1b 0

* STAGE 1 LOAD
xload vss d1a d1b laota_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(cm) v(tail) v(bias) i(vida) i(vidb)

op
let i_a_ua = i(vida) * 1e6
let i_b_ua = i(vidb) * 1e6
echo "i_a_ua = $&i_a_ua"
echo "i_b_ua = $&i_b_ua"

let rail = v(vdd)
let gate_cm = v(cm)
let tail_node = v(tail)
let i_a = i(vida)
let i_b = i(vidb)
wrdata tailed.dat rail gate_cm tail_node i_a i_b
.endc

.end
