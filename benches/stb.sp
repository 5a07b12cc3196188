LAOTA loop stability: signal, well and output common-mode loops by double injection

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
* The network's summing nodes are fb_p and fb_n, the amplifier's input pins sum_p and sum_n.
xrnet vss in_p in_n fb_p fb_n out_p out_n laota_rnet
xota vdd vss vdd33 en iref sum_p sum_n out_p out_n drv_p drv_n vsw vsw ea_out well clamp_hi clamp_lo laota_ota

* PROBES
* Each break has a return side (x) and a driven side (y). Vret* reads the current leaving x,
* Vinj* injects the voltage and reads the current into y (negated), Iinj* injects the current.
* The signal loop is broken on both sides and driven in antiphase.
Vretp fb_p brk_p 0
Vinjp sum_p brk_p dc 0 ac 0
Iinjp 0 brk_p dc 0 ac 0
Vretn fb_n brk_n 0
Vinjn sum_n brk_n dc 0 ac 0
Iinjn 0 brk_n dc 0 ac 0

* The well node has three loops in parallel: the error amplifier's and each clamp's. Each has a
* break of its own, and the clamps sense ea_out. At the error amplifier's break the clamps' outputs
* join ea_out, so that their own loops load its return side. At a clamp's break ea_out is joined to
* the well, and the clamp's output is the return side.
Vretw ea_out brk_w 0
Vinjw well brk_w dc 0 ac 0
Iinjw 0 brk_w dc 0 ac 0
Vreth clamp_hi brk_h 0
Vinjh ea_out brk_h dc 0 ac 0
Iinjh 0 brk_h dc 0 ac 0
Vretl clamp_lo brk_l 0
Vinjl ea_out brk_l dc 0 ac 0
Iinjl 0 brk_l dc 0 ac 0

* The output common-mode loop is broken at both outputs and driven in phase, so that its return
* ratio holds the path through the sense resistors and the path through rf and the pair.
Vretcp drv_p brk_cp 0
Vinjcp out_p brk_cp dc 0 ac 0
Iinjcp 0 brk_cp dc 0 ac 0
Vretcn drv_n brk_cn 0
Vinjcn out_n brk_cn dc 0 ac 0
Iinjcn 0 brk_cn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in_p) v(in_n) v(fb_p) v(fb_n) v(sum_p) v(sum_n) i(vretp) i(vretn) i(vinjp) i(vinjn)
save v(ea_out) v(well) i(vretw) i(vinjw) v(vdd)
save v(clamp_hi) v(clamp_lo) i(vreth) i(vinjh) i(vretl) i(vinjl)
save v(xota.d1a) v(xota.cmfb) v(drv_p) v(drv_n) v(out_p) v(out_n) i(vretcp) i(vretcn) i(vinjcp) i(vinjcn)

* Points at the input pins, over vdd
let in0463 = 0.4625
let in0475 = 0.475
let in0488 = 0.4875
let in0500 = 0.5
let in0513 = 0.5125
let in0525 = 0.525
let in0538 = 0.5375

* OPERATING POINTS
* in_p and in_n sit at seven points from 0.4625 to 0.5375 VDD, close enough that a clamp taking
* over the well between two of them is still seen near its onset. The input current through the
* 10 kOhm sources moves the pins by a few millivolts, so each source is set again after a first
* operating point.
foreach point in0463 in0475 in0488 in0500 in0513 in0525 in0538
  alter @vinp[dc] = $point * supply
  alter @vinn[dc] = $point * supply
  op
  let source = 2 * $point * supply - (v(in_p) + v(in_n)) / 2
  alter @vinp[dc] = source
  alter @vinn[dc] = source

  op
  let in_cm = (v(in_p) + v(in_n)) / 2
  let gate_cm = (v(sum_p) + v(sum_n)) / 2
  let out_cm = (v(out_p) + v(out_n)) / 2
  let well_rel = v(well) - v(vdd)
  let rail = v(vdd)

  * Stage 2 by its node voltages: M5's gate on d1a, M6's gate on cmfb, both drains on drv_p
  let m5_vgs = v(xota.d1a)
  let m5_vds = v(drv_p)
  let m6_vsg = v(vdd) - v(xota.cmfb)
  let m6_vsd = v(vdd) - v(drv_p)
  wrdata stb_op_{$point}.dat in_cm gate_cm out_cm well_rel rail m5_vgs m5_vds m6_vsg m6_vsd

  * SIGNAL LOOP
  alter @vinjp[acmag] = 1
  alter @vinjn[acmag] = 1
  alter @vinjn[acphase] = 180
  ac dec 40 0.1 1g
  wrdata stb_sig_{$point}_v.dat v(fb_p) v(fb_n) v(sum_p) v(sum_n)
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 1
  alter @iinjn[acphase] = 180
  ac dec 40 0.1 1g
  wrdata stb_sig_{$point}_i.dat i(vretp) i(vretn) i(vinjp) i(vinjn)
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0

  * OUTPUT COMMON-MODE LOOP
  alter @vinjcp[acmag] = 1
  alter @vinjcn[acmag] = 1
  ac dec 40 0.1 1g
  wrdata stb_cm_{$point}_v.dat v(drv_p) v(drv_n) v(out_p) v(out_n)
  alter @vinjcp[acmag] = 0
  alter @vinjcn[acmag] = 0
  alter @iinjcp[acmag] = 1
  alter @iinjcn[acmag] = 1
  ac dec 40 0.1 1g
  wrdata stb_cm_{$point}_i.dat i(vretcp) i(vretcn) i(vinjcp) i(vinjcn)
  alter @iinjcp[acmag] = 0
  alter @iinjcn[acmag] = 0

  * WELL LOOP
  alter @vinjw[acmag] = 1
  ac dec 40 0.1 1g
  wrdata stb_well_{$point}_v.dat v(ea_out) v(well)
  alter @vinjw[acmag] = 0
  alter @iinjw[acmag] = 1
  ac dec 40 0.1 1g
  wrdata stb_well_{$point}_i.dat i(vretw) i(vinjw)
  alter @iinjw[acmag] = 0

  * UPPER CLAMP LOOP
  alter @vinjh[acmag] = 1
  ac dec 40 0.1 1g
  wrdata stb_clamp_hi_{$point}_v.dat v(clamp_hi) v(ea_out)
  alter @vinjh[acmag] = 0
  alter @iinjh[acmag] = 1
  ac dec 40 0.1 1g
  wrdata stb_clamp_hi_{$point}_i.dat i(vreth) i(vinjh)
  alter @iinjh[acmag] = 0

  * LOWER CLAMP LOOP
  alter @vinjl[acmag] = 1
  ac dec 40 0.1 1g
  wrdata stb_clamp_lo_{$point}_v.dat v(clamp_lo) v(ea_out)
  alter @vinjl[acmag] = 0
  alter @iinjl[acmag] = 1
  ac dec 40 0.1 1g
  wrdata stb_clamp_lo_{$point}_i.dat i(vretl) i(vinjl)
  alter @iinjl[acmag] = 0
end
.endc

.end
