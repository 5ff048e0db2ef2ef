empty-bank clamp alone, at one corner
* ============================================================================
* clamp.sp                 the clamp's NOR and NMOS halves against VBANK
* ============================================================================
* The devices and sizes of the clamp entries of sizing/switches.toml:
* a NOR on VDD of VSRC and VBANK (NMOS 1.0/0.13 um, PMOS 0.3/1.0 um) and
* two stacked 1.0/0.13 um NMOS from VBANK to VSS on its output. With VSRC
* at 0 V it prints the VBANK at which the NOR output crosses half VDD and
* the clamp's current at 0.2, 0.3 and 0.4 V; with VSRC at 1.2 V and 1.0 V,
* the clamp's leakage from a bank at 1.0 V. `make probes` runs it at five
* PVT points by replacing the corner and temperature lines below.

.lib cornerMOSlv.lib mos_tt
.temp 27

Vdd  vdd   0 1.2
Vsrc vsrc  0 0
Vb   vbank 0 0

XNA  clamp vsrc  0     0   sg13_lv_nmos w=1.0u l=0.13u ng=1
XNB  clamp vbank 0     0   sg13_lv_nmos w=1.0u l=0.13u ng=1
XPA  mid   vsrc  vdd   vdd sg13_lv_pmos w=0.3u l=1.0u ng=1
XPB  clamp vbank mid   vdd sg13_lv_pmos w=0.3u l=1.0u ng=1
XB1  vbank clamp bmid  0   sg13_lv_nmos w=1.0u l=0.13u ng=1
XB2  bmid  clamp 0     0   sg13_lv_nmos w=1.0u l=0.13u ng=1

.control
set num_threads=1
dc Vb 0 1.2 0.005
meas dc threshold_v when v(clamp)=0.6
meas dc sink_0p2 find i(Vb) at=0.2
meas dc sink_0p3 find i(Vb) at=0.3
meas dc sink_0p4 find i(Vb) at=0.4
let clamp_ua_0p2 = -sink_0p2 * 1e6
let clamp_ua_0p3 = -sink_0p3 * 1e6
let clamp_ua_0p4 = -sink_0p4 * 1e6
echo clamp threshold_v = $&threshold_v
echo clamp clamp_ua_0p2 = $&clamp_ua_0p2
echo clamp clamp_ua_0p3 = $&clamp_ua_0p3
echo clamp clamp_ua_0p4 = $&clamp_ua_0p4
alter Vsrc dc=1.2
alter Vb dc=1.0
op
let off_na_vsrc_1p2 = -i(Vb) * 1e9
echo clamp off_na_vsrc_1p2 = $&off_na_vsrc_1p2
alter Vsrc dc=1.0
op
let off_na_vsrc_1p0 = -i(Vb) * 1e9
echo clamp off_na_vsrc_1p0 = $&off_na_vsrc_1p0
.endc
.end
