soa_sab_bias_ref safe operating area bench
* ============================================================================
* soa_sab_bias_ref.sp    Collector-emitter voltages of the bias reference
* ============================================================================

* Drive   IREF of 800 uA from VCC into each reference, DC, over the box of
*         the row
* Load    vb_light on one tail unit (XT0), vb_heavy on 32 tail units (XH1
*         to XH32), all held at the L1 input drive (A at vdd - 0.05,
*         A_N at vdd - 0.35)

* Two references run side by side, one on a single tail unit and one on 32,
* because the helper sees its highest VCE at the lightest VB load and the
* reference at the heaviest. The 32 tail units are separate instances,
* because ngspice multiplies the rppd resistors of an m=32 instance but not
* its npn13G2 devices.

* supply and held inputs
VCC   vcc  0 {vdd}
VA    a    0 {vdd - 0.05}
VAN   a_n  0 {vdd - 0.35}

* light load
ILIGHT vcc iref_light 800u
XLIGHT iref_light vb_light vcc 0 sab_bias_ref
XT0    a a_n yt0 yt0_n vb_light vcc 0 sab_cml_buf_x1

* heavy load
IHEAVY vcc iref_heavy 800u
XHEAVY iref_heavy vb_heavy vcc 0 sab_bias_ref
* 32 tail units
XH1  a a_n yh1 yh1_n vb_heavy vcc 0 sab_cml_buf_x1
XH2  a a_n yh2 yh2_n vb_heavy vcc 0 sab_cml_buf_x1
XH3  a a_n yh3 yh3_n vb_heavy vcc 0 sab_cml_buf_x1
XH4  a a_n yh4 yh4_n vb_heavy vcc 0 sab_cml_buf_x1
XH5  a a_n yh5 yh5_n vb_heavy vcc 0 sab_cml_buf_x1
XH6  a a_n yh6 yh6_n vb_heavy vcc 0 sab_cml_buf_x1
XH7  a a_n yh7 yh7_n vb_heavy vcc 0 sab_cml_buf_x1
XH8  a a_n yh8 yh8_n vb_heavy vcc 0 sab_cml_buf_x1
XH9  a a_n yh9 yh9_n vb_heavy vcc 0 sab_cml_buf_x1
XH10 a a_n yh10 yh10_n vb_heavy vcc 0 sab_cml_buf_x1
XH11 a a_n yh11 yh11_n vb_heavy vcc 0 sab_cml_buf_x1
XH12 a a_n yh12 yh12_n vb_heavy vcc 0 sab_cml_buf_x1
XH13 a a_n yh13 yh13_n vb_heavy vcc 0 sab_cml_buf_x1
XH14 a a_n yh14 yh14_n vb_heavy vcc 0 sab_cml_buf_x1
XH15 a a_n yh15 yh15_n vb_heavy vcc 0 sab_cml_buf_x1
XH16 a a_n yh16 yh16_n vb_heavy vcc 0 sab_cml_buf_x1
XH17 a a_n yh17 yh17_n vb_heavy vcc 0 sab_cml_buf_x1
XH18 a a_n yh18 yh18_n vb_heavy vcc 0 sab_cml_buf_x1
XH19 a a_n yh19 yh19_n vb_heavy vcc 0 sab_cml_buf_x1
XH20 a a_n yh20 yh20_n vb_heavy vcc 0 sab_cml_buf_x1
XH21 a a_n yh21 yh21_n vb_heavy vcc 0 sab_cml_buf_x1
XH22 a a_n yh22 yh22_n vb_heavy vcc 0 sab_cml_buf_x1
XH23 a a_n yh23 yh23_n vb_heavy vcc 0 sab_cml_buf_x1
XH24 a a_n yh24 yh24_n vb_heavy vcc 0 sab_cml_buf_x1
XH25 a a_n yh25 yh25_n vb_heavy vcc 0 sab_cml_buf_x1
XH26 a a_n yh26 yh26_n vb_heavy vcc 0 sab_cml_buf_x1
XH27 a a_n yh27 yh27_n vb_heavy vcc 0 sab_cml_buf_x1
XH28 a a_n yh28 yh28_n vb_heavy vcc 0 sab_cml_buf_x1
XH29 a a_n yh29 yh29_n vb_heavy vcc 0 sab_cml_buf_x1
XH30 a a_n yh30 yh30_n vb_heavy vcc 0 sab_cml_buf_x1
XH31 a a_n yh31 yh31_n vb_heavy vcc 0 sab_cml_buf_x1
XH32 a a_n yh32 yh32_n vb_heavy vcc 0 sab_cml_buf_x1

* The operating point starts from gmin stepping, because a plain Newton
* start can run the HBTs' self-heating to NaN at 125 C (the buffer's soa
* bench at sf, 2.375 V) and neither gmin nor source stepping recovers.
.option noopiter

.control
set num_threads=1
op

* reference, helper and cascode VCE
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
