sab_bias_ref tail current bench
* ============================================================================
* sab_bias_ref.sp    Tail current set by the bias reference
* ============================================================================

* supply and reference, ramped together by VRAMP
VRAMP ramp 0   1
BVCC  vcc  0   V = {vdd} * v(ramp)
BIREF vcc  iref I = 800u * v(ramp)
XREF  iref vb vcc 0 sab_bias_ref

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
* The operating point is reached by ramping the supply, because a plain op
* with 33 extracted tail units fails to converge at -40 C.
dc VRAMP 0 1 0.04
let last = length(v(ramp)) - 1
let tail_ua = i(VM)[last] * 1e6
print tail_ua
.endc

.end
