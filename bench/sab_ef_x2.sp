sab_ef_x2 swing and supply current bench
* ============================================================================
* sab_ef_x2.sp    Swing, current and supply ripple at the rated load
* ============================================================================

* Drive   A and A_N differential at the L1 input drive (vdd - 0.35 and
*         vdd - 0.05), 1 GHz, linear 20 ps edges (under a fifth of the
*         period)
* Load    50 fF from each of Y and Y_N to VEE, the rated external load
* Bias    VB from sab_bias_ref with IREF of 800 uA
*
* Periods 3 to 5 are taken as settled.

.param period = 1n
.param edge   = 20p
.param one    = {vdd - 0.05}
.param zero   = {vdd - 0.35}

* supply and bias
VCC  vcc  0 {vdd}
IREF vcc  iref 800u
XREF iref vb vcc 0 sab_bias_ref

* differential input
VA   a    0 pulse({zero} {one} 0 {edge} {edge} {period/2 - edge} {period})
VAN  a_n  0 pulse({one} {zero} 0 {edge} {edge} {period/2 - edge} {period})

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

* The raw supply current is written before linearize replaces the plot,
* and without a header line, which check/supply_deviation.tcl cannot read.
unset wr_vecnames
wrdata idd.txt i(VM)

* Resample on 0.5 ps grid
linearize i(VM) v(y) v(y_n)
let idd  = i(VM)
let diff = v(y) - v(y_n)

* swing at last half-period ends
let high = 4.49n / 0.5p
let low  = 4.99n / 0.5p
let diff_swing_mv = (diff[high] - diff[low]) * 1e3
print diff_swing_mv

* VCC current before an edge
let tail_ua = idd[high] * 1e6
print tail_ua
.endc

.end
