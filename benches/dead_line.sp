dead-line bench of sensor_fall and sensor_rise, bank at 0 V
* ============================================================================
* dead_line.sp             both sensors on an empty bank
* ============================================================================

.param ramp = 0

* ---------------------------------------------------------------- supply --
* ramp = 1 brings VDD up from 0 V over 1 us; ramp = 0 holds it steady.
* The shares are taken over VDD plus 1 uV, which keeps the start defined.
* Both outputs are judged from 0.5 us on, where VDD is at least half up.
.subckt sense_gate a b on off vsrc
XN0 a  on m  0    sg13_lv_nmos w=2u l=0.13u ng=1
XN1 m  on b  0    sg13_lv_nmos w=2u l=0.13u ng=1
XP  a  off b vsrc sg13_lv_pmos w=5u l=0.13u ng=1
.ends sense_gate

Vsrc     vsrc  0 1.2
Vsensor  vdds  0 PWL(0 {vdd * (1 - ramp)} 1u {vdd})
Vbank    vbank 0 0

* --------------------------------------------------------- discharge side --
Xdsense  vbank dline dschsen dsense_off vsrc sense_gate
Vdsen    dschsen    0 PWL(0 0 10n 0 11n 1.2)
Vdoff    dsense_off 0 PWL(0 1.2 10n 1.2 11n 0)
Vdset    dschslset  0 0
Xfall    dline dschslset dschsen dschfin vdds 0 sensor_fall

* ------------------------------------------------------------ charge side --
Xcsense  vbank cline chsenen csense_off vsrc sense_gate
XCINVN   csense_off chsenen 0    0    sg13_lv_nmos w=0.3u l=0.13u ng=1
XCINVP   csense_off chsenen vdds vdds sg13_lv_pmos w=0.5u l=0.13u ng=1
Vcres    chslres 0 PWL(0 0 5n 0 5.1n 1.2 15n 1.2 15.1n 0)
Vcsen    chsen   0 PWL(0 0 16n 0 17n 1.2)
Xrise    cline chslres chsen chfin chsenen vdds 0 sensor_rise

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
