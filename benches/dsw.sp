dsw bench of the tile
* ============================================================================
* dsw.sp                   discharge-switch drop at a 0.5 V bank
* ============================================================================

* ------------------------------------------------------------------- tile --
Xtile    vsrc vout vbank vdd 0 chswon dschswon sw1 sw2 chsen dschsen chslres
+        dschslset chfin dschfin cbank

* ------------------------------------------------------------------ bank --
Vsrc     vsrc      0 1.2
Vdd      vdd       0 {vdd}
Vbank    vbank     0 0.5
Rload    vout      0 1500
Cload    vout      0 1p

* --------------------------------------------------------------- controls --
Vcharge  chswon    0 0
Vdsw     dschswon  0 {vdd}
Vsw1     sw1       0 {vdd}
Vsw2     sw2       0 {vdd}
Vdsen    dschsen   0 0
Vsen     chsen     0 0
Vres     chslres   0 0
Vdset    dschslset 0 0

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
op
let drop_pct = (0.5 - v(vout)) / 0.5 * 100
echo drop_pct = $&drop_pct
.endc
.end
