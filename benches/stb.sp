LAOTA loop stability: signal, well and output common-mode loops by double injection

.include ../spice/laota_ota.spice

.csparam half_vdd={vdd/2}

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
xota vdd vss vdd33 en iref sum_p sum_n out_p out_n drv_p drv_n vsw vsw ea_out well laota_ota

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

Vretw ea_out brk_w 0
Vinjw well brk_w dc 0 ac 0
Iinjw 0 brk_w dc 0 ac 0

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
save v(fb_p) v(fb_n) v(sum_p) v(sum_n) i(vretp) i(vretn) i(vinjp) i(vinjn)
save v(ea_out) v(well) i(vretw) i(vinjw) v(vdd)
save v(drv_p) v(drv_n) v(out_p) v(out_n) i(vretcp) i(vretcn) i(vinjcp) i(vinjcn)

* SIGNAL LOOP
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 180
ac dec 40 0.1 1g
wrdata stb_sig_v.dat v(fb_p) v(fb_n) v(sum_p) v(sum_n)
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
alter @iinjn[acphase] = 180
ac dec 40 0.1 1g
wrdata stb_sig_i.dat i(vretp) i(vretn) i(vinjp) i(vinjn)
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* OUTPUT COMMON-MODE LOOP AT VDD/2
* Where a clamp holds the well, the path through rf and the untailed pair is a positive inner loop,
* so this run is only reported. The margin is taken at the mid-window point below.
alter @vinjcp[acmag] = 1
alter @vinjcn[acmag] = 1
ac dec 40 0.1 1g
wrdata stb_cmnom_v.dat v(drv_p) v(drv_n) v(out_p) v(out_n)
alter @vinjcp[acmag] = 0
alter @vinjcn[acmag] = 0
alter @iinjcp[acmag] = 1
alter @iinjcn[acmag] = 1
ac dec 40 0.1 1g
wrdata stb_cmnom_i.dat i(vretcp) i(vretcn) i(vinjcp) i(vinjcn)
alter @iinjcp[acmag] = 0
alter @iinjcn[acmag] = 0

* WELL OPERATING POINT
* The input common mode is moved by bisection until the well sits mid-window (well minus vdd
* at 0.075 V), so that no clamp holds the well while the well and common-mode loops are measured.
setplot const
let well_target = 0.075
let shift_lo = -0.15
let shift_hi = 0.15
let shift_mid = 0
let err_lo = 0
let err_hi = 0
let err_mid = 0
let well_nominal = 0
let well_found = 0
let search_steps = 0

op
let const.well_nominal = v(well) - v(vdd)

let search_cm = half_vdd + shift_lo
alter @vinp[dc] = search_cm
alter @vinn[dc] = search_cm
op
let const.err_lo = v(well) - v(vdd) - well_target

let search_cm = half_vdd + shift_hi
alter @vinp[dc] = search_cm
alter @vinn[dc] = search_cm
op
let const.err_hi = v(well) - v(vdd) - well_target

if err_lo * err_hi < 0
  repeat 20
    let const.search_steps = search_steps + 1
    let const.shift_mid = (shift_lo + shift_hi) / 2
    let search_cm = half_vdd + shift_mid
    alter @vinp[dc] = search_cm
    alter @vinn[dc] = search_cm
    op
    let const.err_mid = v(well) - v(vdd) - well_target
    if abs(err_mid) < 0.002
      let const.well_found = 1
      break
    end
    if err_mid * err_lo > 0
      let const.shift_lo = shift_mid
      let const.err_lo = err_mid
    else
      let const.shift_hi = shift_mid
      let const.err_hi = err_mid
    end
  end
end

setplot const
let well_shift = shift_mid
let well_mid = err_mid + well_target
wrdata stb_well_op.dat well_found well_shift well_mid well_nominal search_steps

* OUTPUT COMMON-MODE LOOP
alter @vinjcp[acmag] = 1
alter @vinjcn[acmag] = 1
ac dec 40 0.1 1g
wrdata stb_cm_v.dat v(drv_p) v(drv_n) v(out_p) v(out_n)
alter @vinjcp[acmag] = 0
alter @vinjcn[acmag] = 0
alter @iinjcp[acmag] = 1
alter @iinjcn[acmag] = 1
ac dec 40 0.1 1g
wrdata stb_cm_i.dat i(vretcp) i(vretcn) i(vinjcp) i(vinjcn)
alter @iinjcp[acmag] = 0
alter @iinjcn[acmag] = 0

* WELL LOOP
alter @vinjw[acmag] = 1
ac dec 40 0.1 1g
wrdata stb_well_v.dat v(ea_out) v(well)
alter @vinjw[acmag] = 0
alter @iinjw[acmag] = 1
ac dec 40 0.1 1g
wrdata stb_well_i.dat i(vretw) i(vinjw)
.endc

.end
