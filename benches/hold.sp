hold bench of the switch block on the bank grid
* ============================================================================
* hold.sp                  bank held at 1.0 V with every switch off
* ============================================================================

.param vsrc_v = 1.2
.param train  = 0

.include $ROOT/benches/bank.inc

* --------------------------------------------------------------- supplies --
* Both sense lines sit at VSS, where the sensors hold them while their
* gates are closed.
Vsrc     vsrc      0 {vsrc_v}
Vswitch  vdd_sw    0 {vdd}
Vchsl    chsl_sw   0 0
Vdschsl  dschsl_sw 0 0
Rload    vout      0 1500
Cload    vout      0 1p

* --------------------------------------------------------------- controls --
* With train = 1, ten charge and discharge events with SW1 and SW2 on run
* in the first 2 us. Every control is low from 2.05 us, the bench switches
* then put VBANK at 1.0 V and CapB1 and CapB2 at 0 V, and the hold starts
* when they open at 2.2 us.
Vcharge  chswon    0 PULSE(0 {train * vdd} 100n 0.1n 0.1n 40n 200n 10)
Vdsw     dschswon  0 PULSE(0 {train * vdd} 160n 0.1n 0.1n 80n 200n 10)
Vsw1     sw1       0 PWL(0 0 50n 0 50.1n {train * vdd} 2050n {train * vdd} 2050.1n 0)
Vsw2     sw2       0 PWL(0 0 50n 0 50.1n {train * vdd} 2050n {train * vdd} 2050.1n 0)
Vdsen    dschsen   0 0
Venable  chsenen   0 0

* ----------------------------------------------------------- bank restore --
Vfull    full      0 1.0
Srestore vbank     full restore 0 ideal
Sclear1  capb1_sw  0    restore 0 ideal
Sclear2  capb2_sw  0    restore 0 ideal
Vrestore restore   0 PWL(0 0 2100n 0 2100.1n 1 2199.9n 1 2200n 0)
.model ideal sw vt=0.5 vh=0.1 ron=1 roff=1e15
.ic v(vbank)=1.0 v(capa)=1.0 v(capb1)=0 v(capb2)=0

* ------------------------------------------------------------ measurement --
* The fall and the rise are each clipped at zero, so a bank that only
* rises prints no droop.
.control
set num_threads=1
tran 0.2n 12210n 0 5n
meas tran start find v(vbank) at=2210n
meas tran lowest min v(vbank) from=2210n to=12210n
meas tran highest max v(vbank) from=2210n to=12210n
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
