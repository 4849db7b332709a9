* ---------------------------------------------------------------
* ifband_core.spice  log-domain bandpass core, both halves
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Unit rows
* ---------------------------------------------------------------

* Arrays are repeated Nx = 1 instances, never m= or Nx > 1, because the
* kit draws one Is error per npn13G2 instance and only separate
* instances average.

* one unit
.subckt ifband_core_unit C B E VSS
XQ  C B E VSS npn13G2 Nx=1 selft=0  ; a few mK of self-heating below 0.5 uA, and the thermal node is slow and stalls at zero current
.ends ifband_core_unit

* 8 units
.subckt ifband_core_row8 C B E VSS
XU0  C B E VSS ifband_core_unit
XU1  C B E VSS ifband_core_unit
XU2  C B E VSS ifband_core_unit
XU3  C B E VSS ifband_core_unit
XU4  C B E VSS ifband_core_unit
XU5  C B E VSS ifband_core_unit
XU6  C B E VSS ifband_core_unit
XU7  C B E VSS ifband_core_unit
.ends ifband_core_row8

* 16 units
.subckt ifband_core_row16 C B E VSS
XR0  C B E VSS ifband_core_row8
XR1  C B E VSS ifband_core_row8
.ends ifband_core_row16

* 128 units
.subckt ifband_core_row128 C B E VSS
XR0  C B E VSS ifband_core_row16
XR1  C B E VSS ifband_core_row16
XR2  C B E VSS ifband_core_row16
XR3  C B E VSS ifband_core_row16
XR4  C B E VSS ifband_core_row16
XR5  C B E VSS ifband_core_row16
XR6  C B E VSS ifband_core_row16
XR7  C B E VSS ifband_core_row16
.ends ifband_core_row128

.subckt ifband_core VDD VSS VCNH VCNL UL UR YL YR SH1L SH1R SH2L SH2R
+ SI2L SI2R SI4L SI4R N1L N1R N2L N2R

* ---------------------------------------------------------------
* Left half
* ---------------------------------------------------------------

* output device and class-AB sinks
XQoutL    ycL   N1L   VSS  VSS  ifband_core_row128  ; y_L, 128 like every base on a capacitor node
XQab1L    N1R   N1L   VSS  VSS  ifband_core_row128  ; sink of node 1R, shares the output device's base
XQab2L    N2R   N2L   VSS  VSS  ifband_core_row128  ; sink of node 2R, 128 like every base on a capacitor node

* node-1 cross device and its shift
XQx1L     cxL   SH1L  N1L  VSS  ifband_core_row16   ; If1 e^(V2L-V1L), 16 for node-1 devices
XQs1L     SH1L  SH1L  N2L  VSS  ifband_core_row16   ; returned on node 2L, matches its cross device

* node-2 cross device and its shift
XQx2L     cxL   SH2L  N2L  VSS  ifband_core_row128  ; If1 e^(V1R-V2L), 128 because node 2 sets the output offset
XQs2L     SH2L  SH2L  N1R  VSS  ifband_core_row128  ; returned on node 1R, matches its cross device

* If2 input device and its shift on u_L
XQi2L_0   cxL   SI2L  N1L  VSS  ifband_core_unit    ; 2 units against the 16-unit splitter, 2 x 128 = 16 x 16 in the loop
XQi2L_1   cxL   SI2L  N1L  VSS  ifband_core_unit
XQt2L     SI2L  SI2L  UL   VSS  ifband_core_row16   ; 16 like the splitter diode

* If4 input device and its shift on u_R
XQi4L_0   cxL   SI4L  N2L  VSS  ifband_core_unit    ; 2 units against the 16-unit splitter, 2 x 128 = 16 x 16 in the loop
XQi4L_1   cxL   SI4L  N2L  VSS  ifband_core_unit
XQt4L     SI4L  SI4L  UR   VSS  ifband_core_row16   ; 16 like the splitter diode

* cascodes, VCE of every npn13G2 below 1.2 V
XMcxL     VDD   VCNH  cxL  VSS  sg13_hv_nmos w=4u l=1u ng=1 as=2p ad=2p ps=9u  pd=9u
XMcoL     YL    VCNL  ycL  VSS  sg13_hv_nmos w=8u l=1u ng=1 as=4p ad=4p ps=17u pd=17u

* state capacitors, 10 pF cmim
XC1L      N1L   VSS   cap_cmim w=81.65u l=81.65u
XC2L      N2L   VSS   cap_cmim w=81.65u l=81.65u

* ---------------------------------------------------------------
* Right half
* ---------------------------------------------------------------

* output device and class-AB sinks
XQoutR    ycR   N1R   VSS  VSS  ifband_core_row128  ; y_R, 128 like every base on a capacitor node
XQab1R    N1L   N1R   VSS  VSS  ifband_core_row128  ; sink of node 1L, shares the output device's base
XQab2R    N2L   N2R   VSS  VSS  ifband_core_row128  ; sink of node 2L, 128 like every base on a capacitor node

* node-1 cross device and its shift
XQx1R     cxR   SH1R  N1R  VSS  ifband_core_row16   ; If1 e^(V2R-V1R), 16 for node-1 devices
XQs1R     SH1R  SH1R  N2R  VSS  ifband_core_row16   ; returned on node 2R, matches its cross device

* node-2 cross device and its shift
XQx2R     cxR   SH2R  N2R  VSS  ifband_core_row128  ; If1 e^(V1L-V2R), 128 because node 2 sets the output offset
XQs2R     SH2R  SH2R  N1L  VSS  ifband_core_row128  ; returned on node 1L, matches its cross device

* If2 input device and its shift on u_R
XQi2R_0   cxR   SI2R  N1R  VSS  ifband_core_unit    ; 2 units against the 16-unit splitter, 2 x 128 = 16 x 16 in the loop
XQi2R_1   cxR   SI2R  N1R  VSS  ifband_core_unit
XQt2R     SI2R  SI2R  UR   VSS  ifband_core_row16   ; 16 like the splitter diode

* If4 input device and its shift on u_L
XQi4R_0   cxR   SI4R  N2R  VSS  ifband_core_unit    ; 2 units against the 16-unit splitter, 2 x 128 = 16 x 16 in the loop
XQi4R_1   cxR   SI4R  N2R  VSS  ifband_core_unit
XQt4R     SI4R  SI4R  UL   VSS  ifband_core_row16   ; 16 like the splitter diode

* cascodes, VCE of every npn13G2 below 1.2 V
XMcxR     VDD   VCNH  cxR  VSS  sg13_hv_nmos w=4u l=1u ng=1 as=2p ad=2p ps=9u  pd=9u
XMcoR     YR    VCNL  ycR  VSS  sg13_hv_nmos w=8u l=1u ng=1 as=4p ad=4p ps=17u pd=17u

* state capacitors, 10 pF cmim
XC1R      N1R   VSS   cap_cmim w=81.65u l=81.65u
XC2R      N2R   VSS   cap_cmim w=81.65u l=81.65u

.ends ifband_core
