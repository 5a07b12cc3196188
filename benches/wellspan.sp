LAOTA pair device alone: the well that holds 4 uA at each gate common mode

* Each size stands for one side of the main pair: source on vdd, gate at the common mode, drain
* into a diode of the load's size (M2), body on the swept well. The drawn device is l560_w0784_n4, the first cut's
* l280_w0448_n4.

.csparam supply={vdd}

.subckt side drain load gate well vdd w=1u l=1u ng=1
XMp drain gate vdd well sg13_lv_pmos w={w} l={l} ng={ng} m=1
XMn load load 0 0 sg13_lv_nmos w=2.8u l=5.6u ng=1 m=1
.ends side

Vdd vdd 0 {vdd}
Vg gate 0 {vdd/2}
Vwell well vdd 0
Btemp temp 0 V=temper

* SIZES
* L = 0.13 um
Xl013_w0015_n1 dl013_w0015_n1 kl013_w0015_n1 gate well vdd side w=0.15u l=0.13u ng=1
Vl013_w0015_n1 dl013_w0015_n1 kl013_w0015_n1 0
Xl013_w0030_n1 dl013_w0030_n1 kl013_w0030_n1 gate well vdd side w=0.3u l=0.13u ng=1
Vl013_w0030_n1 dl013_w0030_n1 kl013_w0030_n1 0
Xl013_w0060_n1 dl013_w0060_n1 kl013_w0060_n1 gate well vdd side w=0.6u l=0.13u ng=1
Vl013_w0060_n1 dl013_w0060_n1 kl013_w0060_n1 0
Xl013_w0120_n1 dl013_w0120_n1 kl013_w0120_n1 gate well vdd side w=1.2u l=0.13u ng=1
Vl013_w0120_n1 dl013_w0120_n1 kl013_w0120_n1 0

* L = 0.5 um
Xl050_w0020_n1 dl050_w0020_n1 kl050_w0020_n1 gate well vdd side w=0.2u l=0.5u ng=1
Vl050_w0020_n1 dl050_w0020_n1 kl050_w0020_n1 0
Xl050_w0040_n1 dl050_w0040_n1 kl050_w0040_n1 gate well vdd side w=0.4u l=0.5u ng=1
Vl050_w0040_n1 dl050_w0040_n1 kl050_w0040_n1 0
Xl050_w0080_n1 dl050_w0080_n1 kl050_w0080_n1 gate well vdd side w=0.8u l=0.5u ng=1
Vl050_w0080_n1 dl050_w0080_n1 kl050_w0080_n1 0
Xl050_w0160_n1 dl050_w0160_n1 kl050_w0160_n1 gate well vdd side w=1.6u l=0.5u ng=1
Vl050_w0160_n1 dl050_w0160_n1 kl050_w0160_n1 0
Xl050_w0320_n1 dl050_w0320_n1 kl050_w0320_n1 gate well vdd side w=3.2u l=0.5u ng=1
Vl050_w0320_n1 dl050_w0320_n1 kl050_w0320_n1 0

* L = 1.0 um
Xl100_w0040_n1 dl100_w0040_n1 kl100_w0040_n1 gate well vdd side w=0.4u l=1.0u ng=1
Vl100_w0040_n1 dl100_w0040_n1 kl100_w0040_n1 0
Xl100_w0080_n1 dl100_w0080_n1 kl100_w0080_n1 gate well vdd side w=0.8u l=1.0u ng=1
Vl100_w0080_n1 dl100_w0080_n1 kl100_w0080_n1 0
Xl100_w0160_n1 dl100_w0160_n1 kl100_w0160_n1 gate well vdd side w=1.6u l=1.0u ng=1
Vl100_w0160_n1 dl100_w0160_n1 kl100_w0160_n1 0
Xl100_w0320_n1 dl100_w0320_n1 kl100_w0320_n1 gate well vdd side w=3.2u l=1.0u ng=1
Vl100_w0320_n1 dl100_w0320_n1 kl100_w0320_n1 0
Xl100_w0640_n1 dl100_w0640_n1 kl100_w0640_n1 gate well vdd side w=6.4u l=1.0u ng=1
Vl100_w0640_n1 dl100_w0640_n1 kl100_w0640_n1 0

* L = 2.8 um
Xl280_w0112_n1 dl280_w0112_n1 kl280_w0112_n1 gate well vdd side w=1.12u l=2.8u ng=1
Vl280_w0112_n1 dl280_w0112_n1 kl280_w0112_n1 0
Xl280_w0224_n1 dl280_w0224_n1 kl280_w0224_n1 gate well vdd side w=2.24u l=2.8u ng=1
Vl280_w0224_n1 dl280_w0224_n1 kl280_w0224_n1 0
Xl280_w0336_n1 dl280_w0336_n1 kl280_w0336_n1 gate well vdd side w=3.36u l=2.8u ng=1
Vl280_w0336_n1 dl280_w0336_n1 kl280_w0336_n1 0
Xl280_w0448_n1 dl280_w0448_n1 kl280_w0448_n1 gate well vdd side w=4.48u l=2.8u ng=1
Vl280_w0448_n1 dl280_w0448_n1 kl280_w0448_n1 0
Xl280_w0672_n1 dl280_w0672_n1 kl280_w0672_n1 gate well vdd side w=6.72u l=2.8u ng=1
Vl280_w0672_n1 dl280_w0672_n1 kl280_w0672_n1 0
Xl280_w0896_n1 dl280_w0896_n1 kl280_w0896_n1 gate well vdd side w=8.96u l=2.8u ng=1
Vl280_w0896_n1 dl280_w0896_n1 kl280_w0896_n1 0

* L = 2.8 um in four fingers, as drawn
Xl280_w0280_n4 dl280_w0280_n4 kl280_w0280_n4 gate well vdd side w=2.8u l=2.8u ng=4
Vl280_w0280_n4 dl280_w0280_n4 kl280_w0280_n4 0
Xl280_w0336_n4 dl280_w0336_n4 kl280_w0336_n4 gate well vdd side w=3.36u l=2.8u ng=4
Vl280_w0336_n4 dl280_w0336_n4 kl280_w0336_n4 0
Xl280_w0392_n4 dl280_w0392_n4 kl280_w0392_n4 gate well vdd side w=3.92u l=2.8u ng=4
Vl280_w0392_n4 dl280_w0392_n4 kl280_w0392_n4 0
Xl280_w0448_n4 dl280_w0448_n4 kl280_w0448_n4 gate well vdd side w=4.48u l=2.8u ng=4
Vl280_w0448_n4 dl280_w0448_n4 kl280_w0448_n4 0
Xl280_w0504_n4 dl280_w0504_n4 kl280_w0504_n4 gate well vdd side w=5.04u l=2.8u ng=4
Vl280_w0504_n4 dl280_w0504_n4 kl280_w0504_n4 0
Xl280_w0560_n4 dl280_w0560_n4 kl280_w0560_n4 gate well vdd side w=5.6u l=2.8u ng=4
Vl280_w0560_n4 dl280_w0560_n4 kl280_w0560_n4 0

* L = 5.6 um in four fingers
Xl560_w0448_n4 dl560_w0448_n4 kl560_w0448_n4 gate well vdd side w=4.48u l=5.6u ng=4
Vl560_w0448_n4 dl560_w0448_n4 kl560_w0448_n4 0
Xl560_w0672_n4 dl560_w0672_n4 kl560_w0672_n4 gate well vdd side w=6.72u l=5.6u ng=4
Vl560_w0672_n4 dl560_w0672_n4 kl560_w0672_n4 0
Xl560_w0784_n4 dl560_w0784_n4 kl560_w0784_n4 gate well vdd side w=7.84u l=5.6u ng=4
Vl560_w0784_n4 dl560_w0784_n4 kl560_w0784_n4 0
Xl560_w0896_n4 dl560_w0896_n4 kl560_w0896_n4 gate well vdd side w=8.96u l=5.6u ng=4
Vl560_w0896_n4 dl560_w0896_n4 kl560_w0896_n4 0

* L = 5.6 um
Xl560_w0224_n1 dl560_w0224_n1 kl560_w0224_n1 gate well vdd side w=2.24u l=5.6u ng=1
Vl560_w0224_n1 dl560_w0224_n1 kl560_w0224_n1 0
Xl560_w0448_n1 dl560_w0448_n1 kl560_w0448_n1 gate well vdd side w=4.48u l=5.6u ng=1
Vl560_w0448_n1 dl560_w0448_n1 kl560_w0448_n1 0
Xl560_w0896_n1 dl560_w0896_n1 kl560_w0896_n1 gate well vdd side w=8.96u l=5.6u ng=1
Vl560_w0896_n1 dl560_w0896_n1 kl560_w0896_n1 0
Xl560_w1792_n1 dl560_w1792_n1 kl560_w1792_n1 gate well vdd side w=17.92u l=5.6u ng=1
Vl560_w1792_n1 dl560_w1792_n1 kl560_w1792_n1 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gate) v(well) v(vdd) v(temp) i(vl280_w0280_n4) i(vl280_w0336_n4) i(vl280_w0392_n4) i(vl280_w0448_n4) i(vl280_w0504_n4) i(vl280_w0560_n4) i(vl560_w0448_n4) i(vl560_w0672_n4) i(vl560_w0784_n4) i(vl560_w0896_n4) i(vl013_w0015_n1) i(vl013_w0030_n1) i(vl013_w0060_n1) i(vl013_w0120_n1) i(vl050_w0020_n1) i(vl050_w0040_n1) i(vl050_w0080_n1) i(vl050_w0160_n1) i(vl050_w0320_n1) i(vl100_w0040_n1) i(vl100_w0080_n1) i(vl100_w0160_n1) i(vl100_w0320_n1) i(vl100_w0640_n1) i(vl280_w0112_n1) i(vl280_w0224_n1) i(vl280_w0336_n1) i(vl280_w0448_n1) i(vl280_w0672_n1) i(vl280_w0896_n1) i(vl560_w0224_n1) i(vl560_w0448_n1) i(vl560_w0896_n1) i(vl560_w1792_n1)

* SWEEP
* Well from VDD - 0.8 V to VDD + 1.6 V at gate common modes of 0.47, 0.50 and 0.53 VDD.
let gate_lo = 0.47 * supply
let gate_hi = 0.5301 * supply
let gate_step = 0.03 * supply
dc vwell -0.8 1.6 0.01 vg $&gate_lo $&gate_hi $&gate_step
let gate_cm = v(gate)
let well_rel = v(well) - v(vdd)
let rail = v(vdd)
let temp_c = v(temp)
wrdata wellspan.dat gate_cm well_rel rail temp_c i(vl280_w0280_n4) i(vl280_w0336_n4) i(vl280_w0392_n4) i(vl280_w0448_n4) i(vl280_w0504_n4) i(vl280_w0560_n4) i(vl560_w0448_n4) i(vl560_w0672_n4) i(vl560_w0784_n4) i(vl560_w0896_n4) i(vl013_w0015_n1) i(vl013_w0030_n1) i(vl013_w0060_n1) i(vl013_w0120_n1) i(vl050_w0020_n1) i(vl050_w0040_n1) i(vl050_w0080_n1) i(vl050_w0160_n1) i(vl050_w0320_n1) i(vl100_w0040_n1) i(vl100_w0080_n1) i(vl100_w0160_n1) i(vl100_w0320_n1) i(vl100_w0640_n1) i(vl280_w0112_n1) i(vl280_w0224_n1) i(vl280_w0336_n1) i(vl280_w0448_n1) i(vl280_w0672_n1) i(vl280_w0896_n1) i(vl560_w0224_n1) i(vl560_w0448_n1) i(vl560_w0896_n1) i(vl560_w1792_n1)
.endc

.end
