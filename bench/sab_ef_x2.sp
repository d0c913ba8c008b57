sab_ef_x2 swing and supply current bench
* ============================================================================
* sab_ef_x2.sp    Swing, current and supply ripple at the rated load
* ============================================================================

* Drive   A and A_N differential at L1 levels (vdd - 0.3 to vdd), 1 GHz,
*         linear 20 ps edges (shorter than a fifth of the period)
* Load    50 fF from each of Y and Y_N to VEE, the rated external load
* Bias    VB from sab_bias_ref with IREF of 800 uA
*
* Periods 3 to 5 are taken as settled.

.param period = 1n
.param edge   = 20p

* supply and bias
VCC  vcc  0 {vdd}
IREF vcc  iref 800u
XREF iref vb vcc 0 sab_bias_ref

* differential input
VA   a    0 pulse({vdd - 0.3} {vdd} 0 {edge} {edge} {period/2 - edge} {period})
VAN  a_n  0 pulse({vdd} {vdd - 0.3} 0 {edge} {edge} {period/2 - edge} {period})

* device under test
VM   vcc  vcc_dut 0
XDUT a a_n y y_n vb vcc_dut 0 sab_ef_x2

* rated load
CY   y    0 50f
CYN  y_n  0 50f

.tran 0.5p 5n 0 1p

.control
set num_threads=1
run

* Raw time points of the DUT's supply current for check/supply_deviation.tcl,
* written before linearize replaces the current plot. A header line would
* stop the script, so wr_vecnames is cleared.
unset wr_vecnames
wrdata idd.txt i(VM)

* Resample on the 0.5 ps grid so that samples can be picked by index.
linearize i(VM) v(y) v(y_n)
let idd  = i(VM)
let diff = v(y) - v(y_n)

* settled swing at the ends of the last two half periods
let high = 4.49n / 0.5p
let low  = 4.99n / 0.5p
let diff_swing_mv = (diff[high] - diff[low]) * 1e3
print diff_swing_mv

* current from VCC just before an edge
let tail_ua = idd[high] * 1e6
print tail_ua
.endc

.end
