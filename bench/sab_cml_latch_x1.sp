sab_cml_latch_x1 swing and supply current bench
* ============================================================================
* sab_cml_latch_x1.sp    Swing, tail current and supply ripple
* ============================================================================

* Drive   CK and CK_N differential at the L1 input drive (vdd - 0.35 and
*         vdd - 0.05), 1 GHz, linear 20 ps edges.  D and D_N the same,
*         toggled every clock period 250 ps after CK falls, so that Q
*         toggles at each rising CK and the pattern repeats every 2 ns.
* Load    Q and Q_N on the A and A_N inputs of one sab_cml_buf_x1 (XLOAD),
*         and 5 fF on each
* Bias    VB from sab_bias_ref with IREF of 800 uA
*
* The first 2 ns are left to settle; both 2 ns periods after them are
* judged.

.param period = 1n
.param edge   = 20p
.param one    = {vdd - 0.05}
.param zero   = {vdd - 0.35}

* supply and bias
VCC  vcc  0 {vdd}
IREF vcc  iref 800u
XREF iref vb vcc 0 sab_bias_ref

* differential clock and data
VCK  ck   0 pulse({zero} {one} 0 {edge} {edge} {period/2 - edge} {period})
VCKN ck_n 0 pulse({one} {zero} 0 {edge} {edge} {period/2 - edge} {period})
VD   d    0 pulse({zero} {one} {0.75*period} {edge} {edge} {period - edge} {2*period})
VDN  d_n  0 pulse({one} {zero} {0.75*period} {edge} {edge} {period - edge} {2*period})

* device under test
VM   vcc  vcc_dut 0
XDUT d d_n ck ck_n q q_n vb vcc_dut 0 sab_cml_latch_x1

* buffer and wire load
XLOAD q q_n z z_n vb vcc 0 sab_cml_buf_x1
CQ   q    0 5f
CQN  q_n  0 5f

.tran 0.5p 6n 0 1p

.control
set num_threads=1
run

* The raw supply current is written before linearize replaces the plot,
* and without a header line, which check/supply_deviation.tcl cannot read.
unset wr_vecnames
wrdata idd.txt i(VM)

* Resample on 0.5 ps grid
linearize i(VM) v(q) v(q_n)
let idd  = i(VM)
let diff = v(q) - v(q_n)

* Q is 1 after the rising CK at 5 ns and 0 after the one at 4 ns; both
* are read just before D moves again
let high = 5.74n / 0.5p
let low  = 4.74n / 0.5p
let diff_swing_mv = (diff[high] - diff[low]) * 1e3
print diff_swing_mv

* tail current with the outputs settled
let tail_ua = idd[high] * 1e6
print tail_ua
.endc

.end
