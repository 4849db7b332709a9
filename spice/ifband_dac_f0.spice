* ---------------------------------------------------------------
* ifband_dac_f0.spice  six-bit f0 trim current DAC
* ---------------------------------------------------------------

* Unit fingers of the input diode: I_0 = (62 + F0CODE)/80 of I_P. The
* offset bench takes its design If1 from this count.
.param dac_f0_input_units = 80

.subckt ifband_dac_f0 VDD VSS IP F0C5 F0C4 F0C3 F0C2 F0C1 F0C0 VCNH
+ IF1A IF1B IF1C IF1D IF1KA IF1KB IF1KC IF1KD IF2A IF2B IF2KA IF2KB IQ IQREF ISV
+ IB1L IB1R IB2L IB2R

* VCNH is not used: the DAC makes its own cascode biases from I_P.

* ---------------------------------------------------------------
* Binary DAC
* ---------------------------------------------------------------

* input and units
XMIN      IP     IP     VSS    VSS  sg13_hv_nmos w={0.5u*dac_f0_input_units} l=20u ng={dac_f0_input_units} as=7.63p ad=7.51p ps=70.8u pd=69.4u  ; 80 units, so code 26 gives I_0 = 88/80 I_P = 4.1 uA, the typical die's trim with the drawn core's C_node
XMU62     unit62 IP     VSS    VSS  sg13_hv_nmos w=31u    l=20u   ng=62  as=6.04p    ad=5.89p    ps=56.2u    pd=54.6u  ; fixed part
XMU5      unit5  IP     VSS    VSS  sg13_hv_nmos w=16u    l=20u   ng=32  as=3.19p    ad=3.04p    ps=29.76u   pd=28.16u
XMU4      unit4  IP     VSS    VSS  sg13_hv_nmos w=8u     l=20u   ng=16  as=1.67p    ad=1.52p    ps=15.68u   pd=14.08u
XMU3      unit3  IP     VSS    VSS  sg13_hv_nmos w=4u     l=20u   ng=8   as=0.91p    ad=0.76p    ps=8.64u    pd=7.04u
XMU2      unit2  IP     VSS    VSS  sg13_hv_nmos w=2u     l=20u   ng=4   as=0.53p    ad=0.38p    ps=5.12u    pd=3.52u
XMU1      unit1  IP     VSS    VSS  sg13_hv_nmos w=1u     l=20u   ng=2   as=0.34p    ad=0.19p    ps=3.36u    pd=1.76u
XMU0      unit0  IP     VSS    VSS  sg13_hv_nmos w=0.5u   l=20u   ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u

* code switches
XSW62     sum    VDD    unit62 VSS  sg13_hv_nmos w=2u     l=0.5u  ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u  ; always on, same drop as the bits
XSW5      sum    F0C5   unit5  VSS  sg13_hv_nmos w=2u     l=0.5u  ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XSW4      sum    F0C4   unit4  VSS  sg13_hv_nmos w=2u     l=0.5u  ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XSW3      sum    F0C3   unit3  VSS  sg13_hv_nmos w=2u     l=0.5u  ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XSW2      sum    F0C2   unit2  VSS  sg13_hv_nmos w=2u     l=0.5u  ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XSW1      sum    F0C1   unit1  VSS  sg13_hv_nmos w=2u     l=0.5u  ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XSW0      sum    F0C0   unit0  VSS  sg13_hv_nmos w=2u     l=0.5u  ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u

* summing cascode
XMSC      pgate  dcas   sum    VSS  sg13_hv_nmos w=8u     l=1u    ng=4   as=2.12p    ad=1.52p    ps=14.12u   pd=9.52u  ; holds sum at the input diode voltage

* ---------------------------------------------------------------
* PMOS mirror of I_0
* ---------------------------------------------------------------

* reference
XRPref    VDD    spref  VSS    rppd w=2u   l=421u  ; 0.2 V degeneration, 842 um2: a source's error against its sink stays on its node and moves 1/Q
XMPref    cpref  pgate  spref  VDD  sg13_hv_pmos w=60u    l=20u   ng=30  as=12p      ad=12p      ps=76u      pd=76u  ; I_0 reference, wide-swing cascode, 0.33 V overdrive; 1200 um2 like every If1 source
XMPCref   pgate  pcas   cpref  VDD  sg13_hv_pmos w=20u    l=1u    ng=5   as=4.4p     ad=4.4p     ps=26.2u    pd=26.2u

* IF1A source
XRP1a     VDD    sp1a   VSS    rppd w=2u   l=421u
XMP1a     cp1a   pgate  sp1a   VDD  sg13_hv_pmos w=60u    l=20u   ng=30  as=12p      ad=12p      ps=76u      pd=76u
XMPC1a    IF1A   pcas   cp1a   VDD  sg13_hv_pmos w=20u    l=1u    ng=5   as=4.4p     ad=4.4p     ps=26.2u    pd=26.2u

* IF1B source
XRP1b     VDD    sp1b   VSS    rppd w=2u   l=421u
XMP1b     cp1b   pgate  sp1b   VDD  sg13_hv_pmos w=60u    l=20u   ng=30  as=12p      ad=12p      ps=76u      pd=76u
XMPC1b    IF1B   pcas   cp1b   VDD  sg13_hv_pmos w=20u    l=1u    ng=5   as=4.4p     ad=4.4p     ps=26.2u    pd=26.2u

* IF1C source
XRP1c     VDD    sp1c   VSS    rppd w=2u   l=421u
XMP1c     cp1c   pgate  sp1c   VDD  sg13_hv_pmos w=60u    l=20u   ng=30  as=12p      ad=12p      ps=76u      pd=76u
XMPC1c    IF1C   pcas   cp1c   VDD  sg13_hv_pmos w=20u    l=1u    ng=5   as=4.4p     ad=4.4p     ps=26.2u    pd=26.2u

* IF1D source
XRP1d     VDD    sp1d   VSS    rppd w=2u   l=421u
XMP1d     cp1d   pgate  sp1d   VDD  sg13_hv_pmos w=60u    l=20u   ng=30  as=12p      ad=12p      ps=76u      pd=76u
XMPC1d    IF1D   pcas   cp1d   VDD  sg13_hv_pmos w=20u    l=1u    ng=5   as=4.4p     ad=4.4p     ps=26.2u    pd=26.2u

* IQREF source
XRPqr     VDD    spqr   VSS    rppd w=2u   l=421u
XMPqr     cpqr   pgate  spqr   VDD  sg13_hv_pmos w=60u    l=20u   ng=30  as=12p      ad=12p      ps=76u      pd=76u
XMPCqr    IQREF  pcas   cpqr   VDD  sg13_hv_pmos w=20u    l=1u    ng=5   as=4.4p     ad=4.4p     ps=26.2u    pd=26.2u

* sink reference feed
XRPnr     VDD    spnr   VSS    rppd w=2u   l=421u
XMPnr     cpnr   pgate  spnr   VDD  sg13_hv_pmos w=60u    l=20u   ng=30  as=12p      ad=12p      ps=76u      pd=76u   ; feeds the sink reference
XMPCnr    ngate  pcas   cpnr   VDD  sg13_hv_pmos w=20u    l=1u    ng=5   as=4.4p     ad=4.4p     ps=26.2u    pd=26.2u

* IF2A source
XRP2a     VDD    sp2a   VSS    rppd w=0.5u l=531u
XMP2a     cp2a   pgate  sp2a   VDD  sg13_hv_pmos w=12u    l=20u   ng=6   as=2.88p    ad=2.88p    ps=18.88u   pd=18.88u  ; I_0/5, the reference's length
XMPC2a    IF2A   pcas   cp2a   VDD  sg13_hv_pmos w=4u     l=1u    ng=1   as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u

* IF2B source
XRP2b     VDD    sp2b   VSS    rppd w=0.5u l=531u
XMP2b     cp2b   pgate  sp2b   VDD  sg13_hv_pmos w=12u    l=20u   ng=6   as=2.88p    ad=2.88p    ps=18.88u   pd=18.88u
XMPC2b    IF2B   pcas   cp2b   VDD  sg13_hv_pmos w=4u     l=1u    ng=1   as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u

* IQ source
XRPq      VDD    spq    VSS    rppd w=0.5u l=796.5u
XMPq      cpq    pgate  spq    VDD  sg13_hv_pmos w=8u     l=20u   ng=4   as=2.72p    ad=1.52p    ps=18.72u   pd=9.52u  ; 2/15 of I_0, 0.6 uA
XMPCq     IQ     pcas   cpq    VDD  sg13_hv_pmos w=2.667u l=1u    ng=1   as=0.907p   ad=0.907p   ps=6.013u   pd=6.013u

* bootstrap sources, I_0/4 each into the core's sink cascode followers;
* their spread only moves the cascodes' collector level by millivolts
XRPb1l    VDD    spb1l  VSS    rppd w=0.5u l=421u  ; 0.2 V degeneration as the reference
XMPb1l    cpb1l  pgate  spb1l  VDD  sg13_hv_pmos w=15u    l=20u   ng=5   as=3.3p     ad=3.3p     ps=22u      pd=22u  ; a quarter of the reference's width
XMPCb1l   IB1L   pcas   cpb1l  VDD  sg13_hv_pmos w=5u     l=1u    ng=1   as=1.7p     ad=1.7p     ps=10.7u    pd=10.7u

XRPb1r    VDD    spb1r  VSS    rppd w=0.5u l=421u
XMPb1r    cpb1r  pgate  spb1r  VDD  sg13_hv_pmos w=15u    l=20u   ng=5   as=3.3p     ad=3.3p     ps=22u      pd=22u
XMPCb1r   IB1R   pcas   cpb1r  VDD  sg13_hv_pmos w=5u     l=1u    ng=1   as=1.7p     ad=1.7p     ps=10.7u    pd=10.7u

XRPb2l    VDD    spb2l  VSS    rppd w=0.5u l=421u
XMPb2l    cpb2l  pgate  spb2l  VDD  sg13_hv_pmos w=15u    l=20u   ng=5   as=3.3p     ad=3.3p     ps=22u      pd=22u
XMPCb2l   IB2L   pcas   cpb2l  VDD  sg13_hv_pmos w=5u     l=1u    ng=1   as=1.7p     ad=1.7p     ps=10.7u    pd=10.7u

XRPb2r    VDD    spb2r  VSS    rppd w=0.5u l=421u
XMPb2r    cpb2r  pgate  spb2r  VDD  sg13_hv_pmos w=15u    l=20u   ng=5   as=3.3p     ad=3.3p     ps=22u      pd=22u
XMPCb2r   IB2R   pcas   cpb2r  VDD  sg13_hv_pmos w=5u     l=1u    ng=1   as=1.7p     ad=1.7p     ps=10.7u    pd=10.7u
* ---------------------------------------------------------------
* NMOS return sinks
* ---------------------------------------------------------------

* reference
XMNCref   ngate  ncas   cnref  VSS  sg13_hv_nmos w=80u    l=1u    ng=16  as=16.7p    ad=15.2p    ps=96.7u    pd=86.1u  ; weak inversion for 0.38 V compliance
XMNref    cnref  ngate  snref  VSS  sg13_hv_nmos w=60u    l=8u    ng=10  as=13.2p    ad=13.2p    ps=76.4u    pd=76.4u  ; 0.1 V overdrive, all the headroom allows; 480 um2 like every If1 sink
XRNref    snref  VSS    VSS    rppd w=2u   l=168.4u  ; 0.08 V degeneration; 337 um2 like its sources

* IF1KA sink
XMNC1a    IF1KA  ncas   cn1a   VSS  sg13_hv_nmos w=80u    l=1u    ng=16  as=16.7p    ad=15.2p    ps=96.7u    pd=86.1u
XMN1a     cn1a   ngate  sn1a   VSS  sg13_hv_nmos w=60u    l=8u    ng=10  as=13.2p    ad=13.2p    ps=76.4u    pd=76.4u
XRN1a     sn1a   VSS    VSS    rppd w=2u   l=168.4u

* IF1KB sink
XMNC1b    IF1KB  ncas   cn1b   VSS  sg13_hv_nmos w=80u    l=1u    ng=16  as=16.7p    ad=15.2p    ps=96.7u    pd=86.1u
XMN1b     cn1b   ngate  sn1b   VSS  sg13_hv_nmos w=60u    l=8u    ng=10  as=13.2p    ad=13.2p    ps=76.4u    pd=76.4u
XRN1b     sn1b   VSS    VSS    rppd w=2u   l=168.4u

* IF1KC sink
XMNC1c    IF1KC  ncas   cn1c   VSS  sg13_hv_nmos w=80u    l=1u    ng=16  as=16.7p    ad=15.2p    ps=96.7u    pd=86.1u
XMN1c     cn1c   ngate  sn1c   VSS  sg13_hv_nmos w=60u    l=8u    ng=10  as=13.2p    ad=13.2p    ps=76.4u    pd=76.4u
XRN1c     sn1c   VSS    VSS    rppd w=2u   l=168.4u

* IF1KD sink
XMNC1d    IF1KD  ncas   cn1d   VSS  sg13_hv_nmos w=80u    l=1u    ng=16  as=16.7p    ad=15.2p    ps=96.7u    pd=86.1u
XMN1d     cn1d   ngate  sn1d   VSS  sg13_hv_nmos w=60u    l=8u    ng=10  as=13.2p    ad=13.2p    ps=76.4u    pd=76.4u
XRN1d     sn1d   VSS    VSS    rppd w=2u   l=168.4u

* IF2KA sink
XMNC2a    IF2KA  ncas   cn2a   VSS  sg13_hv_nmos w=16u    l=1u    ng=3   as=3.84p    ad=3.84p    ps=22.773u  pd=22.773u
XMN2a     cn2a   ngate  sn2a   VSS  sg13_hv_nmos w=12u    l=8u    ng=2   as=4.08p    ad=4.08p    ps=25.36u   pd=25.36u  ; the reference's length
XRN2a     sn2a   VSS    VSS    rppd w=0.5u l=212.4u

* IF2KB sink
XMNC2b    IF2KB  ncas   cn2b   VSS  sg13_hv_nmos w=16u    l=1u    ng=3   as=3.84p    ad=3.84p    ps=22.773u  pd=22.773u
XMN2b     cn2b   ngate  sn2b   VSS  sg13_hv_nmos w=12u    l=8u    ng=2   as=4.08p    ad=4.08p    ps=25.36u   pd=25.36u
XRN2b     sn2b   VSS    VSS    rppd w=0.5u l=212.4u

* ISV sink
XMNCsv    ISV    ncas   cnsv   VSS  sg13_hv_nmos w=8u     l=1u    ng=2   as=1.92p    ad=1.92p    ps=11.39u   pd=11.39u  ; I_0/10, the servo's reference
XMNsv     cnsv   ngate  snsv   VSS  sg13_hv_nmos w=6u     l=8u    ng=1   as=2.04p    ad=2.04p    ps=12.68u   pd=12.68u
XRNsv     snsv   VSS    VSS    rppd w=0.5u l=424.8u

* ---------------------------------------------------------------
* Cascode biases
* ---------------------------------------------------------------

* bias current I_P/4
XMBN1     pbias  IP     VSS    VSS  sg13_hv_nmos w=10u    l=20u   ng=20  as=2.03p    ad=1.90p    ps=19.0u    pd=17.6u  ; 20 of the diode's 80 units
XMBP1     pbias  pbias  VDD    VDD  sg13_hv_pmos w=8u     l=10u   ng=4   as=2.12p    ad=1.52p    ps=14.12u   pd=9.52u

* summing cascode gate
XMBP2     dcas   pbias  VDD    VDD  sg13_hv_pmos w=8u     l=10u   ng=4   as=2.12p    ad=1.52p    ps=14.12u   pd=9.52u
XMBC      dcas   dcas   dstack VSS  sg13_hv_nmos w=2u     l=1u    ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u  ; quarter of XMSC
XMBU      dstack dstack VSS    VSS  sg13_hv_nmos w=10u    l=20u   ng=20  as=2.03p    ad=1.90p    ps=19.0u    pd=17.6u  ; input diode replica, at its current density

* sink cascode gate
XMBP3     ncas   pbias  VDD    VDD  sg13_hv_pmos w=8u     l=10u   ng=4   as=2.12p    ad=1.52p    ps=14.12u   pd=9.52u
XMBNC     ncas   ncas   VSS    VSS  sg13_hv_nmos w=2u     l=12u   ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u  ; sets the sink drains near 0.28 V

* source cascode gate
XMBN2     pcas   IP     VSS    VSS  sg13_hv_nmos w=11u    l=20u   ng=22  as=2.24p    ad=2.09p    ps=20.96u   pd=19.36u
XMBPC     pcas   pcas   VDD    VDD  sg13_hv_pmos w=1u     l=18u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u  ; sets the source drains 0.7 V below VDD

.ends ifband_dac_f0
