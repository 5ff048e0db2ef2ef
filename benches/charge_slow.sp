charge slow-ramp bench of sensor_rise
* ============================================================================
* charge_slow.sp           charge sensor on a 0.1 mV/ns line
* ============================================================================

.param vlow      = 0.4
.param vhigh     = 1.15
.param slope     = 1e5
.param ramp_from = 60n
.param ramp_to   = {ramp_from + (vhigh - vlow) / slope}

* ------------------------------------------------------------------ line --
* The bank is a source held at 0.4 V while the gate opens and then rising
* at 0.1 mV/ns, the slow limit of the sizing study. The tap floats for the
* whole 7.5 us ramp, so its leakage is in the trip. The ChSen gate is the
* transmission gate of sizing/switches.toml, PMOS gate from an inverter on
* VSRC and n-well on VDD.
Vsensor  vdds     0        {vdd}
Vsrc     vsrc     0        1.2
Vramp    bank     0        PWL(0 {vlow} {ramp_from} {vlow} {ramp_to} {vhigh})
XSEN0    bank     chsenen  mid  0    sg13_lv_nmos w=2u   l=0.13u ng=1
XSEN1    mid      chsenen  line 0    sg13_lv_nmos w=2u   l=0.13u ng=1
XSENP    bank     senoff   line vdds sg13_lv_pmos w=5u   l=0.13u ng=1
XINVN    senoff   chsenen  0    0    sg13_lv_nmos w=0.3u l=0.13u ng=1
XINVP    senoff   chsenen  vsrc vsrc sg13_lv_pmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------- dut --
Xdut line chslres chsen fin chsenen vdds 0 sensor_rise

* -------------------------------------------------------------- controls --
* Reset for 20 ns, twice the minimum, then ChSen from 30 ns.
Vres   chslres   0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
Vsen   chsen     0 PWL(0 0 30n 0 30.1n {vdd})

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
tran 0.5n 7660n 0 0.5n
let half = 0.5 * v(vdds)
meas tran finished when v(fin)=half rise=1 td=30n
meas tran trip find v(bank) at=finished
echo trip_v = $&trip
.endc
.end
