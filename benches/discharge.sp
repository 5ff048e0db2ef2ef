discharge bench of sensor_fall on a 60 pF bench bank
* ============================================================================
* discharge.sp             discharge sensor on a bench bank
* ============================================================================

.param vstart = 1.0
.param bank   = 60p

* ------------------------------------------------------------------ bank --
* Switch sizes are those of sizing/switches.toml. PMOS gates sit at VSRC
* when off.
.subckt discharge_gate a b on off vsrc
XN0 a  on m  0    sg13_lv_nmos w=6u   l=0.13u ng=3
XN1 m  on b  0    sg13_lv_nmos w=6u   l=0.13u ng=3
XP  a  off b vsrc sg13_lv_pmos w=200u l=0.13u ng=40
.ends discharge_gate

.subckt sense_gate a b on off vsrc
XN0 a  on m  0    sg13_lv_nmos w=2u   l=0.13u ng=1
XN1 m  on b  0    sg13_lv_nmos w=2u   l=0.13u ng=1
XP  a  off b vsrc sg13_lv_pmos w=5u   l=0.13u ng=1
.ends sense_gate

Vsrc     vsrc     0        1.2
Vlogic   vddl     0        1.2
Vsensor  vdds     0        {vdd}
Cbank    bank_cap 0        {bank}
Vbank    vbank    bank_cap 0
Rload    vout     0        1500
Cload    vout     0        1p
XCHARGE  vbank    vsrc     vsrc vsrc sg13_lv_pmos w=6u l=0.13u ng=1
Xdsw     vbank    vout     dsw  dswb vsrc discharge_gate
Vsense   vbank    sense_in 0
Xsense   sense_in line     dschsen sense_off vsrc sense_gate
XSINVN   sense_off dschsen 0    0    sg13_lv_nmos w=0.3u l=0.13u ng=1
XSINVP   sense_off dschsen vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1
.ic v(vbank)={vstart} v(bank_cap)={vstart} v(line)=0

* ------------------------------------------------------------------- dut --
Xdut line dschslset dschsen fin vdds 0 sensor_fall

* -------------------------------------------------------------- controls --
* DsChSLSet from 10 ns, DsChSen from 30 ns while DsChSLSet is still high,
* DsChSLSet released at 35 ns and the discharge switch on at 40 ns. The
* latch closes DsChSen and the switch 5 ns after DsChFin rises; the delay
* line is short by the bridges and gates on that path. The gate then stays
* closed for 1 us, over which the sensor's VDD current is averaged.
Vset   dschslset 0 PWL(0 0 10n 0 10.1n 1.2 35n 1.2 35.1n 0)
Vone   one_a     0 1.2
Vzero  zero_a    0 0
Vsrun  sense_a   0 PWL(0 0 30n 0 30.1n 1.2 400n 1.2 400.1n 0)
Vdrun  switch_a  0 PWL(0 0 40n 0 40.1n 1.2 400n 1.2 400.1n 0)
Aadc   [one_a zero_a sense_a switch_a fin] [one zero sense_run switch_run fin_d] adc
Alate  fin_d fin_late late
Astop  [fin_late sense_run] stop_set and2
Alatch stop_set zero one NULL NULL stop stopb latch
Asense [sense_run stopb] sense_d and2
Aon    [switch_run stopb] dsw_d and2
Aoff   [switch_run stopb] dswb_d nand2
Adac   [sense_d dsw_d dswb_d] [dschsen dsw dswb] dac
.model adc   adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model dac   dac_bridge(out_low=0 out_high=1.2 t_rise=0.1n t_fall=0.1n)
.model late  d_buffer(rise_delay=4.875n fall_delay=10p)
.model and2  d_and(rise_delay=10p fall_delay=10p)
.model nand2 d_nand(rise_delay=10p fall_delay=10p)
.model latch d_srlatch(sr_delay=10p enable_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
tran 0.05n 1200n 0 0.05n
let half = 0.5 * v(vdds)
meas tran acknowledged when v(fin)=half fall=1
meas tran finished when v(fin)=half rise=1
meas tran trip find v(vbank) at=finished
let closed = finished + 5n
let supply_power = -v(vdds) * i(Vsensor)
let line_power = v(vbank) * i(Vsense)
let bank_power = v(vbank) * i(Vbank)
meas tran supply_j integ supply_power from=10n to=$&closed
meas tran line_j integ line_power from=10n to=$&closed
meas tran bank_j integ bank_power from=10n to=$&closed
let idle_from = finished + 15n
let idle_to = finished + 1005n
let supply_current = -i(Vsensor)
meas tran idle avg supply_current from=$&idle_from to=$&idle_to
let sensor_pct = (supply_j + line_j) / 25.2p * 100
let bank_pj = bank_j * 1e12
echo trip_v = $&trip
echo sensor_pct = $&sensor_pct
let idle_na = idle * 1e9
echo bank_pj = $&bank_pj
echo idle_na = $&idle_na
.endc
.end
