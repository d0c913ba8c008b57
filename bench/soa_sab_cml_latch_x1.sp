soa_sab_cml_latch_x1 safe operating area bench
* ============================================================================
* soa_sab_cml_latch_x1.sp    Device voltages and swing, every state
* ============================================================================

* Drive   D, D_N, CK and CK_N at the L1 input drive (vdd - 0.05 and
*         vdd - 0.35), one instance in each state: transparent with D
*         high (XT1) and low (XT0), and holding with each D against each
*         stored Q (XH10 holds 1 with D low, XH01 holds 0 with D high, and
*         so on), over the box of the row
* Load    Q and Q_N each on one input of a further sab_cml_buf_x1, with
*         5 fF of wire that carries no current at DC
* Bias    VB from sab_bias_ref with IREF of 800 uA
*
* A holding latch has two stable points, and the operating point finds
* the metastable one between them, so the holding instances are set up by
* a transient: transparent with D at the stored value until CK falls at
* 1 ns, D moved at 1.5 ns, levels read at 4 ns.  An instance that lost its
* state gives a swing near zero, which fails the swing row.

.param one  = {vdd - 0.05}
.param zero = {vdd - 0.35}

* supply and bias
VCC  vcc  0   {vdd}
IREF vcc  iref 800u
XREF iref vb vcc 0 sab_bias_ref

* static levels
VHI  hi   0 {one}
VLO  lo   0 {zero}

* clock of the holding instances, falling at 1 ns
VCK  ckh   0 pwl(0 {one} 1n {one} 1.02n {zero})
VCKN ckh_n 0 pwl(0 {zero} 1n {zero} 1.02n {one})

* data of the holding instances: stored value first, then the D held
VD10  d10   0 pwl(0 {one} 1.5n {one} 1.52n {zero})
VDN10 d10_n 0 pwl(0 {zero} 1.5n {zero} 1.52n {one})
VD01  d01   0 pwl(0 {zero} 1.5n {zero} 1.52n {one})
VDN01 d01_n 0 pwl(0 {one} 1.5n {one} 1.52n {zero})

* one instance per state, named by stored Q and D
XT1  hi  lo    hi  lo    q_t1  qn_t1  vb vcc 0 sab_cml_latch_x1
XT0  lo  hi    hi  lo    q_t0  qn_t0  vb vcc 0 sab_cml_latch_x1
XH11 hi  lo    ckh ckh_n q_h11 qn_h11 vb vcc 0 sab_cml_latch_x1
XH10 d10 d10_n ckh ckh_n q_h10 qn_h10 vb vcc 0 sab_cml_latch_x1
XH01 d01 d01_n ckh ckh_n q_h01 qn_h01 vb vcc 0 sab_cml_latch_x1
XH00 lo  hi    ckh ckh_n q_h00 qn_h00 vb vcc 0 sab_cml_latch_x1

* buffer and wire loads
XLT1   q_t1  qn_t1  zt1  zt1_n vb vcc 0 sab_cml_buf_x1
XLT0   q_t0  qn_t0  zt0  zt0_n vb vcc 0 sab_cml_buf_x1
XLH11  q_h11 qn_h11 zh11 zh11_n vb vcc 0 sab_cml_buf_x1
XLH10  q_h10 qn_h10 zh10 zh10_n vb vcc 0 sab_cml_buf_x1
XLH01  q_h01 qn_h01 zh01 zh01_n vb vcc 0 sab_cml_buf_x1
XLH00  q_h00 qn_h00 zh00 zh00_n vb vcc 0 sab_cml_buf_x1
CQT1   q_t1   0 5f
CQNT1  qn_t1  0 5f
CQT0   q_t0   0 5f
CQNT0  qn_t0  0 5f
CQH11  q_h11  0 5f
CQNH11 qn_h11 0 5f
CQH10  q_h10  0 5f
CQNH10 qn_h10 0 5f
CQH01  q_h01  0 5f
CQNH01 qn_h01 0 5f
CQH00  q_h00  0 5f
CQNH00 qn_h00 0 5f

* The operating point starts from gmin stepping, because a plain Newton
* start can run the HBTs' self-heating to NaN at 125 C (the buffer's soa
* bench at sf, 2.375 V) and neither gmin nor source stepping recovers.
.option noopiter

.tran 2p 4n 0 10p

.control
set num_threads=1
run
let last = length(time) - 1

* collector-emitter, every device: XQ1 to XQ11 of each instance
let vce = vector(66)
let vce[0] = v(qn_t1)[last] - v(xt1.com_d)[last]
let vce[1] = v(q_t1)[last] - v(xt1.com_d)[last]
let vce[2] = v(qn_t1)[last] - v(xt1.com_h)[last]
let vce[3] = v(q_t1)[last] - v(xt1.com_h)[last]
let vce[4] = v(xt1.com_d)[last] - v(xt1.com_ck)[last]
let vce[5] = v(xt1.com_h)[last] - v(xt1.com_ck)[last]
let vce[6] = v(xt1.com_ck)[last] - v(xt1.degen)[last]
let vce[7] = v(xt1.vccf)[last] - v(xt1.ckl)[last]
let vce[8] = v(xt1.vccf)[last] - v(xt1.ckl_n)[last]
let vce[9] = v(xt1.sink1)[last] - v(xt1.degen1)[last]
let vce[10] = v(xt1.sink2)[last] - v(xt1.degen2)[last]
let vce[11] = v(qn_t0)[last] - v(xt0.com_d)[last]
let vce[12] = v(q_t0)[last] - v(xt0.com_d)[last]
let vce[13] = v(qn_t0)[last] - v(xt0.com_h)[last]
let vce[14] = v(q_t0)[last] - v(xt0.com_h)[last]
let vce[15] = v(xt0.com_d)[last] - v(xt0.com_ck)[last]
let vce[16] = v(xt0.com_h)[last] - v(xt0.com_ck)[last]
let vce[17] = v(xt0.com_ck)[last] - v(xt0.degen)[last]
let vce[18] = v(xt0.vccf)[last] - v(xt0.ckl)[last]
let vce[19] = v(xt0.vccf)[last] - v(xt0.ckl_n)[last]
let vce[20] = v(xt0.sink1)[last] - v(xt0.degen1)[last]
let vce[21] = v(xt0.sink2)[last] - v(xt0.degen2)[last]
let vce[22] = v(qn_h11)[last] - v(xh11.com_d)[last]
let vce[23] = v(q_h11)[last] - v(xh11.com_d)[last]
let vce[24] = v(qn_h11)[last] - v(xh11.com_h)[last]
let vce[25] = v(q_h11)[last] - v(xh11.com_h)[last]
let vce[26] = v(xh11.com_d)[last] - v(xh11.com_ck)[last]
let vce[27] = v(xh11.com_h)[last] - v(xh11.com_ck)[last]
let vce[28] = v(xh11.com_ck)[last] - v(xh11.degen)[last]
let vce[29] = v(xh11.vccf)[last] - v(xh11.ckl)[last]
let vce[30] = v(xh11.vccf)[last] - v(xh11.ckl_n)[last]
let vce[31] = v(xh11.sink1)[last] - v(xh11.degen1)[last]
let vce[32] = v(xh11.sink2)[last] - v(xh11.degen2)[last]
let vce[33] = v(qn_h10)[last] - v(xh10.com_d)[last]
let vce[34] = v(q_h10)[last] - v(xh10.com_d)[last]
let vce[35] = v(qn_h10)[last] - v(xh10.com_h)[last]
let vce[36] = v(q_h10)[last] - v(xh10.com_h)[last]
let vce[37] = v(xh10.com_d)[last] - v(xh10.com_ck)[last]
let vce[38] = v(xh10.com_h)[last] - v(xh10.com_ck)[last]
let vce[39] = v(xh10.com_ck)[last] - v(xh10.degen)[last]
let vce[40] = v(xh10.vccf)[last] - v(xh10.ckl)[last]
let vce[41] = v(xh10.vccf)[last] - v(xh10.ckl_n)[last]
let vce[42] = v(xh10.sink1)[last] - v(xh10.degen1)[last]
let vce[43] = v(xh10.sink2)[last] - v(xh10.degen2)[last]
let vce[44] = v(qn_h01)[last] - v(xh01.com_d)[last]
let vce[45] = v(q_h01)[last] - v(xh01.com_d)[last]
let vce[46] = v(qn_h01)[last] - v(xh01.com_h)[last]
let vce[47] = v(q_h01)[last] - v(xh01.com_h)[last]
let vce[48] = v(xh01.com_d)[last] - v(xh01.com_ck)[last]
let vce[49] = v(xh01.com_h)[last] - v(xh01.com_ck)[last]
let vce[50] = v(xh01.com_ck)[last] - v(xh01.degen)[last]
let vce[51] = v(xh01.vccf)[last] - v(xh01.ckl)[last]
let vce[52] = v(xh01.vccf)[last] - v(xh01.ckl_n)[last]
let vce[53] = v(xh01.sink1)[last] - v(xh01.degen1)[last]
let vce[54] = v(xh01.sink2)[last] - v(xh01.degen2)[last]
let vce[55] = v(qn_h00)[last] - v(xh00.com_d)[last]
let vce[56] = v(q_h00)[last] - v(xh00.com_d)[last]
let vce[57] = v(qn_h00)[last] - v(xh00.com_h)[last]
let vce[58] = v(q_h00)[last] - v(xh00.com_h)[last]
let vce[59] = v(xh00.com_d)[last] - v(xh00.com_ck)[last]
let vce[60] = v(xh00.com_h)[last] - v(xh00.com_ck)[last]
let vce[61] = v(xh00.com_ck)[last] - v(xh00.degen)[last]
let vce[62] = v(xh00.vccf)[last] - v(xh00.ckl)[last]
let vce[63] = v(xh00.vccf)[last] - v(xh00.ckl_n)[last]
let vce[64] = v(xh00.sink1)[last] - v(xh00.degen1)[last]
let vce[65] = v(xh00.sink2)[last] - v(xh00.degen2)[last]
let vce_max_v = vecmax(vce)
print vce_max_v

* forward base-collector, switching pairs and followers: XQ1 to XQ6,
* XQ8 and XQ9 of each instance
let vbc = vector(48)
let vbc[0] = v(hi)[last] - v(qn_t1)[last]
let vbc[1] = v(lo)[last] - v(q_t1)[last]
let vbc[2] = v(q_t1)[last] - v(qn_t1)[last]
let vbc[3] = v(qn_t1)[last] - v(q_t1)[last]
let vbc[4] = v(xt1.ckl)[last] - v(xt1.com_d)[last]
let vbc[5] = v(xt1.ckl_n)[last] - v(xt1.com_h)[last]
let vbc[6] = v(hi)[last] - v(xt1.vccf)[last]
let vbc[7] = v(lo)[last] - v(xt1.vccf)[last]
let vbc[8] = v(lo)[last] - v(qn_t0)[last]
let vbc[9] = v(hi)[last] - v(q_t0)[last]
let vbc[10] = v(q_t0)[last] - v(qn_t0)[last]
let vbc[11] = v(qn_t0)[last] - v(q_t0)[last]
let vbc[12] = v(xt0.ckl)[last] - v(xt0.com_d)[last]
let vbc[13] = v(xt0.ckl_n)[last] - v(xt0.com_h)[last]
let vbc[14] = v(hi)[last] - v(xt0.vccf)[last]
let vbc[15] = v(lo)[last] - v(xt0.vccf)[last]
let vbc[16] = v(hi)[last] - v(qn_h11)[last]
let vbc[17] = v(lo)[last] - v(q_h11)[last]
let vbc[18] = v(q_h11)[last] - v(qn_h11)[last]
let vbc[19] = v(qn_h11)[last] - v(q_h11)[last]
let vbc[20] = v(xh11.ckl)[last] - v(xh11.com_d)[last]
let vbc[21] = v(xh11.ckl_n)[last] - v(xh11.com_h)[last]
let vbc[22] = v(ckh)[last] - v(xh11.vccf)[last]
let vbc[23] = v(ckh_n)[last] - v(xh11.vccf)[last]
let vbc[24] = v(d10)[last] - v(qn_h10)[last]
let vbc[25] = v(d10_n)[last] - v(q_h10)[last]
let vbc[26] = v(q_h10)[last] - v(qn_h10)[last]
let vbc[27] = v(qn_h10)[last] - v(q_h10)[last]
let vbc[28] = v(xh10.ckl)[last] - v(xh10.com_d)[last]
let vbc[29] = v(xh10.ckl_n)[last] - v(xh10.com_h)[last]
let vbc[30] = v(ckh)[last] - v(xh10.vccf)[last]
let vbc[31] = v(ckh_n)[last] - v(xh10.vccf)[last]
let vbc[32] = v(d01)[last] - v(qn_h01)[last]
let vbc[33] = v(d01_n)[last] - v(q_h01)[last]
let vbc[34] = v(q_h01)[last] - v(qn_h01)[last]
let vbc[35] = v(qn_h01)[last] - v(q_h01)[last]
let vbc[36] = v(xh01.ckl)[last] - v(xh01.com_d)[last]
let vbc[37] = v(xh01.ckl_n)[last] - v(xh01.com_h)[last]
let vbc[38] = v(ckh)[last] - v(xh01.vccf)[last]
let vbc[39] = v(ckh_n)[last] - v(xh01.vccf)[last]
let vbc[40] = v(lo)[last] - v(qn_h00)[last]
let vbc[41] = v(hi)[last] - v(q_h00)[last]
let vbc[42] = v(q_h00)[last] - v(qn_h00)[last]
let vbc[43] = v(qn_h00)[last] - v(q_h00)[last]
let vbc[44] = v(xh00.ckl)[last] - v(xh00.com_d)[last]
let vbc[45] = v(xh00.ckl_n)[last] - v(xh00.com_h)[last]
let vbc[46] = v(ckh)[last] - v(xh00.vccf)[last]
let vbc[47] = v(ckh_n)[last] - v(xh00.vccf)[last]
let vbc_max_v = vecmax(vbc)
print vbc_max_v

* two-level tail collector-emitter
let tail_vce = vector(6)
let tail_vce[0] = v(xt1.com_ck)[last] - v(xt1.degen)[last]
let tail_vce[1] = v(xt0.com_ck)[last] - v(xt0.degen)[last]
let tail_vce[2] = v(xh11.com_ck)[last] - v(xh11.degen)[last]
let tail_vce[3] = v(xh10.com_ck)[last] - v(xh10.degen)[last]
let tail_vce[4] = v(xh01.com_ck)[last] - v(xh01.degen)[last]
let tail_vce[5] = v(xh00.com_ck)[last] - v(xh00.degen)[last]
let tail_vce_min_v = vecmin(tail_vce)
print tail_vce_min_v

* DC differential swing, transparent and holding each D
let swing = vector(3)
let swing[0] = (v(q_t1)[last] - v(qn_t1)[last]) - (v(q_t0)[last] - v(qn_t0)[last])
let swing[1] = (v(q_h11)[last] - v(qn_h11)[last]) - (v(q_h01)[last] - v(qn_h01)[last])
let swing[2] = (v(q_h10)[last] - v(qn_h10)[last]) - (v(q_h00)[last] - v(qn_h00)[last])
let swing_dc_mv = vecmin(swing) * 1e3
print swing_dc_mv

* L1 output levels below VCC
let ones = vector(6)
let zeros = vector(6)
let ones[0] = v(q_t1)[last]
let zeros[0] = v(qn_t1)[last]
let ones[1] = v(qn_t0)[last]
let zeros[1] = v(q_t0)[last]
let ones[2] = v(q_h11)[last]
let zeros[2] = v(qn_h11)[last]
let ones[3] = v(q_h10)[last]
let zeros[3] = v(qn_h10)[last]
let ones[4] = v(qn_h01)[last]
let zeros[4] = v(q_h01)[last]
let ones[5] = v(qn_h00)[last]
let zeros[5] = v(q_h00)[last]
let one_below_vdd_mv = (v(vcc)[last] - vecmin(ones)) * 1e3
let zero_below_vdd_mv = (v(vcc)[last] - vecmax(zeros)) * 1e3
print one_below_vdd_mv
print zero_below_vdd_mv
.endc

.end
