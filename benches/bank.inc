* ============================================================================
* bank.inc                 bank grid and switch block shared by the benches
* ============================================================================
* Each capacitor reaches the switch block through a zero-volt probe, so a
* bench can integrate the energy into it.

* ------------------------------------------------------------------- bank --
Xgrid     capa     capb1 capb2 0 capgrid_r18_c14_d1_s14p38
Vcapa     vbank    capa  0
Vcapb1    capb1_sw capb1 0
Vcapb2    capb2_sw capb2 0

* --------------------------------------------------------------- switches --
Xswitches vsrc vout vbank vdd_sw 0 chswon dschswon sw1 sw2 dschsen chsenen
+         capb1_sw capb2_sw chsl_sw dschsl_sw switches
