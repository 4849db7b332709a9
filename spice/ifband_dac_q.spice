* ---------------------------------------------------------------
* ifband_dac_q.spice  four-bit Q trim current DAC
* ---------------------------------------------------------------

.subckt ifband_dac_q VDD VSS IQREF Q3 Q2 Q1 Q0 IF3KA IF3KB IF4A IF4B IF4KA IF4KB

* The mirrors carry 148 nA a finger, too little for useful rppd degeneration,
* so every device is long and in strong inversion instead.

* ---------------------------------------------------------------
* Binary DAC
* ---------------------------------------------------------------

* input and units
XMIN      IQREF  IQREF  VSS    VSS  sg13_hv_nmos w=37u    l=20u   ng=37  as=6.95p    ad=7.03p    ps=50.8u    pd=51.0u  ; 37 units, so If3 = I_0 (9 + code)/185: steps of about 6 % of Q, and codes 0 to 15 span 0.56 to 1.5 of If3 at code 7
XMU9      unit9  IQREF  VSS    VSS  sg13_hv_nmos w=9u     l=20u   ng=9   as=1.90p    ad=1.71p    ps=14.09u   pd=12.42u  ; fixed part, with the bits for 3 sigma of the untrimmed Q at every corner
XMU3      unit3  IQREF  VSS    VSS  sg13_hv_nmos w=8u     l=20u   ng=8   as=1.82p    ad=1.52p    ps=13.64u   pd=11.04u
XMU2      unit2  IQREF  VSS    VSS  sg13_hv_nmos w=4u     l=20u   ng=4   as=1.06p    ad=0.76p    ps=8.12u    pd=5.52u
XMU1      unit1  IQREF  VSS    VSS  sg13_hv_nmos w=2u     l=20u   ng=2   as=0.68p    ad=0.38p    ps=5.36u    pd=2.76u
XMU0      unit0  IQREF  VSS    VSS  sg13_hv_nmos w=1u     l=20u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* code switches
XSW9      sum    VDD    unit9  VSS  sg13_hv_nmos w=2u     l=0.5u  ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u  ; always on, same drop as the bits
XSW3      sum    Q3     unit3  VSS  sg13_hv_nmos w=2u     l=0.5u  ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XSW2      sum    Q2     unit2  VSS  sg13_hv_nmos w=2u     l=0.5u  ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XSW1      sum    Q1     unit1  VSS  sg13_hv_nmos w=2u     l=0.5u  ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XSW0      sum    Q0     unit0  VSS  sg13_hv_nmos w=2u     l=0.5u  ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u

* summing cascode
XMSC      pgate  dcas   sum    VSS  sg13_hv_nmos w=10u    l=1u    ng=5   as=2.2p     ad=2.2p     ps=14.2u    pd=14.2u  ; holds sum at the input diode voltage

* ---------------------------------------------------------------
* PMOS mirror
* ---------------------------------------------------------------

* reference
XMPref    cpref  pgate  VDD    VDD  sg13_hv_pmos w=25u    l=16u   ng=25  as=4.9p     ad=4.9p     ps=35.8u    pd=35.8u  ; DAC current, 25 fingers, 0.3 V overdrive
XMPCref   pgate  pcas   cpref  VDD  sg13_hv_pmos w=50u    l=1u    ng=25  as=9.8p     ad=9.8p     ps=61.8u    pd=61.8u

* sink reference feed
XMPnr     cpnr   pgate  VDD    VDD  sg13_hv_pmos w=5u     l=16u   ng=5   as=1.1p     ad=1.1p     ps=8.2u     pd=8.2u  ; feeds the sink reference
XMPCnr    ngate  pcas   cpnr   VDD  sg13_hv_pmos w=10u    l=1u    ng=5   as=2.2p     ad=2.2p     ps=14.2u    pd=14.2u

* IF4A source
XMP4a     cp4a   pgate  VDD    VDD  sg13_hv_pmos w=1u     l=16u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u  ; If4 = one finger
XMPC4a    IF4A   pcas   cp4a   VDD  sg13_hv_pmos w=2u     l=1u    ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u

* IF4B source
XMP4b     cp4b   pgate  VDD    VDD  sg13_hv_pmos w=1u     l=16u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMPC4b    IF4B   pcas   cp4b   VDD  sg13_hv_pmos w=2u     l=1u    ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u

* ---------------------------------------------------------------
* NMOS sinks
* ---------------------------------------------------------------

* reference
XMNCref   ngate  ncas   cnref  VSS  sg13_hv_nmos w=10u    l=1u    ng=5   as=2.2p     ad=2.2p     ps=14.2u    pd=14.2u  ; weak inversion for 0.38 V compliance
XMNref    cnref  ngate  VSS    VSS  sg13_hv_nmos w=5u     l=14u   ng=5   as=1.1p     ad=1.1p     ps=8.2u     pd=8.2u  ; 0.15 V overdrive

* IF3KA sink
XMNC3a    IF3KA  ncas   cn3a   VSS  sg13_hv_nmos w=10u    l=1u    ng=5   as=2.2p     ad=2.2p     ps=14.2u    pd=14.2u
XMN3a     cn3a   ngate  VSS    VSS  sg13_hv_nmos w=5u     l=14u   ng=5   as=1.1p     ad=1.1p     ps=8.2u     pd=8.2u

* IF3KB sink
XMNC3b    IF3KB  ncas   cn3b   VSS  sg13_hv_nmos w=10u    l=1u    ng=5   as=2.2p     ad=2.2p     ps=14.2u    pd=14.2u
XMN3b     cn3b   ngate  VSS    VSS  sg13_hv_nmos w=5u     l=14u   ng=5   as=1.1p     ad=1.1p     ps=8.2u     pd=8.2u

* IF4KA sink
XMNC4a    IF4KA  ncas   cn4a   VSS  sg13_hv_nmos w=2u     l=1u    ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMN4a     cn4a   ngate  VSS    VSS  sg13_hv_nmos w=1u     l=14u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* IF4KB sink
XMNC4b    IF4KB  ncas   cn4b   VSS  sg13_hv_nmos w=2u     l=1u    ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMN4b     cn4b   ngate  VSS    VSS  sg13_hv_nmos w=1u     l=14u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* ---------------------------------------------------------------
* Cascode biases
* ---------------------------------------------------------------

* bias current I_0/20
XMBN1     pbias  IQREF  VSS    VSS  sg13_hv_nmos w=2u     l=20u   ng=2   as=0.68p    ad=0.38p    ps=5.36u    pd=2.76u
XMBP1     pbias  pbias  VDD    VDD  sg13_hv_pmos w=2u     l=16u   ng=2   as=0.68p    ad=0.38p    ps=5.36u    pd=2.76u

* summing cascode gate
XMBP2     dcas   pbias  VDD    VDD  sg13_hv_pmos w=2u     l=16u   ng=2   as=0.68p    ad=0.38p    ps=5.36u    pd=2.76u
XMBC      dcas   dcas   dstack VSS  sg13_hv_nmos w=1u     l=1u    ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u  ; tenth of XMSC
XMBU      dstack dstack VSS    VSS  sg13_hv_nmos w=2u     l=20u   ng=2   as=0.68p    ad=0.38p    ps=5.36u    pd=2.76u  ; input diode replica

* sink cascode gate
XMBP3     ncas   pbias  VDD    VDD  sg13_hv_pmos w=2u     l=16u   ng=2   as=0.68p    ad=0.38p    ps=5.36u    pd=2.76u
XMBNC     ncas   ncas   VSS    VSS  sg13_hv_nmos w=1u     l=16u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u  ; sets the sink drains near 0.22 V

* source cascode gate
XMBN2     pcas   IQREF  VSS    VSS  sg13_hv_nmos w=2u     l=20u   ng=2   as=0.68p    ad=0.38p    ps=5.36u    pd=2.76u
XMBPC     pcas   pcas   VDD    VDD  sg13_hv_pmos w=0.5u   l=40u   ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u  ; sets the source drains 0.5 V below VDD

.ends ifband_dac_q
