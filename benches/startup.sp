start-up bench of the tile: bank at 0 V, source applied
* ============================================================================
* startup.sp               charge of the tile from 0 V with the source applied
* ============================================================================

.param extra = 1

* ------------------------------------------------------------------- tile --
Xtile    vsrc vout vbank vdd 0 chswon dschswon sw1 sw2 chsen dschsen chslres
+        dschslset chfin dschfin cbank

* --------------------------------------------------------------- supplies --
* The 1.2 V source is applied at 20 ns with ChSwOn and ChSen already high,
* after a 10 ns ChSLRes pulse.
Vsrc     vsrc      0 PWL(0 0 20n 0 21n 1.2)
Vdd      vdd       0 {vdd}
Rload    vout      0 1500
Cload    vout      0 1p
.ic v(vbank)=0

* --------------------------------------------------------------- controls --
Vres     chslres   0 PWL(0 0 5n 0 5.1n 1.2 15n 1.2 15.1n 0)
Vsen     chsen     0 PWL(0 0 16n 0 16.1n 1.2)
Vcharge  chswon    0 1.2
Vdsw     dschswon  0 0
Vdsen    dschsen   0 0
Vdset    dschslset 0 0
Vsw1     sw1       0 {extra * vdd}
Vsw2     sw2       0 {extra * vdd}

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
tran 0.05n 700n 0 0.05n
let half = 0.5 * v(vdd)
meas tran first when v(chfin)=half rise=1
meas tran trip find v(vbank) at=first
let chfin_ns = (first - 20n) * 1e9
echo chfin_ns = $&chfin_ns
echo trip_v = $&trip
.endc
.end
