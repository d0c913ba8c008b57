* ============================================================================
* sab_cml_latch_x1.spice    CML D latch, transparent while CK is high
* ============================================================================

.subckt sab_cml_latch_x1 D D_N CK CK_N Q Q_N VB VCC VEE

* load branch filter
* XRF drops at most 40 mV at res_wcs and 125 C and carries the tail
* current only.  XCF is a cmim with its top plate on VEE.
XRF  VCC  VCCL VEE rsil w=1.5e-6 l=6.14e-6 b=0 m=1
XCF  VEE  VCCL cap_cmim w=30e-6 l=22.68e-6

* follower branch filter
* XRG1 and XRG2 each carry one sink's current.  XCG is a cmim with its top
* plate on VEE.
XRG1 VCC  VCCF VEE rppd w=1.0e-6 l=0.89e-6 b=0 m=1
XRG2 VCC  VCCF VEE rppd w=1.0e-6 l=0.89e-6 b=0 m=1
XCG  VEE  VCCF cap_cmim w=30e-6 l=22.68e-6

* loads
XRL1 VCCL Q_N VEE rppd w=1.0e-6 l=1.22e-6 b=0 m=1
XRL2 VCCL Q   VEE rppd w=1.0e-6 l=1.22e-6 b=0 m=1

* data pair and hold pair
XQ1  Q_N  D    com_d  VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ2  Q    D_N  com_d  VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ3  Q_N  Q    com_h  VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ4  Q    Q_N  com_h  VEE npn13G2 Nx=1 le=0.9u we=0.07u

* clock pair
XQ5  com_d  ckl    com_ck VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ6  com_h  ckl_n  com_ck VEE npn13G2 Nx=2 le=0.9u we=0.07u

* two-level tail, no collector resistor
XQ7  com_ck VB    degen  VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR7  degen  VEE   VEE rppd w=1.0e-6 l=0.70e-6 b=0 m=1

* clock followers
XQ8  VCCF CK   ckl   VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ9  VCCF CK_N ckl_n VEE npn13G2 Nx=2 le=0.9u we=0.07u

* follower sinks, 340 uA each
* A sink this far under a tail unit's current lowers the followers' VBE,
* which keeps the two-level tail above 0.33 V collector-emitter at
* 2.375 V and -40 C.  XR8 and XR9 drop about 0.3 V.
XR8  ckl    sink1  VEE rppd w=0.5e-6 l=1.44e-6 b=0 m=1
XQ10 sink1  VB     degen1 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR10 degen1 VEE    VEE rppd w=0.5e-6 l=1.0e-6 b=0 m=1
XR9  ckl_n  sink2  VEE rppd w=0.5e-6 l=1.44e-6 b=0 m=1
XQ11 sink2  VB     degen2 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR11 degen2 VEE    VEE rppd w=0.5e-6 l=1.0e-6 b=0 m=1

.ends sab_cml_latch_x1
