interlock bench of the tile: order of the charge and discharge switches
* ============================================================================
* interlock.sp             ChSwOn raised and lowered during a discharge
* ============================================================================

* ------------------------------------------------------------------- tile --
Xtile    vsrc vout vbank vdd 0 chswon dschswon sw1 sw2 chsen dschsen chslres
+        dschslset chfin dschfin cbank

* ------------------------------------------------------------------ bank --
Vsrc     vsrc     0 1.2
Vdd      vdd      0 {vdd}
Rload    vout     0 1500
Cload    vout     0 1p
Vsw1     sw1      0 0
Vsw2     sw2      0 0
Vdsen    dschsen  0 0
Vsen     chsen    0 0
Vres     chslres  0 0
Vdset    dschslset 0 0
* CapB1 and CapB2 float behind the open SW1 and SW2, so they get a start.
.ic v(vbank)=0.8 v(xtile.CapB1)=0 v(xtile.CapB2)=0

* -------------------------------------------------------------- controls --
* DsChSwOn stays high from 10 ns. ChSwOn rises at 50 ns, which must turn
* the discharge gate off before the charge PMOS on, and falls at 100 ns,
* which must turn the charge PMOS off before the discharge gate on.
Vdsw     dschswon 0 PWL(0 0 10n 0 10.1n {vdd})
Vchg     chswon   0 PWL(0 0 50n 0 50.05n {vdd} 100n {vdd} 100.05n 0)

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
tran 5p 150n 0 5p
let half = 0.5 * v(vdd)
let source_half = 0.6
meas tran discharge_off when v(xtile.xswitches.dsw_pg)=half rise=1
meas tran charge_on when v(xtile.xswitches.charge_gate)=source_half fall=1
meas tran charge_off when v(xtile.xswitches.charge_gate)=source_half rise=1
meas tran discharge_on when v(xtile.xswitches.dsw_on)=half rise=2
let make_gap_ps = (charge_on - discharge_off) * 1e12
let break_gap_ps = (discharge_on - charge_off) * 1e12
echo make_gap_ps = $&make_gap_ps
echo break_gap_ps = $&break_gap_ps
.endc
.end
