# ---------------------------------------------------------------
# model_blocks.py  block runs that set the model's parameters
# ---------------------------------------------------------------

import math
import re
import subprocess
from dataclasses import asdict, dataclass, replace

import numpy as np

NOMINAL_F0_CODE = 26
NOMINAL_Q_CODE = 7
LAG_HZ = 2.0e6           # target f0: the lags are quoted at it, and the fit to the core run starts there
SPLITTER_IQ_RATIO = 8    # u_L u_R = (8 I_IQ)^2: two bias units at I_IQ against 16-unit diodes
SENSE_STEPS = 3          # Newton steps of the sense arrays' copy

# units of each array whose base current the model carries
STATE1_UNITS = 128       # output devices and node-1 sinks
SINK2_UNITS = 32
SENSE_UNITS = 128
CROSS1_UNITS = 2
CROSS2_UNITS = 8

BIAS_VALUES = ["vt_v", "dvbe_ratio", "if1_a", "if1_sink_a", "if2_a", "if2_sink_a", "if3_a", "if4_a",
               "if4_sink_a", "iq_a", "isv_a", "vcnh_v", "vcnl_v", "vnode_v", "vshift_v"]
BETA_VALUES = ["beta_state1", "beta_sink2", "beta_sense", "beta_cross1", "beta_cross2", "sense_v", "y_rest_a"]
SWEEP_HZ = (1.0e6, 3.2e6, 23)  # the core run's grid, wide enough for the f0 code's range at every corner
TABLES = {"node1": ["y11_re", "y11_im", "y21_re", "y21_im", "phi2_rad"],
          "common1": ["c1c_f"],
          "node2": ["y22_re", "y22_im", "y12_re", "y12_im", "phi1_rad"],
          "common2": ["c2c_f"]}
VALUE = re.compile(r"^(\w+) = (\S+)", re.M)


class BlockError(RuntimeError):
    pass


@dataclass
class Parameters:
    """The model's parameters at one corner, named as in model/ifband.sv."""
    if1: float           # A, cross-term shift currents
    if2: float           # A, u-input of node 1
    if3: float           # A, node-2 damping sink
    if4: float           # A, u-input of node 2
    iq: float            # A, splitter rest current of u_L and u_R
    c1: float            # F, node-1 pair, differential
    c2: float            # F, node-2 pair, differential
    c1c: float           # F, node-1 pair, common mode
    c2c: float           # F, node-2 pair, common mode
    c12: float           # F, node-2 pair's differential coupling into node 1
    c21: float           # F, node-1 pair's differential coupling into node 2
    g1r: float           # S, node-1 pair's differential loss beyond the model's terms
    g2r: float           # S, node-2 pair's differential loss beyond the model's terms
    vt: float            # V, effective nf kT/q of npn13G2
    tau1: float          # s, lag of the node-1 cross term's shifted base
    tau2: float          # s, lag of the node-2 cross term's shifted base
    beta_state1: float   # output devices and node-1 sinks
    beta_sink2: float    # node-2 sinks
    beta_sense: float    # servo sense arrays
    beta_cross1: float   # node-1 cross devices
    beta_cross2: float   # node-2 cross devices
    sense_r: float       # ohm, emitter resistor of a sense array
    cancel1: float = 0.0  # base-current cancellation into node 1, k/beta_h of the node's state current

    def values(self):
        return asdict(self)


# ---------------------------------------------------------------
# linearised model
# ---------------------------------------------------------------
# The same node equations as model/ifband.sv, at rest and in the
# differential small signal, so that the core run's admittances can be
# split into the model's own terms and what they leave out.

def sense_current(p, state):
    """The sense array's copy of a state current: s e^(s R/Vt) = y, by
    Newton's method on ln s from Winitzki's approximation of Lambert's W."""
    drop = p.sense_r / p.vt
    start = math.log(1.0 + drop * state)
    log_copy = math.log(start * (1.0 - math.log(1.0 + start) / (2.0 + start)) / drop)
    for _ in range(SENSE_STEPS):
        copy = math.exp(log_copy)
        log_copy -= (log_copy + drop * copy - math.log(state)) / (1.0 + drop * copy)
    return math.exp(log_copy)


def cross(p, ratio, beta):
    """Emitter and base current of a cross device at e^((V'-V)/Vt) = ratio,
    whose shift junction carries If1 less that base current."""
    collector = p.if1 * ratio * beta / (beta + ratio)
    return collector * (1.0 + 1.0 / beta), collector / beta


def operating_point(p):
    """Quiescent state currents X1 and X2 from the node balance."""
    x1 = x2 = p.if1
    for _ in range(200):
        emitter1, base1 = cross(p, x2 / x1, p.beta_cross1)
        emitter2, base2 = cross(p, x1 / x2, p.beta_cross2)
        load1 = 1.0 + 2.0 / p.beta_state1 - p.cancel1
        x1 = math.sqrt((x1 * (emitter1 - base2 - sense_current(p, x1) / p.beta_sense) + p.if2 * p.iq) / load1)
        load2 = 1.0 + 1.0 / p.beta_sink2
        inflow = x2 * emitter2 + p.if4 * p.iq
        x2 = (-(p.if3 + base1) + math.sqrt((p.if3 + base1) ** 2 + 4.0 * load2 * inflow)) / (2.0 * load2)
    return x1, x2


def matrix(p, s):
    """sC - A of the differential small signal at complex frequency s."""
    x1, x2 = operating_point(p)
    emitter1, base1 = cross(p, x2 / x1, p.beta_cross1)
    emitter2, base2 = cross(p, x1 / x2, p.beta_cross2)
    g_x1 = emitter1 * p.beta_cross1 / ((p.beta_cross1 + x2 / x1) * p.vt)
    g_x2 = emitter2 * p.beta_cross2 / ((p.beta_cross2 + x1 / x2) * p.vt)
    g_b1 = base1 * p.beta_cross1 / ((p.beta_cross1 + x2 / x1) * p.vt)
    g_b2 = base2 * p.beta_cross2 / ((p.beta_cross2 + x1 / x2) * p.vt)
    g_i2 = p.if2 * p.iq / x1 / p.vt
    g_i4 = p.if4 * p.iq / x2 / p.vt
    g_s1 = x1 / p.vt
    g_s2 = x2 / p.vt
    copy = sense_current(p, x1)
    g_base1 = (2.0 / p.beta_state1 - p.cancel1) * g_s1 + copy / (p.vt * (1.0 + p.sense_r * copy / p.vt)) / p.beta_sense

    m11 = s * p.c1 + g_x1 + g_i2 - g_s1 + g_base1 + g_b2 * (1.0 - s * p.tau2) + p.g1r
    m12 = -g_x1 * (1.0 - s * p.tau1) + g_b2 + s * p.c12
    m21 = g_x2 * (1.0 - s * p.tau2) - g_b1 + s * p.c21
    m22 = s * p.c2 + g_x2 + g_i4 - g_s2 + g_s2 / p.beta_sink2 + g_b1 * (1.0 - s * p.tau1) + p.g2r
    return m11, m12, m21, m22


def poles(p):
    """f0 and Q of the linearised model: every entry is linear in s, so
    det(sC - A) is a quadratic."""
    at0 = matrix(p, 0.0)
    slope = [one - zero for one, zero in zip(matrix(p, 1.0), at0)]
    (a11, a12, a21, a22), (b11, b12, b21, b22) = [[v.real for v in m] for m in (at0, slope)]
    quadratic = b11 * b22 - b12 * b21
    linear = a11 * b22 + b11 * a22 - a12 * b21 - b12 * a21
    constant = a11 * a22 - a12 * a21
    return math.sqrt(constant / quadratic) / (2.0 * math.pi), math.sqrt(constant * quadratic) / linear


def fitted(p, measured, freq):
    """The parameters with the differential capacitances, couplings and
    residual losses that give the core run's admittances at freq."""
    w = 2.0 * math.pi * freq
    bare = replace(p, c1=0.0, c2=0.0, c12=0.0, c21=0.0, g1r=0.0, g2r=0.0)
    m11, m12, m21, m22 = matrix(bare, 1j * w)
    y11, y12, y21, y22 = measured
    return replace(p, c1=(y11 - m11).imag / w, c2=(y22 - m22).imag / w, c12=(y12 - m12).imag / w,
                   c21=(y21 - m21).imag / w, g1r=(y11 - m11).real, g2r=(y22 - m22).real)


def terms_only(p):
    """The parameters without what the model's terms leave out."""
    return replace(p, c12=0.0, c21=0.0, g1r=0.0, g2r=0.0)


# ---------------------------------------------------------------
# decks
# ---------------------------------------------------------------

# ifband_ptat with both DACs at the nominal codes. Each output is held by
# a source at the level of the core node it feeds, taken from diodes of
# npn13G2 units at the corner: one VBE at a unit's share of a 128-unit
# state array for the capacitor nodes, a second VBE on top for the
# shifted bases.
# VCNH feeds only cascode gates, so the foot of its stack (VST, the
# servo's state followers in the macro) is left on the PTAT's own diodes.
BIAS_DECK = """\
model bias: ifband_ptat and both DACs at codes {f0_code} and {q_code}
.include {header}
.include {netlist}

.param f0code = {f0_code}
.param qcode  = {q_code}
.func  bit(code, n) {{floor(code/pwr(2, n)) - 2*floor(code/pwr(2, n + 1))}}

VDD     vdd      0        {{vdd}}
VF0C5   f0c5     0        {{vdd*bit(f0code, 5)}}
VF0C4   f0c4     0        {{vdd*bit(f0code, 4)}}
VF0C3   f0c3     0        {{vdd*bit(f0code, 3)}}
VF0C2   f0c2     0        {{vdd*bit(f0code, 2)}}
VF0C1   f0c1     0        {{vdd*bit(f0code, 1)}}
VF0C0   f0c0     0        {{vdd*bit(f0code, 0)}}
VQ3     q3       0        {{vdd*bit(qcode, 3)}}
VQ2     q2       0        {{vdd*bit(qcode, 2)}}
VQ1     q1       0        {{vdd*bit(qcode, 1)}}
VQ0     q0       0        {{vdd*bit(qcode, 0)}}

* Vt: one unit at two currents
IVT1    vdd      vt1      0.25u
IVT2    vdd      vt2      1u
XQVT1   vt1      vt1      0        0        npn13G2 Nx=1 selft=0
XQVT2   vt2      vt2      0        0        npn13G2 Nx=1 selft=0

* output levels
ILVN    vdd      lvn      35n
XQLVN   lvn      lvn      0        0        npn13G2 Nx=1 selft=0
ILVS    vdd      lvs      0.5u
XQLVS   lvs      lvs      lvn      0        npn13G2 Nx=1 selft=0
ENODE   node     0        lvn      0        1
ESHIFT  shift    0        lvs      0        1

* blocks
XPTAT   vdd 0 ip vcnh vcnl vst ifband_ptat
XDACF   vdd 0 ip f0c5 f0c4 f0c3 f0c2 f0c1 f0c0 vcnh
+       sh1l sh1r sh2l sh2r n2l n2r n1r n1l si2l si2r ul ur iq iqref isv vb1l vb1r vb2l vb2r ifband_dac_f0
XDACQ   vdd 0 iqref q3 q2 q1 q0 n2l_q n2r_q si4l si4r ur_q ul_q ifband_dac_q

* loads, each a 0 V source that reads its current
VSH1L   sh1l     shift    0
VSH1R   sh1r     shift    0
VSH2L   sh2l     shift    0
VSH2R   sh2r     shift    0
VK1A    node     n2l      0
VK1B    node     n2r      0
VK1C    node     n1r      0
VK1D    node     n1l      0
VSI2L   si2l     shift    0
VSI2R   si2r     shift    0
VK2A    node     ul       0
VK2B    node     ur       0
VIQ     iq       shift    0
VISV    isv      shift    0
VB1L    vb1l     shift    0
VB1R    vb1r     shift    0
VB2L    vb2l     shift    0
VB2R    vb2r     shift    0
VK3A    node     n2l_q    0
VK3B    node     n2r_q    0
VSI4L   si4l     shift    0
VSI4R   si4r     shift    0
VK4A    node     ur_q     0
VK4B    node     ul_q     0

* design dVBE of the PTAT
.param nf_npn13g2 = 1.018
BDVBE   dvbe     0        V = {{nf_npn13g2}}*8.617333e-5*(temper + 273.15)*ln(8)

.control
set num_threads=1
op
let vt_v = (v(vt2) - v(vt1))/ln(4)
let dvbe_ratio = v(xptat.wide_emitter)/v(dvbe)
let if1_a = (i(vsh1l) + i(vsh1r) + i(vsh2l) + i(vsh2r))/4
let if1_sink_a = (i(vk1a) + i(vk1b) + i(vk1c) + i(vk1d))/4
let if2_a = (i(vsi2l) + i(vsi2r))/2
let if2_sink_a = (i(vk2a) + i(vk2b))/2
let if3_a = (i(vk3a) + i(vk3b))/2
let if4_a = (i(vsi4l) + i(vsi4r))/2
let if4_sink_a = (i(vk4a) + i(vk4b))/2
let iq_a = i(viq)
let isv_a = -i(visv)
let vcnh_v = v(vcnh)
let vcnl_v = v(vcnl)
let vnode_v = v(node)
let vshift_v = v(shift)
{bias_echo}
.endc
.end
"""

# ifband_core as the filter loads its state nodes: the servo, whose sense
# arrays share its node-1 bases, and the DACs' outputs, fed by the PTAT
# at the same codes. The input nodes rest on 16-unit diodes at Iq, as
# the splitter's. Each node pair is driven in antiphase with the other
# pair held by 1 F, which breaks the loop, and the current into each hold
# is read, so the run gives the pairs' differential admittances, their
# coupling and the lag of each shifted base against the node it shifts.
# The admittances include the Miller share of the output devices'
# collectors and the neutralising capacitors, whose far ends move
# against node 1 below the cascode sources' pole, and so their loss; the
# sweep lets them be read at the model's own f0. Each pair driven in
# phase gives its common-mode capacitance, which differs from the
# differential one by the bridge between the halves and, on node 1, the
# neutralising capacitors.
CORE_DECK = """\
model core: ifband_core with its node loads, codes {f0_code} and {q_code}
.include {header}
.include {netlist}
.option klu reltol=1e-6

.param f0code = {f0_code}
.param qcode  = {q_code}
.func  bit(code, n) {{floor(code/pwr(2, n)) - 2*floor(code/pwr(2, n + 1))}}

VDD     vdd      0        {{vdd}}
VF0C5   f0c5     0        {{vdd*bit(f0code, 5)}}
VF0C4   f0c4     0        {{vdd*bit(f0code, 4)}}
VF0C3   f0c3     0        {{vdd*bit(f0code, 3)}}
VF0C2   f0c2     0        {{vdd*bit(f0code, 2)}}
VF0C1   f0c1     0        {{vdd*bit(f0code, 1)}}
VF0C0   f0c0     0        {{vdd*bit(f0code, 0)}}
VQ3     q3       0        {{vdd*bit(qcode, 3)}}
VQ2     q2       0        {{vdd*bit(qcode, 2)}}
VQ1     q1       0        {{vdd*bit(qcode, 1)}}
VQ0     q0       0        {{vdd*bit(qcode, 0)}}
VYL     yl       0        {{vdd - 1.5}}
VYR     yr       0        {vnode_v}
VIQ     iq       0        {vshift_v}

XPTAT   vdd 0 ip vcnh vcnl vst ifband_ptat
XDACF   vdd 0 ip f0c5 f0c4 f0c3 f0c2 f0c1 f0c0 vcnh
+       sh1l sh1r sh2l sh2r n2l n2r n1r n1l si2l si2r ul ur iq iqref isv vb1l vb1r vb2l vb2r ifband_dac_f0
XDACQ   vdd 0 iqref q3 q2 q1 q0 n2l n2r si4l si4r ur ul ifband_dac_q
XC      vdd 0 vcnh vcnl ul ur yl yr sh1l sh1r sh2l sh2r si2l si2r si4l si4r n1l n1r n2l n2r vb1l vb1r vb2l vb2r ifband_core
XSV     vdd 0 vcnl vst isv n1l n1r n2l n2r ifband_servo

* input nodes at rest
IUL     vdd      ul       {iq}
IUR     vdd      ur       {iq}
XDL     ul       ul       0        0        npn13G2 Nx=1 selft=0 m=16
XDR     ur       ur       0        0        npn13G2 Nx=1 selft=0 m=16

* node drives, and holds read by 0 V sources
ID1L    0        n1l      dc 0 ac 1
ID1R    0        n1r      dc 0 ac 1 180
ID2L    0        n2l      dc 0 ac 0
ID2R    0        n2r      dc 0 ac 0 180
CH1L    n1l      h1l      1e-15
CH1R    n1r      h1r      1e-15
CH2L    n2l      h2l      1
CH2R    n2r      h2r      1
VH1L    h1l      0        0
VH1R    h1r      0        0
VH2L    h2l      0        0
VH2R    h2r      0        0

* current gain of each array at its own collector current
* Each unit is diode-connected and fed its array's current over its
* units, and its base current is read by the 0 V source between
* collector and base: a current forced into a base would run the unit at
* beta times it, where beta is higher.
IBS1    0        bs1      {state1_unit_a}
VBS1    bs1      bs1b     0
XQBS1   bs1      bs1b     0        0        npn13G2 Nx=1 selft=0
IBS2    0        bs2      {sink2_unit_a}
VBS2    bs2      bs2b     0
XQBS2   bs2      bs2b     0        0        npn13G2 Nx=1 selft=0
IBSN    0        bsn      {sense_unit_a}
VBSN    bsn      bsnb     0
XQBSN   bsn      bsnb     0        0        npn13G2 Nx=1 selft=0
IBX1    0        bx1      {cross1_unit_a}
VBX1    bx1      bx1b     0
XQBX1   bx1      bx1b     0        0        npn13G2 Nx=1 selft=0
IBX2    0        bx2      {cross2_unit_a}
VBX2    bx2      bx2b     0
XQBX2   bx2      bx2b     0        0        npn13G2 Nx=1 selft=0

.nodeset v(n1l)={vnode_v} v(n1r)={vnode_v} v(n2l)={vnode_v} v(n2r)={vnode_v}
+ v(ul)={vu_v} v(ur)={vu_v} v(sh1l)={vshift_v} v(sh1r)={vshift_v}
+ v(sh2l)={vshift_v} v(sh2r)={vshift_v} v(vcnh)={vcnh_v} v(vcnl)={vcnl_v}

* design dVBE of the PTAT
.param nf_npn13g2 = 1.018
BDVBE   dvbe     0        V = {{nf_npn13g2}}*8.617333e-5*(temper + 273.15)*ln(8)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(n1l) v(n1r) v(n2l) v(n2r) v(sh1l) v(sh1r) v(sh2l) v(sh2r) v(xptat.wide_emitter) v(dvbe) v(xsv.sel)
+ i(vyl) i(vh1l) i(vh1r) i(vh2l) i(vh2r) i(vbs1) i(vbs2) i(vbsn) i(vbx1) i(vbx2)
op
let core_dvbe_ratio = v(xptat.wide_emitter)/v(dvbe)
let beta_state1 = ({state1_unit_a} - i(vbs1))/i(vbs1)
let beta_sink2 = ({sink2_unit_a} - i(vbs2))/i(vbs2)
let beta_sense = ({sense_unit_a} - i(vbsn))/i(vbsn)
let beta_cross1 = ({cross1_unit_a} - i(vbx1))/i(vbx1)
let beta_cross2 = ({cross2_unit_a} - i(vbx2))/i(vbx2)
let sense_v = v(xsv.sel)
let y_rest_a = -i(vyl)
{beta_echo}

* node 1 driven, node 2 held
ac lin {points} {f_low} {f_high}
let y11 = (1/v(n1l) - 1/v(n1r))/2
let y21 = (-i(vh2l)/v(n1l) - i(vh2r)/v(n1r))/2
let y11_re = real(y11)
let y11_im = imag(y11)
let y21_re = real(y21)
let y21_im = imag(y21)
let phi2_rad = (-ph(v(sh2l)/v(n1r)) - ph(v(sh2r)/v(n1l)))/2
wrdata {tables[node1]} y11_re y11_im y21_re y21_im phi2_rad

* node 1 driven in phase, node 2 held
alter @id1r[acphase] = 0
ac lin {points} {f_low} {f_high}
let c1c_f = (imag(1/v(n1l)) + imag(1/v(n1r)))/(4*pi*real(frequency))
wrdata {tables[common1]} c1c_f

* node 2 driven, node 1 held
alter @id1l[acmag] = 0
alter @id1r[acmag] = 0
alter @id2l[acmag] = 1
alter @id2r[acmag] = 1
alter ch1l = 1
alter ch1r = 1
alter ch2l = 1e-15
alter ch2r = 1e-15
ac lin {points} {f_low} {f_high}
let y22 = (1/v(n2l) - 1/v(n2r))/2
let y12 = (-i(vh1l)/v(n2l) - i(vh1r)/v(n2r))/2
let y22_re = real(y22)
let y22_im = imag(y22)
let y12_re = real(y12)
let y12_im = imag(y12)
let phi1_rad = (-ph(v(sh1l)/v(n2l)) - ph(v(sh1r)/v(n2r)))/2
wrdata {tables[node2]} y22_re y22_im y12_re y12_im phi1_rad

* node 2 driven in phase, node 1 held
alter @id2r[acphase] = 0
ac lin {points} {f_low} {f_high}
let c2c_f = (imag(1/v(n2l)) + imag(1/v(n2r)))/(4*pi*real(frequency))
wrdata {tables[common2]} c2c_f
.endc
.end
"""


# ---------------------------------------------------------------
# runs
# ---------------------------------------------------------------

def batch(corner, name, text):
    """One batch ngspice run of a deck; returns its printed values."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    log = corner.folder / f"{name}.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    printed = log.read_text(errors="replace")
    if status != 0 or re.search(r"^\s*error|timestep too small|simulation\(s\) aborted", printed, re.I | re.M):
        raise BlockError(f"{name}: ngspice failed (exit {status}), see {log}")
    values = {}
    for key, number in VALUE.findall(printed):
        try:
            values[key] = float(number)
        except ValueError:
            raise BlockError(f"{name}: {key} printed as {number!r}, see {log}") from None
    return values


def echo(names):
    return "\n".join(f'echo "{name} = $&{name}"' for name in names)


def need(values, names, run):
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"{run}: no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BlockError(f"{run}: non-finite {', '.join(bad)}")


def rest_states(bias, iq):
    """X1 and X2 from the node balance of the DAC currents, without base
    currents."""
    if1, if2, if3, if4 = bias["if1_a"], bias["if2_a"], bias["if3_a"], bias["if4_a"]
    x1 = x2 = if1
    for _ in range(100):
        x1 = math.sqrt(if1 * x2 + if2 * iq)
        x2 = (-if3 + math.sqrt(if3 * if3 + 4.0 * (if1 * x1 + if4 * iq))) / 2.0
    return x1, x2


def unit_currents(bias, iq):
    """The collector current of one unit of each array at rest, for its
    current gain: the states, the sense arrays' copy of y/4 and the
    cross currents If1 X2/X1 and If1 X1/X2."""
    x1, x2 = rest_states(bias, iq)
    return dict(state1_unit_a=x1 / STATE1_UNITS, sink2_unit_a=x2 / SINK2_UNITS, sense_unit_a=x1 / 4 / SENSE_UNITS,
                cross1_unit_a=bias["if1_a"] * x2 / x1 / CROSS1_UNITS,
                cross2_unit_a=bias["if1_a"] * x1 / x2 / CROSS2_UNITS)


def read_tables(corner):
    """The core run's sweep tables, one column a value, on one grid."""
    columns = {}
    for table, names in TABLES.items():
        path = corner.folder / f"model_core_{table}.txt"
        try:
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise BlockError(f"model_core: {path.name} unreadable: {error}") from None
        if data.shape != (SWEEP_HZ[2], len(names) + 1) or not np.isfinite(data).all():
            raise BlockError(f"model_core: {path.name} holds {data.shape} values, some not finite")
        if "hz" in columns and not np.allclose(columns["hz"], data[:, 0]):
            raise BlockError(f"model_core: {path.name} on another frequency grid")
        columns["hz"] = data[:, 0]
        columns.update(zip(names, data[:, 1:].T))
    return columns


def at_frequency(columns, freq):
    """Each swept value at freq, interpolated on the grid."""
    grid = columns["hz"]
    if not grid[0] <= freq <= grid[-1]:
        raise BlockError(f"model_core: f0 {freq / 1e6:.3f} MHz outside the sweep")
    return {name: float(np.interp(freq, grid, values)) for name, values in columns.items() if name != "hz"}


def parameters(corner, f0_code=NOMINAL_F0_CODE, q_code=NOMINAL_Q_CODE):
    """The model's parameters from the bias and core runs at the corner."""
    bias = batch(corner, "model_bias", BIAS_DECK.format(
        header=corner.header, netlist=corner.netlist, f0_code=f0_code, q_code=q_code,
        bias_echo=echo(BIAS_VALUES)))
    need(bias, BIAS_VALUES, "model_bias")

    # an operating point can leave the reference unstarted
    if abs(bias["dvbe_ratio"] - 1) > 0.05:
        raise BlockError(f"model_bias: PTAT dVBE at {bias['dvbe_ratio']:.3f} of its design value")

    # core run, each array's current gain at the states of the DAC currents
    iq = SPLITTER_IQ_RATIO * bias["iq_a"]
    vu = bias["vnode_v"] + bias["vt_v"] * math.log(iq / 16 / 35e-9)
    tables = {table: f"model_core_{table}.txt" for table in TABLES}
    core = batch(corner, "model_core", CORE_DECK.format(
        header=corner.header, netlist=corner.netlist, iq=iq, vu_v=vu, f0_code=f0_code, q_code=q_code,
        f_low=SWEEP_HZ[0], f_high=SWEEP_HZ[1], points=SWEEP_HZ[2], tables=tables,
        beta_echo=echo(["core_dvbe_ratio"] + BETA_VALUES), **unit_currents(bias, iq), **bias))
    need(core, ["core_dvbe_ratio"] + BETA_VALUES, "model_core")
    if abs(core["core_dvbe_ratio"] - 1) > 0.05:
        raise BlockError(f"model_core: PTAT dVBE at {core['core_dvbe_ratio']:.3f} of its design value")
    columns = read_tables(corner)

    # The sense arrays match the output devices, so their copy of y_L is
    # y_L e^(-V_E/Vt), and their emitter resistor is V_E over it.
    copy = core["y_rest_a"] * math.exp(-core["sense_v"] / bias["vt_v"])
    params = Parameters(
        if1=bias["if1_a"], if2=bias["if2_a"], if3=bias["if3_a"], if4=bias["if4_a"], iq=iq,
        c1=0.0, c2=0.0, c1c=0.0, c2c=0.0, c12=0.0, c21=0.0, g1r=0.0, g2r=0.0, vt=bias["vt_v"], tau1=0.0, tau2=0.0,
        beta_state1=core["beta_state1"], beta_sink2=core["beta_sink2"], beta_sense=core["beta_sense"],
        beta_cross1=core["beta_cross1"], beta_cross2=core["beta_cross2"], sense_r=core["sense_v"] / copy)

    params, at = fit_core(params, columns)
    core.update(at)
    return params, bias, core


def fit_core(params, columns):
    """The parameters fitted to the core run's sweep at the model's own f0,
    found from the capacitances at LAG_HZ on; returns them and the values
    read there."""
    at = at_frequency(columns, LAG_HZ)
    freq = params.if1 * LAG_HZ / (params.vt * math.sqrt(at["y11_im"] * at["y22_im"]))
    for _ in range(3):
        at = at_frequency(columns, freq)
        w = 2 * math.pi * freq
        params = replace(params, c1c=at["c1c_f"], c2c=at["c2c_f"], tau1=at["phi1_rad"] / w, tau2=at["phi2_rad"] / w)
        measured = [complex(at[f"y{pair}_re"], at[f"y{pair}_im"]) for pair in ("11", "12", "21", "22")]
        params = fitted(params, measured, freq)
        freq = poles(params)[0]
    return params, {"f_meas_hz": freq, **at}
