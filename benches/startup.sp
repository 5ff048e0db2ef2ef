start-up bench of sensor_rise: bank at 0 V, source applied
* ============================================================================
* startup.sp               charge from 0 V with the source applied
* ============================================================================

.param bank = 60p

* The 1.2 V source is applied at 20 ns with the charge switch and ChSen
* already on, after a 10 ns ChSLRes pulse.
Vsrc     vsrc      0        PWL(0 0 20n 0 21n 1.2)
.ic v(vbank)=0 v(bank_cap)=0

* ------------------------------------------------------------------ bank --
.subckt sense_gate a b on off vsrc
XN0 a  on m  0    sg13_lv_nmos w=2u l=0.13u ng=1
XN1 m  on b  0    sg13_lv_nmos w=2u l=0.13u ng=1
XP  a  off b vsrc sg13_lv_pmos w=5u l=0.13u ng=1
.ends sense_gate

Vlogic   vddl      0        1.2
Vsensor  vdds      0        {vdd}
Cbank    bank_cap  0        {bank}
Vbank    vbank     bank_cap 0
XCHARGE  vbank     chg      vsrc vsrc sg13_lv_pmos w=6u l=0.13u ng=1
Vsense   vbank     sense_in 0
Xsense   sense_in  line     chsenen sense_off vsrc sense_gate
XSINVN   sense_off chsenen  0    0    sg13_lv_nmos w=0.3u l=0.13u ng=1
XSINVP   sense_off chsenen  vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------- dut --
Xdut line chslres chsen fin chsenen vdds 0 sensor_rise

* -------------------------------------------------------------- controls --
Vres     chslres   0 PWL(0 0 5n 0 5.1n 1.2 15n 1.2 15.1n 0)
Vsen     chsen     0 PWL(0 0 16n 0 16.1n 1.2)
Vchg     chg       0 0

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
tran 0.05n 700n 0 0.05n
let half = 0.5 * v(vdds)
meas tran first when v(fin)=half rise=1
meas tran trip find v(vbank) at=first
let chfin_ns = (first - 20n) * 1e9
echo chfin_ns = $&chfin_ns
echo trip_v = $&trip
.endc
.end
