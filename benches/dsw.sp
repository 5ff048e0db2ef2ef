dsw bench of the switch block on the bank grid
* ============================================================================
* dsw.sp                   discharge-switch drop at a 0.5 V bank
* ============================================================================

.include $ROOT/benches/bank.inc

* --------------------------------------------------------------- supplies --
Vsrc     vsrc      0 1.2
Vswitch  vdd_sw    0 {vdd}
Vbank    vbank     0 0.5
Vchsl    chsl_sw   0 0
Vdschsl  dschsl_sw 0 0
Rload    vout      0 1500
Cload    vout      0 1p

* --------------------------------------------------------------- controls --
Vcharge  chswon    0 0
Vdsw     dschswon  0 {vdd}
Vsw1     sw1       0 {vdd}
Vsw2     sw2       0 {vdd}
Vdsen    dschsen   0 0
Venable  chsenen   0 0

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
op
let drop_pct = (0.5 - v(vout)) / 0.5 * 100
echo drop_pct = $&drop_pct
.endc
.end
