unpowered bench of the tile
* ============================================================================
* unpowered.sp             one supply up while the other is at 0 V
* ============================================================================

.param order = 0
.param edge  = 100n

* ------------------------------------------------------------------- tile --
Xtile    vsrc vout vbank vdd 0 chswon dschswon sw1 sw2 chsen dschsen chslres
+        dschslset chfin dschfin cbank

* --------------------------------------------------------------- supplies --
* order 0 raises VSRC to 1.2 V by 200 ns with VDD at 0 V, and the bank is
* watched for 1 us after that. Orders 1 and 2 raise VDD from 100 ns to
* 200 ns with VSRC at 0 V, then DsChSLSet (1) or ChSLRes (2) at 300 ns.
.param vsrc_top = {ternary_fcn(order == 0, 1.2, 0)}
.param vdd_top  = {ternary_fcn(order == 0, 0, vdd)}
.param set_top  = {ternary_fcn(order == 1, vdd, 0)}
.param res_top  = {ternary_fcn(order == 2, vdd, 0)}
Vsrc     vsrc      0 PWL(0 0 {200n - edge} 0 200n {vsrc_top})
Vdd      vdd       0 PWL(0 0 100n 0 200n {vdd_top})
Vset     dschslset 0 PWL(0 0 300n 0 300.1n {set_top})
Vres     chslres   0 PWL(0 0 300n 0 300.1n {res_top})
Rload    vout      0 1500
Cload    vout      0 1p

* --------------------------------------------------------------- controls --
Vcharge  chswon    0 0
Vdsw     dschswon  0 0
Vsw1     sw1       0 0
Vsw2     sw2       0 0
Vdsen    dschsen   0 0
Vsen     chsen     0 0

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
tran 0.1n 1200n 0 1n
meas tran bank_high max v(vbank) from=0 to=1200n
meas tran out_high max v(vout) from=0 to=1200n
let leak_mv = 1000 * bank_high
if out_high > bank_high
  let leak_mv = 1000 * out_high
end
if leak_mv < 0
  let leak_mv = 0
end
echo leak_mv = $&leak_mv
.endc
.end
