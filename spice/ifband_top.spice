* ---------------------------------------------------------------
* ifband_top.spice  nickel-ifband macro top level
* ---------------------------------------------------------------

.subckt ifband_top VDD VSS IIN IOUT F0C5 F0C4 F0C3 F0C2 F0C1 F0C0 Q3 Q2 Q1 Q0

* bias chain
XPTAT VDD VSS ip vcnh vcnl vst ifband_ptat
XDACF VDD VSS ip F0C5 F0C4 F0C3 F0C2 F0C1 F0C0 vcnh
+ sh1l sh1r sh2l sh2r n2l n2r n1r n1l si2l si2r IIN ur iq iqref isv vb1l vb1r vb2l vb2r ifband_dac_f0
XDACQ VDD VSS iqref Q3 Q2 Q1 Q0 n2l n2r si4l si4r ur IIN ifband_dac_q

* signal path
XSPLIT VDD VSS vcnh IIN ur iq ifband_splitter
XCORE  VDD VSS vcnh vcnl IIN ur yl IOUT sh1l sh1r sh2l sh2r si2l si2r si4l si4r
+ n1l n1r n2l n2r vb1l vb1r vb2l vb2r ifband_core
XMIRROR VDD VSS vcnl yl IOUT ifband_mirror

* output offset servo
XSERVO VDD VSS vcnl vst isv n1l n1r n2l n2r ifband_servo

* estimated wire loads, 20 fF on each signal net routed between blocks
* (the core's state nodes carry their extracted wiring instead)
CW5 IIN VSS 20f
CW6 ur  VSS 20f
CW7 yl  VSS 20f
CW8 IOUT VSS 20f

.ends ifband_top
