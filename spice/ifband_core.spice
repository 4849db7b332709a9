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

* 2 units
.subckt ifband_core_row2 C B E VSS
XU0  C B E VSS ifband_core_unit
XU1  C B E VSS ifband_core_unit
.ends ifband_core_row2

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

* 32 units
.subckt ifband_core_row32 C B E VSS
XR0  C B E VSS ifband_core_row16
XR1  C B E VSS ifband_core_row16
.ends ifband_core_row32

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
+ SI2L SI2R SI4L SI4R N1L N1R N2L N2R VB1L VB1R VB2L VB2R

* Each class-AB sink has its base on one half's capacitor node and would
* have its collector on the other's, and its base-collector capacitance
* (0.24 pF on 128 units) would bridge the halves. A bridge between two
* log-domain nodes carries a current that grows as one side falls to its
* class-AB minimum, which moved the peak down and sharpened it at full
* swing. So each sink's collector sits on a node held still by a
* bootstrapped cascode: a source follower from the sink's own base sets
* the cascode's base one VSG above it, and the cascode's VBE follows the
* sink's current, so the collector stays near 0.25 V (node 1) and 0.29 V
* (node 2) at typ whatever the current. Only the two-unit cascode's base-collector capacitance still
* spans the halves. VB1L to VB2R each take I_0/4 from ifband_dac_f0.

* ---------------------------------------------------------------
* Left half
* ---------------------------------------------------------------

* output device and class-AB sinks
XQoutL    ycL   N1L   VSS  VSS  ifband_core_row128  ; y_L, 128 like every base on a capacitor node
XQab1L    VI1L  N1L   VSS  VSS  ifband_core_row128  ; sink of node 1R, shares the output device's base
XQab2L    VI2L  N2L   VSS  VSS  ifband_core_row32   ; sink of node 2R: 32, a quarter of the bridge's units

* bootstrapped cascodes of the sinks into the other half's nodes
XQc1L     N1R   VB1L  VI1L VSS  ifband_core_row2    ; 2 units, so 4 fF of base-collector capacitance spans the halves
XQc2L     N2R   VB2L  VI2L VSS  ifband_core_row2
XMb1L     VSS   N1L   VB1L VB1L sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; VSG 0.36 V at 1 uA; below 1.5 V on every terminal
XMb2L     VSS   N2L   VB2L VB2L sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* node-1 cross device and its shift
* Units on a shifted base are few, since each lags its state by
* (C_base/C_node)(If1/I_shift) and the lag turns into distortion.
* The node-2 sinks have a quarter of the units of the node-1 arrays, so
* node 2 rests VT ln 4 higher; every loop through node 2 takes the same
* ratio back in its unit counts (cross 1:4 into node 1, 4:1 into node 2,
* input 1:2 against 1:8), and its currents stay as with 128 units.
XQx1L     cxL   SH1L  N1L  VSS  ifband_core_row2    ; If1 e^(V2L-V1L): 2 against 8 takes back VT ln 4
XQs1L     SH1L  SH1L  N2L  VSS  ifband_core_row8    ; returned on node 2L

* node-2 cross device and its shift
XQx2L     cxL   SH2L  N2L  VSS  ifband_core_row8    ; If1 e^(V1R-V2L): 8 against 2 gives VT ln 4; 10 units on the base, as 8 before
XQs2L     SH2L  SH2L  N1R  VSS  ifband_core_row2    ; returned on node 1R

* If2 input device and its shift on u_L
XQi2L     cxL   SI2L  N1L  VSS  ifband_core_unit    ; 1 unit against the 16-unit splitter, 1 x 128 = 16 x 8 in the loop
XQt2L     SI2L  SI2L  UL   VSS  ifband_core_row8

* If4 input device and its shift on u_R
XQi4L     cxL   SI4L  N2L  VSS  ifband_core_unit    ; 1 unit against the 16-unit splitter
XQt4L     SI4L  SI4L  UR   VSS  ifband_core_row2    ; 1 x 32 = 16 x 2 in the loop

* cascodes, VCE of every npn13G2 below 1.2 V
XMcxL     VDD   VCNH  cxL  VSS  sg13_hv_nmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u  ; wide, so the cross devices stay out of saturation at 100 uA class-AB peaks
XMcoL     YL    VCNL  ycL  VSS  sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u  ; wide and short, so VGS rises only 0.13 V up to a 60 uA peak

* state capacitors, 10 pF each
XC1L      N1L   VSS   ifband_core_cap16
XC2L      N2L   VSS   ifband_core_cap16

* neutralising capacitor from node 1L to the other half's output cascode
* source, which moves against node 1R (VGS of y_R). Its current into N1L
* follows -dV1R/dt and cancels what still crosses the halves at full
* swing (the cascodes' base-collector capacitance and the wiring), and it
* offsets the base currents' pull on the larger half. 0.2 pF is chosen
* from runs at 0.1, 0.15 and 0.2 pF (design notes, section 2.6).
XCnL      N1L   ycR   cap_cmim w=11.5u l=11.5u

* ---------------------------------------------------------------
* Right half
* ---------------------------------------------------------------

* output device and class-AB sinks
XQoutR    ycR   N1R   VSS  VSS  ifband_core_row128  ; y_R, 128 like every base on a capacitor node
XQab1R    VI1R  N1R   VSS  VSS  ifband_core_row128  ; sink of node 1L, shares the output device's base
XQab2R    VI2R  N2R   VSS  VSS  ifband_core_row32   ; sink of node 2L, matches XQab2L

* bootstrapped cascodes of the sinks into the other half's nodes
XQc1R     N1L   VB1R  VI1R VSS  ifband_core_row2
XQc2R     N2L   VB2R  VI2R VSS  ifband_core_row2
XMb1R     VSS   N1R   VB1R VB1R sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMb2R     VSS   N2R   VB2R VB2R sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* node-1 cross device and its shift
XQx1R     cxR   SH1R  N1R  VSS  ifband_core_row2    ; If1 e^(V2R-V1R)
XQs1R     SH1R  SH1R  N2R  VSS  ifband_core_row8    ; returned on node 2R

* node-2 cross device and its shift
XQx2R     cxR   SH2R  N2R  VSS  ifband_core_row8    ; If1 e^(V1L-V2R)
XQs2R     SH2R  SH2R  N1L  VSS  ifband_core_row2    ; returned on node 1L

* If2 input device and its shift on u_R
XQi2R     cxR   SI2R  N1R  VSS  ifband_core_unit    ; 1 unit against the 16-unit splitter, 1 x 128 = 16 x 8 in the loop
XQt2R     SI2R  SI2R  UR   VSS  ifband_core_row8

* If4 input device and its shift on u_L
XQi4R     cxR   SI4R  N2R  VSS  ifband_core_unit    ; 1 unit against the 16-unit splitter
XQt4R     SI4R  SI4R  UL   VSS  ifband_core_row2

* cascodes, VCE of every npn13G2 below 1.2 V
XMcxR     VDD   VCNH  cxR  VSS  sg13_hv_nmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
XMcoR     YR    VCNL  ycR  VSS  sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u  ; matches XMcoL, so y_L and y_R see the same source pole

* state capacitors, 10 pF each
XC1R      N1R   VSS   ifband_core_cap16
XC2R      N2R   VSS   ifband_core_cap16

* neutralising capacitor, as XCnL
XCnR      N1R   ycL   cap_cmim w=11.5u l=11.5u

.ends ifband_core
