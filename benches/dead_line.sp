dead-line bench of the tile, bank at 0 V
* ============================================================================
* dead_line.sp             both sensors of the tile on an empty bank
* ============================================================================

.param ramp = 0

* ------------------------------------------------------------------- tile --
Xtile    vsrc vout vbank vdd 0 chswon dschswon sw1 sw2 chsen dschsen chslres
+        dschslset chfin dschfin cbank

* --------------------------------------------------------------- supplies --
* ramp = 1 brings VDD up from 0 V over 1 us; ramp = 0 holds it steady. The
* shares are taken over VDD plus 1 uV, which keeps the start defined. Both
* outputs are judged from 0.5 us on, where VDD is at least half up.
Vsrc     vsrc      0 1.2
Vdd      vdd       0 PWL(0 {vdd * (1 - ramp)} 1u {vdd})
Vbank    vbank     0 0
Rload    vout      0 1500
Cload    vout      0 1p
.ic v(xtile.CapB1)=0 v(xtile.CapB2)=0

* --------------------------------------------------------------- controls --
Vcharge  chswon    0 0
Vdsw     dschswon  0 0
Vsw1     sw1       0 0
Vsw2     sw2       0 0
Vdsen    dschsen   0 PWL(0 0 10n 0 11n 1.2)
Vdset    dschslset 0 0
Vres     chslres   0 PWL(0 0 5n 0 5.1n 1.2 15n 1.2 15.1n 0)
Vsen     chsen     0 PWL(0 0 16n 0 17n 1.2)

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
tran 0.5n 1200n 0 0.5n
let fall_share = v(dschfin) / (v(vdd) + 1u)
let rise_share = v(chfin) / (v(vdd) + 1u)
meas tran lowest min fall_share from=500n to=1200n
meas tran highest max rise_share from=500n to=1200n
let chfin_share = (highest + abs(highest)) / 2
echo dschfin_share = $&lowest
echo chfin_share = $&chfin_share
.endc
.end
