sab_bias_ref tail current bench
* ============================================================================
* sab_bias_ref.sp    Tail current set by the bias reference
* ============================================================================

* Drive   IREF of 800 uA from VCC, DC, over the box of the row
* Load    VB on the measured tail unit (XDUT) and 32 further tail units
*         (XL1 to XL32), all held at the L1 input drive (A at vdd - 0.05,
*         A_N at vdd - 0.35)
*
* The 32 tail units are separate instances, because ngspice multiplies the
* rppd resistors of an m=32 instance but not its npn13G2 devices (5.5 mA
* against 25.5 mA for 32 instances, schematic, tt).

* supply and reference
VCC  vcc  0   {vdd}
IREF vcc  iref 800u
XREF iref vb vcc 0 sab_bias_ref

* held inputs
VA   a    0   {vdd - 0.05}
VAN  a_n  0   {vdd - 0.35}

* measured tail unit
VM   vcc  vcc_dut 0
XDUT a a_n y y_n vb vcc_dut 0 sab_cml_buf_x1

* 32 further tail units
XL1  a a_n yl1 yl1_n vb vcc 0 sab_cml_buf_x1
XL2  a a_n yl2 yl2_n vb vcc 0 sab_cml_buf_x1
XL3  a a_n yl3 yl3_n vb vcc 0 sab_cml_buf_x1
XL4  a a_n yl4 yl4_n vb vcc 0 sab_cml_buf_x1
XL5  a a_n yl5 yl5_n vb vcc 0 sab_cml_buf_x1
XL6  a a_n yl6 yl6_n vb vcc 0 sab_cml_buf_x1
XL7  a a_n yl7 yl7_n vb vcc 0 sab_cml_buf_x1
XL8  a a_n yl8 yl8_n vb vcc 0 sab_cml_buf_x1
XL9  a a_n yl9 yl9_n vb vcc 0 sab_cml_buf_x1
XL10 a a_n yl10 yl10_n vb vcc 0 sab_cml_buf_x1
XL11 a a_n yl11 yl11_n vb vcc 0 sab_cml_buf_x1
XL12 a a_n yl12 yl12_n vb vcc 0 sab_cml_buf_x1
XL13 a a_n yl13 yl13_n vb vcc 0 sab_cml_buf_x1
XL14 a a_n yl14 yl14_n vb vcc 0 sab_cml_buf_x1
XL15 a a_n yl15 yl15_n vb vcc 0 sab_cml_buf_x1
XL16 a a_n yl16 yl16_n vb vcc 0 sab_cml_buf_x1
XL17 a a_n yl17 yl17_n vb vcc 0 sab_cml_buf_x1
XL18 a a_n yl18 yl18_n vb vcc 0 sab_cml_buf_x1
XL19 a a_n yl19 yl19_n vb vcc 0 sab_cml_buf_x1
XL20 a a_n yl20 yl20_n vb vcc 0 sab_cml_buf_x1
XL21 a a_n yl21 yl21_n vb vcc 0 sab_cml_buf_x1
XL22 a a_n yl22 yl22_n vb vcc 0 sab_cml_buf_x1
XL23 a a_n yl23 yl23_n vb vcc 0 sab_cml_buf_x1
XL24 a a_n yl24 yl24_n vb vcc 0 sab_cml_buf_x1
XL25 a a_n yl25 yl25_n vb vcc 0 sab_cml_buf_x1
XL26 a a_n yl26 yl26_n vb vcc 0 sab_cml_buf_x1
XL27 a a_n yl27 yl27_n vb vcc 0 sab_cml_buf_x1
XL28 a a_n yl28 yl28_n vb vcc 0 sab_cml_buf_x1
XL29 a a_n yl29 yl29_n vb vcc 0 sab_cml_buf_x1
XL30 a a_n yl30 yl30_n vb vcc 0 sab_cml_buf_x1
XL31 a a_n yl31 yl31_n vb vcc 0 sab_cml_buf_x1
XL32 a a_n yl32 yl32_n vb vcc 0 sab_cml_buf_x1

* The operating point starts from gmin stepping, because a plain Newton
* start can run the HBTs' self-heating to NaN at 125 C (the buffer's soa
* bench at sf, 2.375 V) and neither gmin nor source stepping recovers.
.option noopiter

.control
set num_threads=1
op
let tail_ua = i(VM) * 1e6
print tail_ua
.endc

.end
