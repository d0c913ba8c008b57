soa_power_up supply ramp with IREF from a source on VCC
* ============================================================================
* soa_power_up.sp    Collector-emitter voltages while VCC ramps up
* ============================================================================

* Drive   VCC ramped from 0 to vdd in DC steps of 0.5 %, IREF of 800 uA from
*         a source on VCC whose output stops at VCC, over the box of the row
* Load    VB on one sab_cml_buf_x1 in each input state (XS1, XS0), inputs at
*         VCC - 0.05 and VCC - 0.35 as VCC ramps

* IREF gives 800 uA above 0.1 V of headroom and falls on a square law to
* zero at no headroom, held at zero above VCC. The law and its slope are
* continuous at 0.1 V to let the ramp converge where the source drops out.
.func headroom(volts) {min(max(volts / 0.1, 0), 1)}
BIREF vcc  iref I = 800u * headroom(v(vcc, iref)) * (2 - headroom(v(vcc, iref)))

* ramped VCC
VRAMP ramp 0    1
BVCC  vcc  0    V = {vdd} * v(ramp)
XREF  iref vb vcc 0 sab_bias_ref

* one buffer per input state
BHI   hi   0    V = max(v(vcc) - 0.05, 0)
BLO   lo   0    V = max(v(vcc) - 0.35, 0)
XS1   hi lo y1 y1_n vb vcc 0 sab_cml_buf_x1
XS0   lo hi y0 y0_n vb vcc 0 sab_cml_buf_x1

.control
set num_threads=1
dc VRAMP 0 1 0.005

* largest VCE over the ramp
let vce = vector(9)
let vce[0] = vecmax(v(xref.ref_c) - v(xref.ref_e))
let vce[1] = vecmax(v(xref.help_c) - v(vb))
let vce[2] = vecmax(v(iref) - v(xref.ref_c))
let vce[3] = vecmax(v(y1_n) - v(xs1.com))
let vce[4] = vecmax(v(y1) - v(xs1.com))
let vce[5] = vecmax(v(xs1.sink) - v(xs1.degen))
let vce[6] = vecmax(v(y0_n) - v(xs0.com))
let vce[7] = vecmax(v(y0) - v(xs0.com))
let vce[8] = vecmax(v(xs0.sink) - v(xs0.degen))
let vce_max_v = vecmax(vce)
print vce_max_v
.endc

.end
