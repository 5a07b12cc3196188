LAOTA input pair device at several channel lengths: abs(VT), gm, overdrive and gate area at 4 uA

* Each device stands for one side of the pair: W/L 1.6 as in the pair, 4 uA from a source at vdd,
* the body at the well voltage that the pair holds at the typical corner (VDD + 0.16 V).
* Nothing here is a cell of the product; the sweep sizes the pair (Design review, R9).

.param wl_ratio = 1.6
.param well_rise = 0.16

Vdd vdd 0 {vdd}
Vwell well 0 {vdd + well_rise}

* One device per length, diode-connected on its own 4 uA sink, so VSD equals VSG.
XM013 g013 g013 vdd well sg13_lv_pmos w={wl_ratio*0.13u} l=0.13u ng=1 m=1
I013 g013 0 4u
XM050 g050 g050 vdd well sg13_lv_pmos w={wl_ratio*0.5u} l=0.5u ng=1 m=1
I050 g050 0 4u
XM100 g100 g100 vdd well sg13_lv_pmos w={wl_ratio*1u} l=1u ng=1 m=1
I100 g100 0 4u
XM200 g200 g200 vdd well sg13_lv_pmos w={wl_ratio*2u} l=2u ng=1 m=1
I200 g200 0 4u
XM280 g280 g280 vdd well sg13_lv_pmos w={wl_ratio*2.8u} l=2.8u ng=1 m=1
I280 g280 0 4u
XM400 g400 g400 vdd well sg13_lv_pmos w={wl_ratio*4u} l=4u ng=1 m=1
I400 g400 0 4u

.control
set num_threads=1
op
let vt = abs(@n.xm013.nsg13_lv_pmos[vth])
let gm = @n.xm013.nsg13_lv_pmos[gm] * 1e6
let ov = v(vdd) - v(g013) - vt
let area = @n.xm013.nsg13_lv_pmos[w] * @n.xm013.nsg13_lv_pmos[l] * 1e12
echo "vt_l013 = $&vt"
echo "gm_us_l013 = $&gm"
echo "overdrive_l013 = $&ov"
echo "wl_um2_l013 = $&area"
let vt = abs(@n.xm050.nsg13_lv_pmos[vth])
let gm = @n.xm050.nsg13_lv_pmos[gm] * 1e6
let ov = v(vdd) - v(g050) - vt
let area = @n.xm050.nsg13_lv_pmos[w] * @n.xm050.nsg13_lv_pmos[l] * 1e12
echo "vt_l050 = $&vt"
echo "gm_us_l050 = $&gm"
echo "overdrive_l050 = $&ov"
echo "wl_um2_l050 = $&area"
let vt = abs(@n.xm100.nsg13_lv_pmos[vth])
let gm = @n.xm100.nsg13_lv_pmos[gm] * 1e6
let ov = v(vdd) - v(g100) - vt
let area = @n.xm100.nsg13_lv_pmos[w] * @n.xm100.nsg13_lv_pmos[l] * 1e12
echo "vt_l100 = $&vt"
echo "gm_us_l100 = $&gm"
echo "overdrive_l100 = $&ov"
echo "wl_um2_l100 = $&area"
let vt = abs(@n.xm200.nsg13_lv_pmos[vth])
let gm = @n.xm200.nsg13_lv_pmos[gm] * 1e6
let ov = v(vdd) - v(g200) - vt
let area = @n.xm200.nsg13_lv_pmos[w] * @n.xm200.nsg13_lv_pmos[l] * 1e12
echo "vt_l200 = $&vt"
echo "gm_us_l200 = $&gm"
echo "overdrive_l200 = $&ov"
echo "wl_um2_l200 = $&area"
let vt = abs(@n.xm280.nsg13_lv_pmos[vth])
let gm = @n.xm280.nsg13_lv_pmos[gm] * 1e6
let ov = v(vdd) - v(g280) - vt
let area = @n.xm280.nsg13_lv_pmos[w] * @n.xm280.nsg13_lv_pmos[l] * 1e12
echo "vt_l280 = $&vt"
echo "gm_us_l280 = $&gm"
echo "overdrive_l280 = $&ov"
echo "wl_um2_l280 = $&area"
let vt = abs(@n.xm400.nsg13_lv_pmos[vth])
let gm = @n.xm400.nsg13_lv_pmos[gm] * 1e6
let ov = v(vdd) - v(g400) - vt
let area = @n.xm400.nsg13_lv_pmos[w] * @n.xm400.nsg13_lv_pmos[l] * 1e12
echo "vt_l400 = $&vt"
echo "gm_us_l400 = $&gm"
echo "overdrive_l400 = $&ov"
echo "wl_um2_l400 = $&area"
.endc

.end
