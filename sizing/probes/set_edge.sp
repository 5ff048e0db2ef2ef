set edge of the discharge sensor, at one corner
* ============================================================================
* set_edge.sp              DsChSL set edge against the core node x
* ============================================================================
* Runs on the drawn view of sensor_fall in build/prim, so `make views` must
* come first. 5 fF on DsChSL stands for the tile's wiring and its DsChSen
* gate. `make probes` runs it at five PVT points by replacing the corner and
* temperature lines below.

.lib cornerMOSlv.lib mos_tt
.temp 27
.include ../prim/sensor_fall.spice

Vdd   vdd       0 1.2
Vctl  ctl       0 PWL(0 0 10n 0 10.05n 1 35n 1 35.05n 0)
Bset  dschslset 0 V = v(ctl) * v(vdd)
Xdut  dschsl dschslset 0 dschfin vdd 0 sensor_fall
Cline dschsl    0 5f
.ic v(dschsl)=0

.control
set num_threads=1
foreach supply 1.2 1.26
  alter Vdd dc=$supply
  tran 0.01n 60n
  let low = 0.1 * $supply
  let high = 0.9 * $supply
  let half = 0.5 * $supply
  meas tran core_peak max v(xdut.x) from=5n to=60n
  meas tran line_low when v(dschsl)=low rise=1
  meas tran line_high when v(dschsl)=high rise=1
  meas tran acknowledged when v(dschfin)=half fall=1
  let line_rise_ns = (line_high - line_low) * 1e9
  let acknowledge_ns = (acknowledged - 10.025n) * 1e9
  echo set_edge vdd $supply core_peak_v = $&core_peak
  echo set_edge vdd $supply line_rise_ns = $&line_rise_ns
  echo set_edge vdd $supply acknowledge_ns = $&acknowledge_ns
end
.endc
.end
