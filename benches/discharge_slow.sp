discharge slow-ramp bench of sensor_fall
* ============================================================================
* discharge_slow.sp        discharge sensor on a 0.1 mV/ns line
* ============================================================================

.param vtop      = 0.7
.param vbottom   = 0.25
.param slope     = 1e5
.param ramp_from = 50n
.param ramp_to   = {ramp_from + (vtop - vbottom) / slope}

* ------------------------------------------------------------------ line --
* The bank is a source falling at 0.1 mV/ns, the slow limit of the sizing
* study, so the trip is the static one. The DsChSen gate is NMOS only, two
* stacked halves of sizing/switches.toml with their gates from VDD.
Vsensor  vdds     0        {vdd}
Vramp    bank     0        PWL(0 {vtop} {ramp_from} {vtop} {ramp_to} {vbottom})
XSEN0    bank     dschsen  mid  0 sg13_lv_nmos w=2u l=0.13u ng=1
XSEN1    mid      dschsen  line 0 sg13_lv_nmos w=2u l=0.13u ng=1

* ------------------------------------------------------------------- dut --
Xdut line dschslset dschsen fin vdds 0 sensor_fall

* -------------------------------------------------------------- controls --
* Set from 10 ns, DsChSen from 30 ns while the set is still high, set
* released at 35 ns; the ramp starts 15 ns later.
Vset   dschslset 0 PWL(0 0 10n 0 10.1n {vdd} 35n {vdd} 35.1n 0)
Vsen   dschsen   0 PWL(0 0 30n 0 30.1n {vdd})

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
tran 0.5n 4650n 0 0.5n
let half = 0.5 * v(vdds)
meas tran acknowledged when v(fin)=half fall=1
meas tran finished when v(fin)=half rise=1 td=40n
meas tran trip find v(bank) at=finished
echo trip_v = $&trip
.endc
.end
