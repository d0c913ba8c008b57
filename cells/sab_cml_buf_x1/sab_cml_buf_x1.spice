* ============================================================================
* sab_cml_buf_x1.spice    CML buffer, one tail unit, filtered loads
* ============================================================================

.subckt sab_cml_buf_x1 A A_N Y Y_N VB VCC VEE

* local supply filter
* XRF drops at most 40 mV at res_wcs and 125 C, so Y high stays inside the
* L1 window; XCF is the cmim over the whole cell, top plate on VEE.
XRF VCC  VCCL VEE rsil w=1.5e-6 l=6.14e-6 b=0 m=1
XCF VEE  VCCL cap_cmim w=25.56e-6 l=22.68e-6

* switching pair
XQ1 Y_N A   com   VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 Y   A_N com   VEE npn13G2 Nx=1 le=0.9u we=0.07u

* loads
XR1 VCCL Y_N VEE rppd w=1.0e-6 l=1.22e-6 b=0 m=1
XR2 VCCL Y   VEE rppd w=1.0e-6 l=1.22e-6 b=0 m=1

* tail unit
* XR3 drops about 0.3 V so that XQ3 stays below 1.5 V collector-emitter
* at 2.625 V and 125 C.
XR3 com   sink  VEE rppd w=1.0e-6 l=1.18e-6 b=0 m=1
XQ3 sink  VB    degen VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR4 degen VEE   VEE rppd w=1.0e-6 l=0.70e-6 b=0 m=1

.ends sab_cml_buf_x1
