charge bench of sensor_rise on a 60 pF bench bank
* ============================================================================
* charge.sp                charge sensor on a bench bank, two events
* ============================================================================

.param vstart = 0.4
.param bank   = 60p

* ------------------------------------------------------------------ bank --
* Switch sizes are those of sizing/switches.toml. The restore switch is a
* bench part: it puts the bank back at vstart between the two events.
.subckt sense_gate a b on off vsrc
XN0 a  on m  0    sg13_lv_nmos w=2u l=0.13u ng=1
XN1 m  on b  0    sg13_lv_nmos w=2u l=0.13u ng=1
XP  a  off b vsrc sg13_lv_pmos w=5u l=0.13u ng=1
.ends sense_gate

Vsrc     vsrc      0        1.2
Vlogic   vddl      0        1.2
Vsensor  vdds      0        {vdd}
Vrest    rest      0        {vstart}
Cbank    bank_cap  0        {bank}
Vbank    vbank     bank_cap 0
XCHARGE  vbank     chg      vsrc vsrc sg13_lv_pmos w=6u l=0.13u ng=1
Vsense   vbank     sense_in 0
Xsense   sense_in  line     chsenen sense_off vsrc sense_gate
XSINVN   sense_off chsenen  0    0    sg13_lv_nmos w=0.3u l=0.13u ng=1
XSINVP   sense_off chsenen  vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1
Srestore vbank     rest     restore 0 ideal
.model ideal sw vt=0.6 vh=0.1 ron=1 roff=1e12
.ic v(vbank)={vstart} v(bank_cap)={vstart}

* ------------------------------------------------------------------- dut --
Xdut line chslres chsen fin chsenen vdds 0 sensor_rise

* -------------------------------------------------------------- controls --
* Each event: ChSLRes high for the 10 ns minimum reset of the sizing study,
* then ChSen high with the charge switch on. The latch closes ChSen and the
* switch 5 ns after ChFin rises; the delay line is short by the bridges and
* gates on that path. The second event starts at 220 ns, after the bank is
* put back at vstart during its reset, and the gate then stays closed for
* 1 us.
Vres   chslres   0 PWL(0 1.2 10n 1.2 10.1n 0 210n 0 210.1n 1.2 220n 1.2 220.1n 0)
Vrst   restore   0 PWL(0 0 211n 0 211.1n 1.2 219n 1.2 219.1n 0)
Vclr   clear_a   0 PWL(0 0 210n 0 210.1n 1.2 211n 1.2 211.1n 0)
Vone   one_a     0 1.2
Vrun   run_a     0 PWL(0 0 10n 0 10.1n 1.2 210n 1.2 210.1n 0 220n 0 220.1n 1.2 420n 1.2 420.1n 0)
Aadc   [one_a clear_a run_a fin] [one clear run fin_d] adc
Alate  fin_d fin_late late
Astop  [fin_late run] stop_set and2
Alatch stop_set clear one NULL NULL stop stopb latch
Asense [run stopb] sense_d and2
Aon    [run stopb] chg_d nand2
Adac   [sense_d chg_d] [chsen chg] dac
.model adc   adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model dac   dac_bridge(out_low=0 out_high=1.2 t_rise=0.1n t_fall=0.1n)
.model late  d_buffer(rise_delay=4.875n fall_delay=10p)
.model and2  d_and(rise_delay=10p fall_delay=10p)
.model nand2 d_nand(rise_delay=10p fall_delay=10p)
.model latch d_srlatch(sr_delay=10p enable_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
tran 0.05n 1440n 0 0.05n
let half = 0.5 * v(vdds)
meas tran first when v(fin)=half rise=1
meas tran second when v(fin)=half rise=2
meas tran trip find v(vbank) at=first
meas tran trip2 find v(vbank) at=second
let closed = first + 5n
let idle_from = second + 15n
let idle_to = second + 1005n
let supply_power = -v(vdds) * i(Vsensor)
let line_power = v(vbank) * i(Vsense)
let bank_power = v(vbank) * i(Vbank)
let supply_current = -i(Vsensor)
meas tran supply_j integ supply_power from=0 to=$&closed
meas tran line_j integ line_power from=0 to=$&closed
meas tran bank_j integ bank_power from=10n to=$&closed
meas tran idle avg supply_current from=$&idle_from to=$&idle_to
let sensor_pct = (supply_j + line_j) / 25.2p * 100
let bank_pj = bank_j * 1e12
let idle_na = idle * 1e9
echo trip_v = $&trip
echo trip2_v = $&trip2
echo sensor_pct = $&sensor_pct
echo bank_pj = $&bank_pj
echo idle_na = $&idle_na
.endc
.end
