soa_sab_ef_x2 safe operating area bench
* ============================================================================
* soa_sab_ef_x2.sp    DC device voltages, swing and L2 levels
* ============================================================================

* Drive   A and A_N at the L1 input drive (vdd - 0.05 and vdd - 0.35), DC,
*         one instance in each input state (XS1 with A high, XS0 with A
*         low), over the box of the row
* Load    the rated 50 fF on each output, which carries no current at DC
* Bias    VB from sab_bias_ref with IREF of 800 uA

* supply and bias
VCC  vcc  0   {vdd}
IREF vcc  iref 800u
XREF iref vb vcc 0 sab_bias_ref

* input levels
VHI  hi   0 {vdd - 0.05}
VLO  lo   0 {vdd - 0.35}

* one instance per input state
XS1  hi lo y1 y1_n vb vcc 0 sab_ef_x2
XS0  lo hi y0 y0_n vb vcc 0 sab_ef_x2

* The operating point starts from gmin stepping, because a plain Newton
* start can run the HBTs' self-heating to NaN at 125 C (the buffer's soa
* bench at sf, 2.375 V) and neither gmin nor source stepping recovers.
.option noopiter

.control
set num_threads=1
op

* collector-emitter, every device
let vce = vector(8)
let vce[0] = v(xs1.vccf) - v(y1)
let vce[1] = v(xs1.vccf) - v(y1_n)
let vce[2] = v(xs1.sink1) - v(xs1.degen1)
let vce[3] = v(xs1.sink2) - v(xs1.degen2)
let vce[4] = v(xs0.vccf) - v(y0)
let vce[5] = v(xs0.vccf) - v(y0_n)
let vce[6] = v(xs0.sink1) - v(xs0.degen1)
let vce[7] = v(xs0.sink2) - v(xs0.degen2)
let vce_max_v = vecmax(vce)
print vce_max_v

* forward base-collector, followers only
let vbc = vector(4)
let vbc[0] = v(hi) - v(xs1.vccf)
let vbc[1] = v(lo) - v(xs1.vccf)
let vbc[2] = v(lo) - v(xs0.vccf)
let vbc[3] = v(hi) - v(xs0.vccf)
let vbc_max_v = vecmax(vbc)
print vbc_max_v

* DC differential swing
let swing_dc_mv = ((v(y1) - v(y1_n)) - (v(y0) - v(y0_n))) * 1e3
print swing_dc_mv

* L2 output levels below VCC
let one_below_vdd_mv = (v(vcc) - min(v(y1), v(y0_n))) * 1e3
let zero_below_vdd_mv = (v(vcc) - max(v(y1_n), v(y0))) * 1e3
print one_below_vdd_mv
print zero_below_vdd_mv
.endc

.end
