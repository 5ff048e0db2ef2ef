charge bench of the tile, with the sensor on the switch block and bank grid beside it
* ============================================================================
* charge.sp                charge of the tile and of its parts, two events
* ============================================================================

.param vstart = 0.4
.param extra  = 1


* ------------------------------------------------------------------- tile --
* The trips, the settled bank and the tile's VDD energy come from cbank.
* Inside the tile the sensor's share of VDD and the sense-line current are
* inner nets, so the energy rows come from the parts below, which run the
* same first event beside it (third review, T4). CapB1 and CapB2 are inner
* nets of the tile and are put back at vstart through SW1 and SW2, so the
* tile's second event starts at 410 ns, after 190 ns of restore.
Xtile    vsrc t_vout t_vbank t_vdd 0 t_chswon t_dschswon t_sw1 t_sw2 t_chsen
+        t_dschsen t_chslres t_dschslset t_fin t_dschfin cbank
Vtile    t_vdd     0 {vdd}
Rtload   t_vout    0 1500
Ctload   t_vout    0 1p
Vtstart  t_start   0 {vstart}
Strest   t_vbank   t_start t_restore 0 ideal
Vtrst    t_restore 0 PWL(0 0 211n 0 211.1n 1.2 399n 1.2 399.1n 0)
.ic v(t_vbank)={vstart} v(xtile.CapB1)={vstart} v(xtile.CapB2)={vstart}
Vtres    t_chslres 0 PWL(0 1.2 10n 1.2 10.1n 0 400n 0 400.1n 1.2 410n 1.2 410.1n 0)
Vtdsw    t_dschswon 0 0
Vtdsen   t_dschsen 0 0
Vtset    t_dschslset 0 0
Vtsw1    t_sw1     0 {extra * vdd}
Vtsw2    t_sw2     0 {extra * vdd}
Vtclr    t_clear_a 0 PWL(0 0 210n 0 210.1n 1.2 211n 1.2 211.1n 0)
Vtrun    t_run_a   0 PWL(0 0 10n 0 10.1n 1.2 210n 1.2 210.1n 0 410n 0 410.1n 1.2 610n 1.2 610.1n 0)
Atadc    [t_clear_a t_run_a t_fin] [t_clear t_run t_fin_d] adc
Atlate   t_fin_d t_fin_late late
Atstop   [t_fin_late t_run] t_stop_set and2
Atlatch  t_stop_set t_clear one NULL NULL t_stop t_stopb latch
Atsense  [t_run t_stopb] t_sense_d and2
Aton     [t_run t_stopb] t_on_d and2
Atdac    [t_sense_d t_on_d] [t_chsen t_chswon] dac

* ------------------------------------------------------------------ parts --
.include $ROOT/benches/bank.inc

* --------------------------------------------------------------- supplies --
* The sensor has its own supply and reaches the switch block through a
* probe on ChSL, so its share of the event energy can be integrated.
Vsrc     vsrc      0    1.2
Vswitch  vdd_sw    0    {vdd}
Vsensor  vdds      0    {vdd}
Vline    chsl_sw   chsl 0
Vdschsl  dschsl_sw 0    0
Rload    vout      0    1500
Cload    vout      0    1p
.ic v(vbank)={vstart} v(capa)={vstart} v(capb1)={vstart} v(capb2)={vstart}

* ----------------------------------------------------------- bank restore --
* Bench switches put all three capacitors back at vstart between the events.
Vrest    rest      0    {vstart}
Srestore vbank     rest restore 0 ideal
Srest1   capb1_sw  rest restore 0 ideal
Srest2   capb2_sw  rest restore 0 ideal
.model ideal sw vt=0.6 vh=0.1 ron=1 roff=1e12

* -------------------------------------------------------------------- dut --
Xdut chsl chslres chsen fin chsenen vdds 0 sensor_rise

* --------------------------------------------------------------- controls --
* Each event: ChSLRes high for the 10 ns minimum reset of the sizing study,
* then ChSen and ChSwOn high. The latch drops both 5 ns after ChFin rises;
* the delay line is short by the bridges and gates on that path. The bank
* settles through SW1 and SW2 until 209 ns. The second event starts at
* 220 ns, after the bank is put back at vstart during its reset, and the
* gate then stays closed for 1 us.
Vres     chslres   0 PWL(0 1.2 10n 1.2 10.1n 0 210n 0 210.1n 1.2 220n 1.2 220.1n 0)
Vrst     restore   0 PWL(0 0 211n 0 211.1n 1.2 219n 1.2 219.1n 0)
Vdsw     dschswon  0 0
Vdsen    dschsen   0 0
Vsw1     sw1       0 {extra * vdd}
Vsw2     sw2       0 {extra * vdd}
Vclr     clear_a   0 PWL(0 0 210n 0 210.1n 1.2 211n 1.2 211.1n 0)
Vone     one_a     0 1.2
Vrun     run_a     0 PWL(0 0 10n 0 10.1n 1.2 210n 1.2 210.1n 0 220n 0 220.1n 1.2 420n 1.2 420.1n 0)
Aadc     [one_a clear_a run_a fin] [one clear run fin_d] adc
Alate    fin_d fin_late late
Astop    [fin_late run] stop_set and2
Alatch   stop_set clear one NULL NULL stop stopb latch
Asense   [run stopb] sense_d and2
Aon      [run stopb] on_d and2
Adac     [sense_d on_d] [chsen chswon] dac
.model adc   adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model dac   dac_bridge(out_low=0 out_high=1.2 t_rise=0.1n t_fall=0.1n)
.model late  d_buffer(rise_delay=4.875n fall_delay=10p)
.model and2  d_and(rise_delay=10p fall_delay=10p)
.model latch d_srlatch(sr_delay=10p enable_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
tran 0.1n 1640n 0 0.1n
let half = 0.5 * v(vdds)
meas tran first when v(fin)=half rise=1
meas tran second when v(fin)=half rise=2
meas tran parts_trip find v(vbank) at=first
let closed = first + 5n
meas tran t_first when v(t_fin)=half rise=1
meas tran t_second when v(t_fin)=half rise=2
meas tran trip find v(t_vbank) at=t_first
meas tran trip2 find v(t_vbank) at=t_second
meas tran settled find v(t_vbank) at=209n
let t_closed = t_first + 5n
let idle_from = second + 15n
let idle_to = second + 1005n

let supply_power = -v(vdds) * i(Vsensor)
let line_power = v(chsl) * i(Vline)
let bank_power = v(capa) * i(Vcapa) + v(capb1) * i(Vcapb1) + v(capb2) * i(Vcapb2)
let supply_current = -i(Vsensor)
* The tile's VDD energy is netted over the event. A charge event at tt
* nets -0.07 to -0.24 % of 25.2 pJ, because the rising bank returns more
* charge into VDD through the tile's couplings than the sensor and logic
* draw; counting only the instants where VDD delivers gives 3.5 to 4.0 %,
* which is the swing of that coupling rather than an energy.
let tile_power = -v(t_vdd) * i(Vtile)
meas tran tile_j integ tile_power from=0 to=$&t_closed
meas tran supply_j integ supply_power from=0 to=$&closed
meas tran line_j integ line_power from=0 to=$&closed
meas tran bank_j integ bank_power from=10n to=$&closed
meas tran idle avg supply_current from=$&idle_from to=$&idle_to

let sensor_pct = (supply_j + line_j) / 25.2p * 100
let bank_pj = bank_j * 1e12
let idle_na = idle * 1e9
let tile_pct = tile_j / 25.2p * 100
echo trip_v = $&trip
echo trip2_v = $&trip2
echo settled_v = $&settled
echo sensor_pct = $&sensor_pct
echo bank_pj = $&bank_pj
echo idle_na = $&idle_na
echo tile_pct = $&tile_pct
echo parts_trip_v = $&parts_trip
.endc
.end
