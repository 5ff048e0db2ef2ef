charge bench of sensor_rise with the bank already past the threshold
* ============================================================================
* charge_high.sp           gate opened onto a bank at 1.05 V
* ============================================================================

.param vstart = 1.05
.param extra  = 1

.include $ROOT/benches/bank.inc

* --------------------------------------------------------------- supplies --
Vsrc     vsrc      0    1.2
Vswitch  vdd_sw    0    {vdd}
Vsensor  vdds      0    {vdd}
Vline    chsl_sw   chsl 0
Vdschsl  dschsl_sw 0    0
Rload    vout      0    1500
Cload    vout      0    1p
.ic v(vbank)={vstart} v(capa)={vstart} v(capb1)={vstart} v(capb2)={vstart}

* -------------------------------------------------------------------- dut --
Xdut chsl chslres chsen fin chsenen vdds 0 sensor_rise

* --------------------------------------------------------------- controls --
* Reset for 10 ns, then ChSen with ChSwOn low. ChFin must rise within
* 20 ns of the open.
Vres     chslres   0 PWL(0 1.2 10n 1.2 10.1n 0)
Vsen     chsen     0 PWL(0 0 10n 0 10.1n 1.2)
Vcharge  chswon    0 0
Vdsw     dschswon  0 0
Vdsen    dschsen   0 0
Vsw1     sw1       0 {extra * vdd}
Vsw2     sw2       0 {extra * vdd}

* ------------------------------------------------------------ measurement --
.control
set num_threads=1
tran 0.05n 100n 0 0.05n
let half = 0.5 * v(vdds)
meas tran first when v(fin)=half rise=1
let chfin_ns = (first - 10n) * 1e9
echo chfin_ns = $&chfin_ns
.endc
.end
