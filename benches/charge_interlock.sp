charge interlock bench of sensor_rise, ChSen before ChSLRes falls
* ============================================================================
* charge_interlock.sp      ChSen raised while ChSLRes is still high
* ============================================================================

.param vstart = 0.4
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
* ChSen rises at 10 ns, 20 ns before ChSLRes falls; the charge switch waits
* for ChSLRes. ChSenEn must stay low until then.
Vres     chslres   0 PWL(0 1.2 30n 1.2 30.1n 0)
Vone     one_a     0 1.2
Vzero    zero_a    0 0
Vrun     run_a     0 PWL(0 0 10n 0 10.1n 1.2 230n 1.2 230.1n 0)
Vcharge  charge_a  0 PWL(0 0 30n 0 30.1n 1.2 230n 1.2 230.1n 0)
Aadc   [one_a run_a fin] [one run fin_d] adc
Alate  fin_d fin_late late
Astop  [fin_late run] stop_set and2
Alatch stop_set zero one NULL NULL stop stopb latch
Azero  [zero_a] [zero] adc
Asense [run stopb] sense_d and2
Aon    [charge_ok stopb] chg_d nand2
Aok    [charge_a] [charge_ok] adc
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
tran 0.05n 240n 0 0.05n
let half = 0.5 * v(vdds)
meas tran early max v(chsenen) from=10n to=29.9n
meas tran first when v(fin)=half rise=1
meas tran trip find v(vbank) at=first
let enable_v = (early + abs(early)) / 2
echo trip_v = $&trip
echo enable_v = $&enable_v
.endc
.end
