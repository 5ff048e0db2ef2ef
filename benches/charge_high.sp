charge bench of the tile onto a bank already above the trip
* ============================================================================
* charge_high.sp           ChSen opened onto a bank at 1.05 V
* ============================================================================

.param vstart = 1.05
.param extra  = 1

* ------------------------------------------------------------------- tile --
Xtile    vsrc vout vbank vdd 0 chswon dschswon sw1 sw2 chsen dschsen chslres
+        dschslset chfin dschfin cbank

* --------------------------------------------------------------- supplies --
Vsrc     vsrc      0 1.2
Vdd      vdd       0 {vdd}
Rload    vout      0 1500
Cload    vout      0 1p
.ic v(vbank)={vstart}

* --------------------------------------------------------------- controls --
* Reset for 10 ns, then ChSen with ChSwOn low. ChFin must rise within
* 20 ns of the open.
Vres     chslres   0 PWL(0 1.2 10n 1.2 10.1n 0)
Vsen     chsen     0 PWL(0 0 10n 0 10.1n 1.2)
Vcharge  chswon    0 0
Vdsw     dschswon  0 0
Vdsen    dschsen   0 0
Vdset    dschslset 0 0
Vsw1     sw1       0 {extra * vdd}
Vsw2     sw2       0 {extra * vdd}

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
tran 0.05n 100n 0 0.05n
let half = 0.5 * v(vdd)
meas tran first when v(chfin)=half rise=1
let chfin_ns = (first - 10n) * 1e9
echo chfin_ns = $&chfin_ns
.endc
.end
