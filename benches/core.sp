LAOTA input core alone: well loop by double injection and well-to-source bias over the gate common mode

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

* GATES
* The pair's and the replica's gates sit at the common mode through 10 kOhm, as from the summing
* nodes.
Vcm cm 0 {vdd/2}
Rgp cm gate_p 10k
Rgn cm gate_n 10k

* CORE
* Vpair reads the main pair's current from the power switch into its sources.
xbias vdd vss vdd33 en iref bn en_i enb en33 vsw laota_bias
Vpair vsw vsp 0
xpair vdd vsp enb gate_p gate_n gate_p gate_n d1a d1b rd well vss laota_pair
xea vdd vss vdd33 rd bn en33 ea_out clamp_hi clamp_lo laota_ea
xwells well ea_out vss laota_core_wells
xload vss d1a d1b laota_load

* WELL LOOP BREAKS
* As in bench stb: x is the error amplifier's output, y the shared well, and each clamp has a
* break of its own between its output (x) and ea_out (y).
Vretw ea_out brk_w 0
Vinjw well brk_w dc 0 ac 0
Iinjw 0 brk_w dc 0 ac 0
Vreth clamp_hi brk_h 0
Vinjh ea_out brk_h dc 0 ac 0
Iinjh 0 brk_h dc 0 ac 0
Vretl clamp_lo brk_l 0
Vinjl ea_out brk_l dc 0 ac 0
Iinjl 0 brk_l dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ea_out) v(well) i(vretw) i(vinjw) v(vdd) v(vsp) v(gate_p) v(gate_n) i(vpair)
save v(clamp_hi) v(clamp_lo) i(vreth) i(vinjh) i(vretl) i(vinjl)

* OPERATING POINTS AND WELL LOOP
foreach point 047 050 053
  alter @vcm[dc] = supply * $point / 100

  op
  let gate_cm = (v(gate_p) + v(gate_n)) / 2
  let well_rel = v(well) - v(vdd)
  let pair = i(vpair)
  let rail = v(vdd)
  wrdata core_op_{$point}.dat gate_cm well_rel pair rail

  alter @vinjw[acmag] = 1
  ac dec 40 0.1 1g
  wrdata core_well_{$point}_v.dat v(ea_out) v(well)
  alter @vinjw[acmag] = 0
  alter @iinjw[acmag] = 1
  ac dec 40 0.1 1g
  wrdata core_well_{$point}_i.dat i(vretw) i(vinjw)
  alter @iinjw[acmag] = 0
  alter @vinjh[acmag] = 1
  ac dec 40 0.1 1g
  wrdata core_clamp_hi_{$point}_v.dat v(clamp_hi) v(ea_out)
  alter @vinjh[acmag] = 0
  alter @iinjh[acmag] = 1
  ac dec 40 0.1 1g
  wrdata core_clamp_hi_{$point}_i.dat i(vreth) i(vinjh)
  alter @iinjh[acmag] = 0
  alter @vinjl[acmag] = 1
  ac dec 40 0.1 1g
  wrdata core_clamp_lo_{$point}_v.dat v(clamp_lo) v(ea_out)
  alter @vinjl[acmag] = 0
  alter @iinjl[acmag] = 1
  ac dec 40 0.1 1g
  wrdata core_clamp_lo_{$point}_i.dat i(vretl) i(vinjl)
  alter @iinjl[acmag] = 0
end

* WELL-TO-SOURCE BIAS
* Source minus well is forward bias of the pair's source junctions, well minus source reverse.
let cm_lo = 0.47 * supply
let cm_hi = 0.5301 * supply
let cm_step = 0.0025 * supply
dc vcm $&cm_lo $&cm_hi $&cm_step
let gate_cm = (v(gate_p) + v(gate_n)) / 2
let source = v(vsp)
let well = v(well)
let rail = v(vdd)
wrdata core_sweep.dat gate_cm source well rail
.endc

.end
