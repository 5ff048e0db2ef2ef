prims: inverter switching point and transmission-gate on-resistance
* ============================================================================
* prims.sp                 characterisation of the default primitives
* ============================================================================

Vdd vdd 0 {vdd}
Vss vss 0 0

* ------------------------------------------------------------- inverter --
Vin a 0 0
XINV a y vdd vss inverter_wn1p0_wp2p0_l0p13_f2

* ------------------------------------------------------ transmission gate --
* 10 uA into B with A held at the test voltage; EN high, ENB low
V04 a04 0 0.4
I04 0 b04 10u
XTG04 a04 b04 vdd vss vdd vss tgate_w2p0_l0p13_f4
V07 a07 0 0.7
I07 0 b07 10u
XTG07 a07 b07 vdd vss vdd vss tgate_w2p0_l0p13_f4
V10 a10 0 1.0
I10 0 b10 10u
XTG10 a10 b10 vdd vss vdd vss tgate_w2p0_l0p13_f4

.control
set num_threads=1
op
let ron04 = (v(b04) - v(a04)) / 10u
let ron07 = (v(b07) - v(a07)) / 10u
let ron10 = (v(b10) - v(a10)) / 10u
echo "tgate_ron_0p4_ohm = $&ron04"
echo "tgate_ron_0p7_ohm = $&ron07"
echo "tgate_ron_1p0_ohm = $&ron10"
let supply = v(vdd)
dc Vin 0 $&supply 1m
meas dc inverter_vm_v find v(a) when v(y)=v(a)
.endc
.end
