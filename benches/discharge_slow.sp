discharge slow-ramp bench of the tile
* ============================================================================
* discharge_slow.sp        discharge trip of the tile on a 0.1 mV/ns bank
* ============================================================================

.param vtop      = 0.7
.param vbottom   = 0.25
.param slope     = 1e5
.param ramp_from = 50n
.param ramp_to   = {ramp_from + (vtop - vbottom) / slope}

* ------------------------------------------------------------------- tile --
Xtile    vsrc vout vbank vdd 0 chswon dschswon sw1 sw2 chsen dschsen chslres
+        dschslset chfin dschfin cbank

* --------------------------------------------------------------- supplies --
* The bank is a source falling at 0.1 mV/ns, the slow limit of the sizing
* study, so the trip is the static one. It reaches the sensor through the
* tile's DsChSen gate.
Vsrc     vsrc      0 1.2
Vdd      vdd       0 {vdd}
Vramp    vbank     0 PWL(0 {vtop} {ramp_from} {vtop} {ramp_to} {vbottom})
Rload    vout      0 1500
Cload    vout      0 1p

* --------------------------------------------------------------- controls --
* Set from 10 ns, DsChSen from 30 ns while the set is still high, set
* released at 35 ns; the ramp starts 15 ns later.
Vset     dschslset 0 PWL(0 0 10n 0 10.1n {vdd} 35n {vdd} 35.1n 0)
Vdsen    dschsen   0 PWL(0 0 30n 0 30.1n {vdd})
Vcharge  chswon    0 0
Vdsw     dschswon  0 0
Vsen     chsen     0 0
Vres     chslres   0 0
Vsw1     sw1       0 {vdd}
Vsw2     sw2       0 {vdd}

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
tran 0.5n 4650n 0 0.5n
let half = 0.5 * v(vdd)
meas tran acknowledged when v(dschfin)=half fall=1
meas tran finished when v(dschfin)=half rise=1 td=40n
meas tran trip find v(vbank) at=finished
echo trip_v = $&trip
.endc
.end
