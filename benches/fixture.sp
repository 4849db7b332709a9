* ---------------------------------------------------------------
* fixture.sp  test fixture around the macro
* ---------------------------------------------------------------
* Benches add their own input sources into node iin and read the
* output current as i(vout). The codes are .params for the decks;
* the trim session alters the code sources themselves.

.include spice/ifband_top.spice

.param f0code = 26
.param qcode  = 7
.func  bit(code, n) {floor(code/pwr(2, n)) - 2*floor(code/pwr(2, n + 1))}

* supply through 1 Ohm
VSUP    vsup     0        {vdd}
RSUP    vsup     vdd      1

* code pins through 1 kOhm
VF0C5   f0c5_drv 0        {vdd*bit(f0code, 5)}
VF0C4   f0c4_drv 0        {vdd*bit(f0code, 4)}
VF0C3   f0c3_drv 0        {vdd*bit(f0code, 3)}
VF0C2   f0c2_drv 0        {vdd*bit(f0code, 2)}
VF0C1   f0c1_drv 0        {vdd*bit(f0code, 1)}
VF0C0   f0c0_drv 0        {vdd*bit(f0code, 0)}
VQ3     q3_drv   0        {vdd*bit(qcode, 3)}
VQ2     q2_drv   0        {vdd*bit(qcode, 2)}
VQ1     q1_drv   0        {vdd*bit(qcode, 1)}
VQ0     q0_drv   0        {vdd*bit(qcode, 0)}
RF0C5   f0c5_drv f0c5     1k
RF0C4   f0c4_drv f0c4     1k
RF0C3   f0c3_drv f0c3     1k
RF0C2   f0c2_drv f0c2     1k
RF0C1   f0c1_drv f0c1     1k
RF0C0   f0c0_drv f0c0     1k
RQ3     q3_drv   q3       1k
RQ2     q2_drv   q2       1k
RQ1     q1_drv   q1       1k
RQ0     q0_drv   q0       1k

* Norton source impedance
* The 1 MOhm is DC-blocked, so no DC is drawn from IIN.
RNORT   iin      nblock   1meg
CBLOCK  nblock   0        1u
CNORT   iin      0        1p

XDUT    vdd 0 iin iout f0c5 f0c4 f0c3 f0c2 f0c1 f0c0 q3 q2 q1 q0 ifband_top

* next stage input on its own supply
VOUT    iout     load     0
VSUP2   vdd2     0        {vdd}
VCNH2   vcnh2    0        2.3
IQ2     vdd2     iq2      0.5u
XLOAD   vdd2 0 vcnh2 load load_ur iq2 ifband_splitter
