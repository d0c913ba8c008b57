sab_bias_ref tail current bench
* ============================================================================
* sab_bias_ref.sp    Tail current set by the bias reference
* ============================================================================

* supply and reference
VCC  vcc  0   {vdd}
IREF vcc  iref 800u
XREF iref vb vcc 0 sab_bias_ref

* held inputs
VA   a    0   {vdd}
VAN  a_n  0   {vdd - 0.3}

* measured tail unit
VM   vcc  vcc_dut 0
XDUT a a_n y y_n vb vcc_dut 0 sab_cml_buf_x1

* 32 further tail units on VB, as one instance of multiplicity 32
XL   a a_n yl   yl_n   vb vcc 0 sab_cml_buf_x1 m=32

.control
set num_threads=1
op
let tail_ua = i(VM) * 1e6
print tail_ua
.endc

.end
