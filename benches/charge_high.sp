charge bench of sensor_rise with the bank already past the threshold
* ============================================================================
* charge_high.sp           gate opened onto a bank at 1.05 V
* ============================================================================

.param vstart = 1.05
.param bank   = 60p

Vsrc     vsrc      0        1.2
.ic v(vbank)={vstart} v(bank_cap)={vstart}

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
* Reset for 10 ns, then ChSen with the charge switch off: ChFin must rise
* within 20 ns of the open.
Vres     chslres   0 PWL(0 1.2 10n 1.2 10.1n 0)
Vsen     chsen     0 PWL(0 0 10n 0 10.1n 1.2)
Vchg     chg       0 1.2

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
tran 0.05n 100n 0 0.05n
let half = 0.5 * v(vdds)
meas tran first when v(fin)=half rise=1
let chfin_ns = (first - 10n) * 1e9
echo chfin_ns = $&chfin_ns
.endc
.end
