off NMOS leakage per um at ff and 85 C, 1.0 V drain
* ============================================================================
* off_leakage.sp           off NMOS leakage per um of width
* ============================================================================

.lib cornerMOSlv.lib mos_ff
.temp 85

* ------------------------------------------------------------- one finger --
Vd1  d1  0 1.0
XM1  d1  0 0 0 sg13_lv_nmos w=1u  l=0.13u ng=1
Vd2  d2  0 1.0
XM2  d2  0 0 0 sg13_lv_nmos w=2u  l=0.13u ng=1
Vd10 d10 0 1.0
XM10 d10 0 0 0 sg13_lv_nmos w=10u l=0.13u ng=1

* ---------------------------------------------------------- long, stacked --
Vdl  dl  0 1.0
XML  dl  0 0 0 sg13_lv_nmos w=10u l=0.5u ng=1
Vds  ds  0 1.0
XMS1 ds  0 mid 0 sg13_lv_nmos w=10u l=0.13u ng=1
XMS2 mid 0 0 0 sg13_lv_nmos w=10u l=0.13u ng=1

.control
set num_threads=1
op
let finger_1um_na_per_um  = -i(Vd1)*1e9/1
let finger_2um_na_per_um  = -i(Vd2)*1e9/2
let finger_10um_na_per_um = -i(Vd10)*1e9/10
let long_0p5_na_per_um    = -i(Vdl)*1e9/10
let stacked_na_per_um     = -i(Vds)*1e9/10
print finger_1um_na_per_um finger_2um_na_per_um finger_10um_na_per_um long_0p5_na_per_um stacked_na_per_um
.endc
.end
