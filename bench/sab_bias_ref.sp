sab_bias_ref tail current bench
* ============================================================================
* sab_bias_ref.sp    Tail current set by the bias reference
* ============================================================================

* Drive   IREF of 800 uA from VCC, DC, over the box that the row gives
* Load    VB on the measured tail unit (XDUT) and 32 further tail units (XL),
*         all held with A at vdd and A_N at vdd - 0.3
*
* Note that in a schematic run at tt ngspice applied m=32 on XL to its rppd
* resistors but not to its npn13G2, so XL drew 5.5 mA instead of 25.5 mA and
* VB carried the base current of one device rather than of 32 tail units.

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
