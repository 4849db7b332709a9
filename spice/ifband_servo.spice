* ---------------------------------------------------------------
* ifband_servo.spice  DC servo of the output offset
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Unit rows
* ---------------------------------------------------------------

* Arrays are repeated Nx = 1 instances, never m= or Nx > 1, because the
* kit draws one Is error per npn13G2 instance and only separate
* instances average.

* one unit
.subckt ifband_servo_unit C B E VSS
XQ  C B E VSS npn13G2 Nx=1 selft=0  ; a few mK of self-heating below 0.5 uA, and the thermal node is slow and stalls at zero current
.ends ifband_servo_unit

* 8 units
.subckt ifband_servo_row8 C B E VSS
XU0  C B E VSS ifband_servo_unit
XU1  C B E VSS ifband_servo_unit
XU2  C B E VSS ifband_servo_unit
XU3  C B E VSS ifband_servo_unit
XU4  C B E VSS ifband_servo_unit
XU5  C B E VSS ifband_servo_unit
XU6  C B E VSS ifband_servo_unit
XU7  C B E VSS ifband_servo_unit
.ends ifband_servo_row8

* 16 units
.subckt ifband_servo_row16 C B E VSS
XR0  C B E VSS ifband_servo_row8
XR1  C B E VSS ifband_servo_row8
.ends ifband_servo_row16

* 128 units
.subckt ifband_servo_row128 C B E VSS
XR0  C B E VSS ifband_servo_row16
XR1  C B E VSS ifband_servo_row16
XR2  C B E VSS ifband_servo_row16
XR3  C B E VSS ifband_servo_row16
XR4  C B E VSS ifband_servo_row16
XR5  C B E VSS ifband_servo_row16
XR6  C B E VSS ifband_servo_row16
XR7  C B E VSS ifband_servo_row16
.ends ifband_servo_row128

* unit integrating capacitor, 1.0 pF
.subckt ifband_servo_cap TOP VSS
XC  TOP VSS cap_cmim w=25.82u l=25.82u
.ends ifband_servo_cap

.subckt ifband_servo VDD VSS VCNL VST IB N1L N1R N2L N2R

* ---------------------------------------------------------------
* State level
* ---------------------------------------------------------------

* Four source followers of the capacitor nodes, their sources tied, carry
* the current of ifband_ptat's VCNH stack (about 1 uA) at one VSG above
* the lowest node: the foot of VCNH (VST), so that the cascoded collectors
* of the core and splitter rise with the state nodes at power-up. Each
* loads its 10 pF node with one 8 um2 gate and draws no current. The
* nodes of each pair swing in antiphase and the pairs in quadrature, so
* the tied sources follow the swing only in part.
XMvL1     VSS   N1L   VST  VST  sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; wide, so VSG stays near 0.6 V and VST below the PTAT's two diodes
XMvR1     VSS   N1R   VST  VST  sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMvL2     VSS   N2L   VST  VST  sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMvR2     VSS   N2R   VST  VST  sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---------------------------------------------------------------
* Sense
* ---------------------------------------------------------------

* The sense arrays share the output devices' bases, so their collectors
* carry copies of y_L and y_R. Each array has its own emitter resistor,
* which scales its copy to y/4 and lets its emitter follow the base by
* half, so the arrays load node 1 less. The resistors' ratio error enters
* the offset 1.4 times over.

* sense arrays
XQsnL     csl   N1L   sel  VSS  ifband_servo_row128  ; 128 like XQoutL, so its offset share equals the output device's
XQsnR     csr   N1R   ser  VSS  ifband_servo_row128
XREL      sel   VSS   VSS  rppd w=1u   l=140u  ; 31 kOhm, 37 mV, copy of y/4; 140 um2 for 0.2 % ratio sigma
XRER      ser   VSS   VSS  rppd w=1u   l=140u

* sense cascodes
XMsnL     dl    VCNL  csl  VSS  sg13_hv_nmos w=8u  l=1u  ng=1 as=4p  ad=4p  ps=17u pd=17u  ; collector at VCNL less a VGS, as the output devices': VCE 0.26 to 0.54 V at rest over the corners
XMsnR     dr    VCNL  csr  VSS  sg13_hv_nmos w=8u  l=1u  ng=1 as=4p  ad=4p  ps=17u pd=17u

* ---------------------------------------------------------------
* Comparison and integrator
* ---------------------------------------------------------------

* Both copies pass through alike PMOS mirrors, whose slow gates smooth
* the class-AB swings the same way on both sides, before the left copy is
* turned into a sink.

* left mirror
XMpl      dl    dl    VDD  VDD  sg13_hv_pmos w=10u l=40u ng=1 as=5p  ad=5p  ps=21u pd=21u  ; 400 um2, 0.15 % ratio sigma
XMplo     nd    dl    VDD  VDD  sg13_hv_pmos w=10u l=40u ng=1 as=5p  ad=5p  ps=21u pd=21u

* right mirror
XMpr      dr    dr    VDD  VDD  sg13_hv_pmos w=10u l=40u ng=1 as=5p  ad=5p  ps=21u pd=21u
XMpro     int   dr    VDD  VDD  sg13_hv_pmos w=10u l=40u ng=1 as=5p  ad=5p  ps=21u pd=21u

* left copy as a sink on the integrator
XMnd      nd    nd    VSS  VSS  sg13_hv_nmos w=10u l=40u ng=1 as=5p  ad=5p  ps=21u pd=21u  ; 400 um2, 0.4 % ratio sigma, VDSAT 0.27 V for the integrator's swing
XMno      int   nd    VSS  VSS  sg13_hv_nmos w=10u l=40u ng=1 as=5p  ad=5p  ps=21u pd=21u

* integrator, 2 pF
XCI0      int   VSS   ifband_servo_cap  ; 3.3 pF with the filter's and the drains', unity loop gain near 12 kHz
XCI1      int   VSS   ifband_servo_cap

* second pole, 240 kHz
* With the integrator alone the loop would push the state poles right by
* half the unity-gain frequency and raise Q by Q*fu/f0 (6 %). Above this
* pole the loop's phase at f0 moves f0 by under 0.1 % instead.
XRF       int   gate  VSS  rhigh w=0.5u l=368u  ; 1 MOhm
XCF0      gate  VSS   ifband_servo_cap

* ---------------------------------------------------------------
* Correction pair
* ---------------------------------------------------------------

* A rising integrator means y_R above y_L, so the pair steers current
* out of N2R and into N2L. Both tails enter the node-2 capacitors and the
* two sinks return them, so only the difference stays.
XMdpA     N2R   gate  spa  spa  sg13_hv_pmos w=10u l=2u  ng=1 as=5p  ad=5p  ps=21u pd=21u  ; own well, no body effect at 1.7 V
XMdpB     N2L   nb    spb  spb  sg13_hv_pmos w=10u l=2u  ng=1 as=5p  ad=5p  ps=21u pd=21u
XRS       spa   spb   VSS  rhigh w=0.5u l=184u  ; 0.5 MOhm, 1.3 uS, so the full 0.85 uA needs 0.65 V at the gate

* ---------------------------------------------------------------
* Bias
* ---------------------------------------------------------------

* The bias mirrors are long and in strong inversion, since 0.43 uA leaves
* too little drop for rppd degeneration.

* reference, I_0/10 pulled from IB by ifband_dac_f0
XMbp      IB    IB    VDD  VDD  sg13_hv_pmos w=2u  l=20u ng=1 as=1p  ad=1p  ps=5u  pd=5u

* pair tails, 0.85 uA each
XMtA0     spa   IB    VDD  VDD  sg13_hv_pmos w=2u  l=20u ng=1 as=1p  ad=1p  ps=5u  pd=5u  ; 0.85 uA covers 5 sigma of an uncorrected offset
XMtA1     spa   IB    VDD  VDD  sg13_hv_pmos w=2u  l=20u ng=1 as=1p  ad=1p  ps=5u  pd=5u
XMtB0     spb   IB    VDD  VDD  sg13_hv_pmos w=2u  l=20u ng=1 as=1p  ad=1p  ps=5u  pd=5u
XMtB1     spb   IB    VDD  VDD  sg13_hv_pmos w=2u  l=20u ng=1 as=1p  ad=1p  ps=5u  pd=5u

* sink reference
* Its gate nb is also the pair's reference input, near 0.9 V, the middle
* of the integrator's range.
XMfn      nb    IB    VDD  VDD  sg13_hv_pmos w=2u  l=20u ng=1 as=1p  ad=1p  ps=5u  pd=5u
XMbn      nb    nb    VSS  VSS  sg13_hv_nmos w=2u  l=20u ng=1 as=1p  ad=1p  ps=5u  pd=5u

* return sinks on the node-2 capacitors
XMkL0     N2L   nb    VSS  VSS  sg13_hv_nmos w=2u  l=20u ng=1 as=1p  ad=1p  ps=5u  pd=5u  ; VDSAT 0.28 V, for N2 down to 0.45 V
XMkL1     N2L   nb    VSS  VSS  sg13_hv_nmos w=2u  l=20u ng=1 as=1p  ad=1p  ps=5u  pd=5u
XMkR0     N2R   nb    VSS  VSS  sg13_hv_nmos w=2u  l=20u ng=1 as=1p  ad=1p  ps=5u  pd=5u
XMkR1     N2R   nb    VSS  VSS  sg13_hv_nmos w=2u  l=20u ng=1 as=1p  ad=1p  ps=5u  pd=5u

.ends ifband_servo
