sab_cml_buf_x1 swing and supply current bench
* ============================================================================
* sab_cml_buf_x1.sp    Swing, tail current and supply ripple
* ============================================================================

* Drive   A and A_N differential at the L1 input drive (vdd - 0.35 and
*         vdd - 0.05), 1 GHz, linear 20 ps edges (under a fifth of the
*         period)
* Load    Y and Y_N on the A and A_N inputs of one sab_cml_buf_x1 (XLOAD),
*         and 5 fF on each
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
XDUT a a_n y y_n vb vcc_dut 0 sab_cml_buf_x1

* buffer and wire load
XLOAD y y_n z z_n vb vcc 0 sab_cml_buf_x1
CY   y    0 5f
CYN  y_n  0 5f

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

* tail current before an edge
let tail_ua = idd[high] * 1e6
print tail_ua
.endc

.end
