pmos stack against one finger
* ============================================================================
* stack.sp                 pRef stack against a single finger
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.temp 27

Vdd vdd 0 1.2
Vg  g   0 0.4

* ------------------------------------------------------------------ stack --
Vx2 x2  0 0.6
XS1 vdd g  s1 vdd sg13_lv_pmos w=0.3u l=0.4u ng=1
XS2 s1  g  x2 vdd sg13_lv_pmos w=0.3u l=0.4u ng=1

* ----------------------------------------------------------------- finger --
Vx1 x1  0 0.6
XF  vdd g  x1 vdd sg13_lv_pmos w=0.3u l=0.4u ng=1

.control
set num_threads=1
foreach gate 0.35 0.45 0.55
  alter Vg dc=$gate
  op
  let stack_over_half_finger = i(Vx2) / (i(Vx1) / 2)
  echo gate $gate stack_over_half_finger = $&stack_over_half_finger
end
.endc
.end
