charge interlock bench of the tile, ChSen before ChSLRes falls
* ============================================================================
* charge_interlock.sp      ChSen raised while ChSLRes is still high
* ============================================================================

.param vstart = 0.4
.param extra  = 1

* ------------------------------------------------------------------- tile --
Xtile    vsrc vout vbank vdd 0 chswon dschswon sw1 sw2 chsen dschsen chslres
+        dschslset chfin dschfin cbank

* --------------------------------------------------------------- supplies --
Vsrc     vsrc      0    1.2
Rload    vout      0    1500
Cload    vout      0    1p
Vdd      vdd       0    {vdd}
.ic v(vbank)={vstart}

* --------------------------------------------------------------- controls --
* ChSen rises at 10 ns, 20 ns before ChSLRes falls; ChSwOn waits for
* ChSLRes. ChSenEn must stay low until then.
Vres     chslres   0 PWL(0 1.2 30n 1.2 30.1n 0)
Vdsw     dschswon  0 0
Vdsen    dschsen   0 0
Vdset    dschslset 0 0
Vsw1     sw1       0 {extra * vdd}
Vsw2     sw2       0 {extra * vdd}
Vone     one_a     0 1.2
Vzero    zero_a    0 0
Vrun     run_a     0 PWL(0 0 10n 0 10.1n 1.2 230n 1.2 230.1n 0)
Vcharge  charge_a  0 PWL(0 0 30n 0 30.1n 1.2 230n 1.2 230.1n 0)
Aadc     [one_a zero_a run_a charge_a chfin] [one zero run charge_ok fin_d] adc
Alate    fin_d fin_late late
Astop    [fin_late run] stop_set and2
Alatch   stop_set zero one NULL NULL stop stopb latch
Asense   [run stopb] sense_d and2
Aon      [charge_ok stopb] on_d and2
Adac     [sense_d on_d] [chsen chswon] dac
.model adc   adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model dac   dac_bridge(out_low=0 out_high=1.2 t_rise=0.1n t_fall=0.1n)
.model late  d_buffer(rise_delay=4.875n fall_delay=10p)
.model and2  d_and(rise_delay=10p fall_delay=10p)
.model latch d_srlatch(sr_delay=10p enable_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
tran 0.05n 240n 0 0.05n
let half = 0.5 * v(vdd)
meas tran early max v(xtile.ChSenEn) from=10n to=29.9n
meas tran first when v(chfin)=half rise=1
meas tran trip find v(vbank) at=first
let enable_v = (early + abs(early)) / 2
echo trip_v = $&trip
echo enable_v = $&enable_v
.endc
.end
