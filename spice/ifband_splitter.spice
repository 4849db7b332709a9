* ---------------------------------------------------------------
* ifband_splitter.spice  class-AB geometric-mean input splitter
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Unit rows
* ---------------------------------------------------------------

* Arrays are repeated Nx = 1 instances, never m= or Nx > 1, because the
* kit draws one Is error per npn13G2 instance and only separate
* instances average.

* one unit
.subckt ifband_splitter_unit C B E VSS
XQ  C B E VSS npn13G2 Nx=1 selft=0  ; a few mK of self-heating below 0.5 uA, and the thermal node is slow and stalls at zero current
.ends ifband_splitter_unit

* 8 units
.subckt ifband_splitter_row8 C B E VSS
XU0  C B E VSS ifband_splitter_unit
XU1  C B E VSS ifband_splitter_unit
XU2  C B E VSS ifband_splitter_unit
XU3  C B E VSS ifband_splitter_unit
XU4  C B E VSS ifband_splitter_unit
XU5  C B E VSS ifband_splitter_unit
XU6  C B E VSS ifband_splitter_unit
XU7  C B E VSS ifband_splitter_unit
.ends ifband_splitter_row8

* 16 units
.subckt ifband_splitter_row16 C B E VSS
XR0  C B E VSS ifband_splitter_row8
XR1  C B E VSS ifband_splitter_row8
.ends ifband_splitter_row16

* ---------------------------------------------------------------
* Splitter
* ---------------------------------------------------------------

.subckt ifband_splitter VDD VSS VCNH UL UR IQ

* signal enters at UL, so u_L = u_R + IIN
XQdl      UL    UL    VSS  VSS  ifband_splitter_row16  ; u_L diode, 16 as the core's input loops assume
XQqs      sc    IQ    UL   VSS  ifband_splitter_row16  ; u_R device, VBE(u_L) + VBE(u_R) = 2 VBE(Iq)

* bias stack
XQb1_0    IQ    IQ    A    VSS  ifband_splitter_unit   ; 2 units at Iq/8, the current density of Iq in 16
XQb1_1    IQ    IQ    A    VSS  ifband_splitter_unit
XQb2_0    A     A     VSS  VSS  ifband_splitter_unit
XQb2_1    A     A     VSS  VSS  ifband_splitter_unit

* u_R copied to its own diode
XMsc      sp    VCNH  sc   VSS  sg13_hv_nmos w=4u l=1u ng=1 as=2p ad=2p ps=9u  pd=9u
XMpd      sp    sp    VDD  VDD  sg13_hv_pmos w=8u l=4u ng=1 as=4p ad=4p ps=17u pd=17u
XMpo      UR    sp    VDD  VDD  sg13_hv_pmos w=8u l=4u ng=1 as=4p ad=4p ps=17u pd=17u
XQdr      UR    UR    VSS  VSS  ifband_splitter_row16  ; u_R diode, 16 like the u_L diode

.ends ifband_splitter
