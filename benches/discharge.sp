discharge bench of the tile, with the sensor on the switch block and bank grid beside it
* ============================================================================
* discharge.sp             discharge of the tile and of its parts, one event
* ============================================================================

.param vstart = 1.0
.param extra  = 1


* ------------------------------------------------------------------- tile --
* The trips, the settled bank and the tile's VDD energy come from cbank.
* Inside the tile the sensor's share of VDD and the sense-line current are
* inner nets, so the energy rows come from the parts below, which run the
* same event beside it (third review, T4).
Xtile    vsrc t_vout t_vbank t_vdd 0 t_chswon t_dschswon t_sw1 t_sw2 t_chsen
+        t_dschsen t_chslres t_dschslset t_chfin t_fin cbank
Vtile    t_vdd     0 {vdd}
Rtload   t_vout    0 1500
Ctload   t_vout    0 1p
Vtstart  t_start   0 {vstart}
Stset    t_vbank   t_start t_preset 0 ideal
Vtpre    t_preset  0 PWL(0 1 8n 1 8.1n 0)
.model ideal sw vt=0.5 vh=0.1 ron=1 roff=1e12
.ic v(t_vbank)={vstart} v(xtile.CapB1)={vstart} v(xtile.CapB2)={vstart}
Vtset    t_dschslset 0 PWL(0 0 10n 0 10.1n 1.2 35n 1.2 35.1n 0)
Vtchg    t_chswon  0 0
Vtchsen  t_chsen   0 0
Vtres    t_chslres 0 0
Vtsw1    t_sw1     0 {extra * vdd}
Vtsw2    t_sw2     0 {extra * vdd}
Atadc    [sense_a switch_a t_fin] [t_sense_run t_switch_run t_fin_d] adc
Atlate   t_fin_d t_fin_late late
Atstop   [t_fin_late t_sense_run] t_stop_set and2
Atlatch  t_stop_set zero one NULL NULL t_stop t_stopb latch
Atsense  [t_sense_run t_stopb] t_sense_d and2
Aton     [t_switch_run t_stopb] t_on_d and2
Atdac    [t_sense_d t_on_d] [t_dschsen t_dschswon] dac

* ------------------------------------------------------------------ parts --
.include $ROOT/benches/bank.inc

* --------------------------------------------------------------- supplies --
* The sensor has its own supply and reaches the switch block through a
* probe on DsChSL, so its share of the event energy can be integrated.
Vsrc     vsrc      0      1.2
Vswitch  vdd_sw    0      {vdd}
Vsensor  vdds      0      {vdd}
Vline    dschsl_sw dschsl 0
Vchsl    chsl_sw   0      0
Rload    vout      0      1500
Cload    vout      0      1p
.ic v(vbank)={vstart} v(capa)={vstart} v(capb1)={vstart} v(capb2)={vstart} v(dschsl)=0

* -------------------------------------------------------------------- dut --
Xdut dschsl dschslset dschsen fin vdds 0 sensor_fall

* --------------------------------------------------------------- controls --
* DsChSLSet from 10 ns, DsChSen from 30 ns while DsChSLSet is still high,
* DsChSLSet released at 35 ns and the discharge switch on at 40 ns. The
* latch closes DsChSen and the switch 5 ns after DsChFin rises; the delay
* line is short by the bridges and gates on that path. The gate then stays
* closed for 1 us, over which the sensor's VDD current is averaged and the
* three capacitors settle through SW1 and SW2.
Vset     dschslset 0 PWL(0 0 10n 0 10.1n 1.2 35n 1.2 35.1n 0)
Vcharge  chswon    0 0
Venable  chsenen   0 0
Vsw1     sw1       0 {extra * vdd}
Vsw2     sw2       0 {extra * vdd}
Vone     one_a     0 1.2
Vzero    zero_a    0 0
Vsrun    sense_a   0 PWL(0 0 30n 0 30.1n 1.2 400n 1.2 400.1n 0)
Vdrun    switch_a  0 PWL(0 0 40n 0 40.1n 1.2 400n 1.2 400.1n 0)
Aadc     [one_a zero_a sense_a switch_a fin] [one zero sense_run switch_run fin_d] adc
Alate    fin_d fin_late late
Astop    [fin_late sense_run] stop_set and2
Alatch   stop_set zero one NULL NULL stop stopb latch
Asense   [sense_run stopb] sense_d and2
Aon      [switch_run stopb] on_d and2
Adac     [sense_d on_d] [dschsen dschswon] dac
.model adc   adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model dac   dac_bridge(out_low=0 out_high=1.2 t_rise=0.1n t_fall=0.1n)
.model late  d_buffer(rise_delay=4.875n fall_delay=10p)
.model and2  d_and(rise_delay=10p fall_delay=10p)
.model latch d_srlatch(sr_delay=10p enable_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
tran 0.1n 1200n 0 0.1n
let half = 0.5 * v(vdds)
meas tran acknowledged when v(fin)=half fall=1
meas tran finished when v(fin)=half rise=1
meas tran parts_trip find v(vbank) at=finished
let closed = finished + 5n
let idle_from = finished + 15n
let idle_to = finished + 1005n
meas tran t_acknowledged when v(t_fin)=half fall=1
meas tran t_finished when v(t_fin)=half rise=1
meas tran trip find v(t_vbank) at=t_finished
let t_closed = t_finished + 5n
let t_settle = t_finished + 1005n
meas tran settled find v(t_vbank) at=t_settle
meas tran core_peak max v(xtile.xfall.x) from=5n to=$&t_settle

let supply_power = -v(vdds) * i(Vsensor)
let line_power = v(dschsl) * i(Vline)
let bank_power = v(capa) * i(Vcapa) + v(capb1) * i(Vcapb1) + v(capb2) * i(Vcapb2)
let supply_current = -i(Vsensor)
* The tile's VDD energy is netted over the event, as in the charge bench.
let tile_power = -v(t_vdd) * i(Vtile)
meas tran tile_j integ tile_power from=10n to=$&t_closed
meas tran supply_j integ supply_power from=10n to=$&closed
meas tran line_j integ line_power from=10n to=$&closed
meas tran bank_j integ bank_power from=10n to=$&closed
meas tran idle avg supply_current from=$&idle_from to=$&idle_to

let sensor_pct = (supply_j + line_j) / 25.2p * 100
let bank_pj = bank_j * 1e12
let idle_na = idle * 1e9
let tile_pct = tile_j / 25.2p * 100
echo trip_v = $&trip
echo settled_v = $&settled
echo sensor_pct = $&sensor_pct
echo bank_pj = $&bank_pj
echo idle_na = $&idle_na
echo tile_pct = $&tile_pct
echo parts_trip_v = $&parts_trip
echo core_peak_v = $&core_peak
.endc
.end
