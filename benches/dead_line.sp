dead-line bench of sensor_fall and sensor_rise, bank at 0 V
* ============================================================================
* dead_line.sp             both sensors on an empty bank
* ============================================================================

.param ramp = 0

.include $ROOT/benches/bank.inc

* --------------------------------------------------------------- supplies --
* ramp = 1 brings VDD of the sensors and of the switch block up from 0 V
* over 1 us; ramp = 0 holds it steady. The shares are taken over VDD plus
* 1 uV, which keeps the start defined. Both outputs are judged from 0.5 us
* on, where VDD is at least half up.
Vsrc     vsrc      0 1.2
Vswitch  vdd_sw    0 PWL(0 {vdd * (1 - ramp)} 1u {vdd})
Vsensor  vdds      0 PWL(0 {vdd * (1 - ramp)} 1u {vdd})
Vbank    vbank     0 0
Rload    vout      0 1500
Cload    vout      0 1p
Vcharge  chswon    0 0
Vdsw     dschswon  0 0
Vsw1     sw1       0 0
Vsw2     sw2       0 0
.ic v(capb1)=0 v(capb2)=0

* --------------------------------------------------------- discharge side --
Vdline   dschsl_sw dschsl 0
Vdsen    dschsen   0 PWL(0 0 10n 0 11n 1.2)
Vdset    dschslset 0 0
Xfall    dschsl dschslset dschsen dschfin vdds 0 sensor_fall

* ------------------------------------------------------------ charge side --
Vcline   chsl_sw   chsl 0
Vcres    chslres   0 PWL(0 0 5n 0 5.1n 1.2 15n 1.2 15.1n 0)
Vcsen    chsen     0 PWL(0 0 16n 0 17n 1.2)
Xrise    chsl chslres chsen chfin chsenen vdds 0 sensor_rise

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
tran 0.5n 1200n 0 0.5n
let fall_share = v(dschfin) / (v(vdds) + 1u)
let rise_share = v(chfin) / (v(vdds) + 1u)
meas tran lowest min fall_share from=500n to=1200n
meas tran highest max rise_share from=500n to=1200n
let chfin_share = (highest + abs(highest)) / 2
echo dschfin_share = $&lowest
echo chfin_share = $&chfin_share
.endc
.end
