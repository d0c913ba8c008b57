* ============================================================================
* sab_ef_x2.spice    Emitter-follower output driver, level L2
* ============================================================================

.subckt sab_ef_x2 A A_N Y Y_N VB VCC VEE

* follower branch filter
* XRF1 and XRF2 each carry one sink's current and drop 0.24 V at typ, which
* a follower sees as forward base-collector voltage with its input at VCC.
* XCF is the cmim over the whole cell, top plate on VEE.
XRF1 VCC  VCCF VEE rppd w=1.0e-6 l=0.89e-6 b=0 m=1
XRF2 VCC  VCCF VEE rppd w=1.0e-6 l=0.89e-6 b=0 m=1
XCF  VEE  VCCF cap_cmim w=30e-6 l=22.68e-6

* followers
XQ1 VCCF A   Y   VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ2 VCCF A_N Y_N VEE npn13G2 Nx=2 le=0.9u we=0.07u

* sinks, one tail unit each
* 0.8 mA slews the rated 50 fF faster than a 20 ps L1 edge, so the falling
* follower never cuts off and the two collector currents stay complementary.
XR1 Y      sink1  VEE rppd w=1.0e-6 l=1.18e-6 b=0 m=1
XQ3 sink1  VB     degen1 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR3 degen1 VEE    VEE rppd w=1.0e-6 l=0.70e-6 b=0 m=1
XR2 Y_N    sink2  VEE rppd w=1.0e-6 l=1.18e-6 b=0 m=1
XQ4 sink2  VB     degen2 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR4 degen2 VEE    VEE rppd w=1.0e-6 l=0.70e-6 b=0 m=1

.ends sab_ef_x2
