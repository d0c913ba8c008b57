* ============================================================================
* sab_bias_ref.spice    Tail bias reference with cascode and beta helper
* ============================================================================

.subckt sab_bias_ref IREF VB VCC VEE

* cascode
* XQ3 holds the reference's collector about one VBE below IREF, which keeps
* XQ1 near one VBE collector-emitter while VCC ramps and the IREF source
* has no headroom.  A collector resistor under it would saturate XQ1.
XQ3 IREF  IREF  ref_c VEE npn13G2 Nx=1 le=0.9u we=0.07u

* reference tail unit
XQ1 ref_c VB    ref_e VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR1 ref_e VEE   VEE rppd w=1.0e-6 l=0.70e-6 b=0 m=1

* beta helper
XR2 VCC    help_c VEE rppd w=1.0e-6 l=2.70e-6 b=0 m=1
XQ2 help_c IREF   VB  VEE npn13G2 Nx=1 le=0.9u we=0.07u

* bleed
* XR3 sinks about 0.4 mA, well above the tail base currents, so the helper
* drop stays near 0.3 V at any VB load and VB falls when IREF stops.
XR3 VB VEE VEE rppd w=1.0e-6 l=9.80e-6 b=0 m=1

.ends sab_bias_ref
