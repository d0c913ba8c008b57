soa_sab_bias_ref safe operating area bench
* ============================================================================
* soa_sab_bias_ref.sp    Collector-emitter voltages of the bias reference
* ============================================================================

* Drive   IREF of 800 uA from VCC into each reference, DC, over the box that
*         the row gives
* Load    vb_light on one tail unit (XT0), vb_heavy on 32 tail units (XH),
*         all held with A at vdd and A_N at vdd - 0.3

* The helper sees its highest VCE with the lightest VB load and the reference
* with the heaviest, so two references run side by side, one feeding a single
* tail unit and one feeding 32.
*
* Note that in a schematic run at tt ngspice applied m=32 on XH to its rppd
* resistors but not to its npn13G2, so the heavy reference fed the base
* current of one device at 5.5 mA rather than of 32 tail units.

* supply and held inputs
VCC   vcc  0 {vdd}
VA    a    0 {vdd}
VAN   a_n  0 {vdd - 0.3}

* light load
ILIGHT vcc iref_light 800u
XLIGHT iref_light vb_light vcc 0 sab_bias_ref
XT0    a a_n yt0 yt0_n vb_light vcc 0 sab_cml_buf_x1

* heavy load
IHEAVY vcc iref_heavy 800u
XHEAVY iref_heavy vb_heavy vcc 0 sab_bias_ref
* 32 tail units as one instance of multiplicity 32
XH   a a_n yh   yh_n   vb_heavy vcc 0 sab_cml_buf_x1 m=32

.control
set num_threads=1
op

* reference XQ1, helper XQ2 and cascode XQ3 of both references
let vce = vector(6)
let vce[0] = v(xlight.ref_c) - v(xlight.ref_e)
let vce[1] = v(xlight.help_c) - v(vb_light)
let vce[2] = v(iref_light) - v(xlight.ref_c)
let vce[3] = v(xheavy.ref_c) - v(xheavy.ref_e)
let vce[4] = v(xheavy.help_c) - v(vb_heavy)
let vce[5] = v(iref_heavy) - v(xheavy.ref_c)
let vce_max_v = vecmax(vce)
print vce_max_v
.endc

.end
