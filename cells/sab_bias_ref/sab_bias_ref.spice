* ============================================================================
* sab_bias_ref.spice    Tail bias reference with beta helper
* ============================================================================

.subckt sab_bias_ref IREF VB VCC VEE

* reference tail unit
* XR1 drops about 0.5 V so that XQ1 stays below 1.5 V collector-emitter
* at -40 C, where it would otherwise sit near two VBE.
XR1 IREF  ref_c VEE rppd w=1.0e-6 l=2.15e-6 b=0 m=1
XQ1 ref_c VB    ref_e VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR2 ref_e VEE   VEE rppd w=1.0e-6 l=0.70e-6 b=0 m=1

* beta helper
XR3 VCC    help_c VEE rppd w=1.0e-6 l=2.70e-6 b=0 m=1
XQ2 help_c IREF   VB  VEE npn13G2 Nx=1 le=0.9u we=0.07u

* bleed
* XR4 sinks about 0.4 mA, well above the tail base currents, so the helper
* drop stays near 0.3 V at any VB load and VB falls when IREF stops.
XR4 VB VEE VEE rppd w=1.0e-6 l=9.80e-6 b=0 m=1

.ends sab_bias_ref
