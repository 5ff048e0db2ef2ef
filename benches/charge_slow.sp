charge slow-ramp bench of the tile
* ============================================================================
* charge_slow.sp           charge trip of the tile on a 0.1 mV/ns bank
* ============================================================================

.param vlow      = 0.4
.param vhigh     = 1.15
.param slope     = 1e5
.param ramp_from = 60n
.param ramp_to   = {ramp_from + (vhigh - vlow) / slope}

* ------------------------------------------------------------------- tile --
Xtile    vsrc vout vbank vdd 0 chswon dschswon sw1 sw2 chsen dschsen chslres
+        dschslset chfin dschfin cbank

* --------------------------------------------------------------- supplies --
* The bank is a source held at 0.4 V while the gate opens and then rising
* at 0.1 mV/ns, the slow limit of the sizing study. The tap floats for the
* whole 7.5 us ramp, so its leakage is in the trip.
Vsrc     vsrc      0 1.2
Vdd      vdd       0 {vdd}
Vramp    vbank     0 PWL(0 {vlow} {ramp_from} {vlow} {ramp_to} {vhigh})
Rload    vout      0 1500
Cload    vout      0 1p

* --------------------------------------------------------------- controls --
* Reset for 20 ns, twice the minimum, then ChSen from 30 ns.
Vres     chslres   0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
Vsen     chsen     0 PWL(0 0 30n 0 30.1n {vdd})
Vcharge  chswon    0 0
Vdsw     dschswon  0 0
Vdsen    dschsen   0 0
Vdset    dschslset 0 0
Vsw1     sw1       0 {vdd}
Vsw2     sw2       0 {vdd}

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
tran 0.5n 7660n 0 0.5n
let half = 0.5 * v(vdd)
meas tran finished when v(chfin)=half rise=1 td=30n
meas tran trip find v(vbank) at=finished
echo trip_v = $&trip
.endc
.end
