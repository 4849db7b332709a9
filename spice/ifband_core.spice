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

* 4 units
.subckt ifband_core_row4 C B E VSS
XU0  C B E VSS ifband_core_unit
XU1  C B E VSS ifband_core_unit
XU2  C B E VSS ifband_core_unit
XU3  C B E VSS ifband_core_unit
.ends ifband_core_row4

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

* 10 pF state capacitor: 16 unit cap_cmim of 20.37 um, drawn as the
* units of one common-centroid array with a dummy ring. 16 x (20.37 um)^2
* at 1.5 fF/um2 and 0.04 fF/um of edge is 10.01 pF, as the single
* 81.65 um plate it replaces.
.subckt ifband_core_cap16 PLUS MINUS
XC0  PLUS MINUS cap_cmim w=20.37u l=20.37u
XC1  PLUS MINUS cap_cmim w=20.37u l=20.37u
XC2  PLUS MINUS cap_cmim w=20.37u l=20.37u
XC3  PLUS MINUS cap_cmim w=20.37u l=20.37u
XC4  PLUS MINUS cap_cmim w=20.37u l=20.37u
XC5  PLUS MINUS cap_cmim w=20.37u l=20.37u
XC6  PLUS MINUS cap_cmim w=20.37u l=20.37u
XC7  PLUS MINUS cap_cmim w=20.37u l=20.37u
XC8  PLUS MINUS cap_cmim w=20.37u l=20.37u
XC9  PLUS MINUS cap_cmim w=20.37u l=20.37u
XC10 PLUS MINUS cap_cmim w=20.37u l=20.37u
XC11 PLUS MINUS cap_cmim w=20.37u l=20.37u
XC12 PLUS MINUS cap_cmim w=20.37u l=20.37u
XC13 PLUS MINUS cap_cmim w=20.37u l=20.37u
XC14 PLUS MINUS cap_cmim w=20.37u l=20.37u
XC15 PLUS MINUS cap_cmim w=20.37u l=20.37u
.ends ifband_core_cap16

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
* Units on a shifted base are few, since each lags its state by
* (C_base/C_node)(If1/I_shift) and the lag turns into distortion.
XQx1L     cxL   SH1L  N1L  VSS  ifband_core_row8    ; If1 e^(V2L-V1L), 8 keeps this base's lag near 5 mrad
XQs1L     SH1L  SH1L  N2L  VSS  ifband_core_row8    ; returned on node 2L, matches its cross device

* node-2 cross device and its shift
XQx2L     cxL   SH2L  N2L  VSS  ifband_core_row4    ; If1 e^(V1R-V2L), 4: this base lags more a unit; the servo holds the offset
XQs2L     SH2L  SH2L  N1R  VSS  ifband_core_row4    ; returned on node 1R, matches its cross device

* If2 input device and its shift on u_L
XQi2L     cxL   SI2L  N1L  VSS  ifband_core_unit    ; 1 unit against the 16-unit splitter, 1 x 128 = 16 x 8 in the loop
XQt2L     SI2L  SI2L  UL   VSS  ifband_core_row8

* If4 input device and its shift on u_R
XQi4L     cxL   SI4L  N2L  VSS  ifband_core_unit    ; 1 unit against the 16-unit splitter, 1 x 128 = 16 x 8 in the loop
XQt4L     SI4L  SI4L  UR   VSS  ifband_core_row8

* cascodes, VCE of every npn13G2 below 1.2 V
XMcxL     VDD   VCNH  cxL  VSS  sg13_hv_nmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u  ; wide, so the cross devices stay out of saturation at 100 uA class-AB peaks
XMcoL     YL    VCNL  ycL  VSS  sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u  ; wide and short, so VGS rises only 0.13 V up to a 60 uA peak

* state capacitors, 10 pF each
XC1L      N1L   VSS   ifband_core_cap16
XC2L      N2L   VSS   ifband_core_cap16

* ---------------------------------------------------------------
* Right half
* ---------------------------------------------------------------

* output device and class-AB sinks
XQoutR    ycR   N1R   VSS  VSS  ifband_core_row128  ; y_R, 128 like every base on a capacitor node
XQab1R    N1L   N1R   VSS  VSS  ifband_core_row128  ; sink of node 1L, shares the output device's base
XQab2R    N2L   N2R   VSS  VSS  ifband_core_row128  ; sink of node 2L, 128 like every base on a capacitor node

* node-1 cross device and its shift
XQx1R     cxR   SH1R  N1R  VSS  ifband_core_row8    ; If1 e^(V2R-V1R), 8 keeps this base's lag near 5 mrad
XQs1R     SH1R  SH1R  N2R  VSS  ifband_core_row8    ; returned on node 2R, matches its cross device

* node-2 cross device and its shift
XQx2R     cxR   SH2R  N2R  VSS  ifband_core_row4    ; If1 e^(V1L-V2R), 4: this base lags more a unit; the servo holds the offset
XQs2R     SH2R  SH2R  N1L  VSS  ifband_core_row4    ; returned on node 1L, matches its cross device

* If2 input device and its shift on u_R
XQi2R     cxR   SI2R  N1R  VSS  ifband_core_unit    ; 1 unit against the 16-unit splitter, 1 x 128 = 16 x 8 in the loop
XQt2R     SI2R  SI2R  UR   VSS  ifband_core_row8

* If4 input device and its shift on u_L
XQi4R     cxR   SI4R  N2R  VSS  ifband_core_unit    ; 1 unit against the 16-unit splitter, 1 x 128 = 16 x 8 in the loop
XQt4R     SI4R  SI4R  UL   VSS  ifband_core_row8

* cascodes, VCE of every npn13G2 below 1.2 V
XMcxR     VDD   VCNH  cxR  VSS  sg13_hv_nmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
XMcoR     YR    VCNL  ycR  VSS  sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u  ; matches XMcoL, so y_L and y_R see the same source pole

* state capacitors, 10 pF each
XC1R      N1R   VSS   ifband_core_cap16
XC2R      N2R   VSS   ifband_core_cap16

.ends ifband_core
