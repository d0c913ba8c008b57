soa_sab_cml_buf_x1 safe operating area bench
* ============================================================================
* soa_sab_cml_buf_x1.sp    DC device voltages and swing, both input states
* ============================================================================

* Drive   A and A_N at the L1 input drive (vdd - 0.05 and vdd - 0.35), DC,
*         one instance in each input state (XS1 with A high, XS0 with A
*         low), over the box of the row
* Load    Y and Y_N each on one input of a further sab_cml_buf_x1, with
*         5 fF of wire that carries no current at DC
* Bias    VB from sab_bias_ref with IREF of 800 uA

* supply and bias
VCC  vcc  0   {vdd}
IREF vcc  iref 800u
XREF iref vb vcc 0 sab_bias_ref

* input levels
VHI  hi   0 {vdd - 0.05}
VLO  lo   0 {vdd - 0.35}

* one instance per input state
XS1  hi lo y1 y1_n vb vcc 0 sab_cml_buf_x1
XS0  lo hi y0 y0_n vb vcc 0 sab_cml_buf_x1

* buffer and wire loads
XL1  y1 y1_n z1 z1_n vb vcc 0 sab_cml_buf_x1
XL0  y0 y0_n z0 z0_n vb vcc 0 sab_cml_buf_x1
CY1  y1   0 5f
CYN1 y1_n 0 5f
CY0  y0   0 5f
CYN0 y0_n 0 5f

* The operating point starts from gmin stepping, because a plain Newton
* start can run the HBTs' self-heating to NaN at 125 C (the buffer's soa
* bench at sf, 2.375 V) and neither gmin nor source stepping recovers.
.option noopiter

.control
set num_threads=1
op

* collector-emitter, every device
let vce = vector(6)
let vce[0] = v(y1_n) - v(xs1.com)
let vce[1] = v(y1) - v(xs1.com)
let vce[2] = v(xs1.sink) - v(xs1.degen)
let vce[3] = v(y0_n) - v(xs0.com)
let vce[4] = v(y0) - v(xs0.com)
let vce[5] = v(xs0.sink) - v(xs0.degen)
let vce_max_v = vecmax(vce)
print vce_max_v

* forward base-collector, switching pair only
let vbc = vector(4)
let vbc[0] = v(hi) - v(y1_n)
let vbc[1] = v(lo) - v(y1)
let vbc[2] = v(lo) - v(y0_n)
let vbc[3] = v(hi) - v(y0)
let vbc_max_v = vecmax(vbc)
print vbc_max_v

* DC differential swing
let swing_dc_mv = ((v(y1) - v(y1_n)) - (v(y0) - v(y0_n))) * 1e3
print swing_dc_mv

* L1 output levels below VCC
let one_below_vdd_mv = (v(vcc) - min(v(y1), v(y0_n))) * 1e3
let zero_below_vdd_mv = (v(vcc) - max(v(y1_n), v(y0))) * 1e3
print one_below_vdd_mv
print zero_below_vdd_mv
.endc

.end
