hold bench of the tile
* ============================================================================
* hold.sp                  bank held at 1.0 V with every switch off
* ============================================================================

.param vsrc_v = 1.2
.param train  = 0

* ------------------------------------------------------------------- tile --
Xtile    vsrc vout vbank vdd 0 chswon dschswon sw1 sw2 chsen dschsen chslres
+        dschslset chfin dschfin cbank

* --------------------------------------------------------------- supplies --
Vsrc     vsrc      0 {vsrc_v}
Vdd      vdd       0 {vdd}
Rload    vout      0 1500
Cload    vout      0 1p

* --------------------------------------------------------------- controls --
* With train = 1, ten charge and discharge events with SW1 and SW2 on run
* in the first 2 us. CapB1 and CapB2 are inner nets of the tile, so a bench
* switch then empties the bank with SW1 and SW2 on until 2.3 us, SW1 and
* SW2 open, and a second bench switch puts VBANK alone at 1.0 V. The hold
* starts when it opens at 2.4 us.
Vcharge  chswon    0 PULSE(0 {train * vdd} 100n 0.1n 0.1n 40n 200n 10)
Vdsw     dschswon  0 PULSE(0 {train * vdd} 160n 0.1n 0.1n 80n 200n 10)
Vsw1     sw1       0 PWL(0 0 50n 0 50.1n {train * vdd} 2050n {train * vdd} 2050.1n {vdd} 2300n {vdd} 2300.1n 0)
Vsw2     sw2       0 PWL(0 0 50n 0 50.1n {train * vdd} 2050n {train * vdd} 2050.1n {vdd} 2300n {vdd} 2300.1n 0)
Vdsen    dschsen   0 0
Vsen     chsen     0 0
Vres     chslres   0 0
Vdset    dschslset 0 0

* ----------------------------------------------------------- bank restore --
Vfull    full      0 1.0
Sempty   vbank     0    empty   0 ideal
Srestore vbank     full restore 0 ideal
Vempty   empty     0 PWL(0 0 2060n 0 2060.1n 1 2290n 1 2290.1n 0)
Vrestore restore   0 PWL(0 0 2310n 0 2310.1n 1 2399.9n 1 2400n 0)
.model ideal sw vt=0.5 vh=0.1 ron=1 roff=1e15
.ic v(vbank)=1.0

* ------------------------------------------------------------ measurement --
* The fall and the rise are each clipped at zero, so a bank that only
* rises prints no droop.
.control
set num_threads=1
tran 0.2n 12410n 0 5n
meas tran start find v(vbank) at=2410n
meas tran lowest min v(vbank) from=2410n to=12410n
meas tran highest max v(vbank) from=2410n to=12410n
let droop_mv = (start - lowest) * 1000
let rise_mv = (highest - start) * 1000
if droop_mv < 0
  let droop_mv = 0
end
if rise_mv < 0
  let rise_mv = 0
end
echo droop_mv = $&droop_mv
echo rise_mv = $&rise_mv
.endc
.end
