LAOTA well ring-down: a small charge pulse into the well, then the well left to settle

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
Vinp src_p 0 {vdd/2}
Vinn src_n 0 {vdd/2}
Rsp src_p in_p 10k
Rsn src_n in_n 10k

* LOAD
Clp out_p vss 5p
Cln out_n vss 5p

* AMPLIFIER
* Wired as laota wires it: the well, the error amplifier's output and both clamps on one node.
xrnet vss in_p in_n sum_p sum_n out_p out_n laota_rnet
xota vdd vss vdd33 en iref sum_p sum_n out_p out_n out_p out_n vsw vsw well well well well laota_ota

* PULSES
* 10 fC into the well at 1 us and out of it at 10 us. 0.1 us is short against the period of every
* loop on the well, so the pulse excites them all; a 0.5 us pulse has no content at 2 MHz.
Ikick 0 well dc 0 pwl(0 0 1u 0 1.005u 100n 1.1u 100n 1.105u 0 10u 0 10.005u -100n 10.1u -100n 10.105u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in_p) v(in_n) v(well) v(vdd)

let in0463 = 0.4625
let in0500 = 0.5
let in0538 = 0.5375

* Each point is set at the input pins as in bench stb, then run from its operating point.
foreach point in0463 in0500 in0538
  alter @vinp[dc] = $point * supply
  alter @vinn[dc] = $point * supply
  op
  let source = 2 * $point * supply - (v(in_p) + v(in_n)) / 2
  alter @vinp[dc] = source
  alter @vinn[dc] = source

  tran 5n 19u 0 10n
  let in_cm = (v(in_p) + v(in_n)) / 2
  let well_rel = v(well) - v(vdd)
  let rail = v(vdd)
  wrdata ring_{$point}.dat in_cm well_rel rail
end
.endc

.end
