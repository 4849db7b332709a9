# ---------------------------------------------------------------
# model_blocks.py  block runs that set the model's parameters
# ---------------------------------------------------------------

import math
import re
import subprocess
from dataclasses import asdict, dataclass

NOMINAL_F0_CODE = 26
NOMINAL_Q_CODE = 7
LAG_HZ = 2.0e6           # the lags and node capacitances are read at the target f0
SPLITTER_IQ_RATIO = 8    # u_L u_R = (8 I_IQ)^2: two bias units at I_IQ against 16-unit diodes

BIAS_VALUES = ["vt_v", "beta_state", "beta_cross", "dvbe_ratio", "if1_a", "if1_sink_a", "if2_a", "if2_sink_a", "if3_a",
               "if4_a", "if4_sink_a", "iq_a", "isv_a", "vcnh_v", "vcnl_v", "vnode_v", "vshift_v"]
NODE1_VALUES = ["c1_f", "phi2_rad"]
NODE2_VALUES = ["c2_f", "phi1_rad"]
VALUE = re.compile(r"^(\w+) = (\S+)", re.M)


class BlockError(RuntimeError):
    pass


@dataclass
class Parameters:
    """The model's parameters at one corner, each from a block run."""
    if1: float       # A, cross-term shift currents
    if2: float       # A, u-input of node 1
    if3: float       # A, node-2 damping sink
    if4: float       # A, u-input of node 2
    iq: float        # A, splitter rest current of u_L and u_R
    c1: float        # F, node-1 capacitance
    c2: float        # F, node-2 capacitance
    vt: float        # V, effective nf kT/q of npn13G2
    phi1: float      # rad at LAG_HZ, node-1 cross term's shifted base
    phi2: float      # rad at LAG_HZ, node-2 cross term's shifted base
    beta: float      # current gain of a state array unit
    beta_x: float    # current gain of a cross device unit

    def f0(self):
        return self.if1 / (2 * math.pi * self.vt * math.sqrt(self.c1 * self.c2))

    def q(self):
        """Q with the lag as a first-order term: 1/Q = If3/If1 sqrt(C1/C2) - sum phi."""
        damping = self.if3 / self.if1 * math.sqrt(self.c1 / self.c2)
        return 1.0 / (damping - (self.phi1 + self.phi2) * self.f0() / LAG_HZ)

    def gain(self):
        return self.if2 * self.c2 / (self.if3 * self.c1) * self.q() / self.q_unlagged()

    def q_unlagged(self):
        return self.if1 / self.if3 * math.sqrt(self.c2 / self.c1)

    def plusargs(self):
        return [f"+{name}={value:.9e}" for name, value in asdict(self).items()]


# ---------------------------------------------------------------
# decks
# ---------------------------------------------------------------

# ifband_ptat with both DACs at the nominal codes. Each output is held by
# a source at the level of the core node it feeds, taken from diodes of
# npn13G2 units at the corner: one VBE at a unit's share of a 128-unit
# state array for the capacitor nodes, a second VBE on top for the
# shifted bases.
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

* current gain: a state array's unit and a cross device's unit
VBS     vbs_c    0        0.65
IBS     0        vbs_b    35n
XQBS    vbs_c    vbs_b    0        0        npn13G2 Nx=1 selft=0
VBX     vbx_c    0        0.75
IBX     0        vbx_b    0.5u
XQBX    vbx_c    vbx_b    0        0        npn13G2 Nx=1 selft=0

* output levels
ILVN    vdd      lvn      35n
XQLVN   lvn      lvn      0        0        npn13G2 Nx=1 selft=0
ILVS    vdd      lvs      0.5u
XQLVS   lvs      lvs      lvn      0        npn13G2 Nx=1 selft=0
ENODE   node     0        lvn      0        1
ESHIFT  shift    0        lvs      0        1

* blocks
XPTAT   vdd 0 ip vcnh vcnl ifband_ptat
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
let beta_state = -i(vbs)/35n
let beta_cross = -i(vbx)/0.5u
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
# pair held by 1 F, which breaks the loop: the node's admittance is then
# its capacitance and a small conductance at f0 too, and the capacitance
# includes the Miller share of the output devices' collectors, which a
# reading far above f0 would miss. The same runs give the lag of each
# shifted base against the node it shifts.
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

XPTAT   vdd 0 ip vcnh vcnl ifband_ptat
XDACF   vdd 0 ip f0c5 f0c4 f0c3 f0c2 f0c1 f0c0 vcnh
+       sh1l sh1r sh2l sh2r n2l n2r n1r n1l si2l si2r ul ur iq iqref isv vb1l vb1r vb2l vb2r ifband_dac_f0
XDACQ   vdd 0 iqref q3 q2 q1 q0 n2l n2r si4l si4r ur ul ifband_dac_q
XC      vdd 0 vcnh vcnl ul ur yl yr sh1l sh1r sh2l sh2r si2l si2r si4l si4r n1l n1r n2l n2r vb1l vb1r vb2l vb2r ifband_core
XSV     vdd 0 vcnl isv n1l n1r n2l n2r ifband_servo

* input nodes at rest
IUL     vdd      ul       {iq}
IUR     vdd      ur       {iq}
XDL     ul       ul       0        0        npn13G2 Nx=1 selft=0 m=16
XDR     ur       ur       0        0        npn13G2 Nx=1 selft=0 m=16

* node drives and holds
ID1L    0        n1l      dc 0 ac 1
ID1R    0        n1r      dc 0 ac 1 180
ID2L    0        n2l      dc 0 ac 0
ID2R    0        n2r      dc 0 ac 0 180
CH1L    n1l      0        1e-15
CH1R    n1r      0        1e-15
CH2L    n2l      0        1
CH2R    n2r      0        1

.nodeset v(n1l)={vnode_v} v(n1r)={vnode_v} v(n2l)={vnode_v} v(n2r)={vnode_v}
+ v(ul)={vu_v} v(ur)={vu_v} v(sh1l)={vshift_v} v(sh1r)={vshift_v}
+ v(sh2l)={vshift_v} v(sh2r)={vshift_v} v(vcnh)={vcnh_v} v(vcnl)={vcnl_v}

* design dVBE of the PTAT
.param nf_npn13g2 = 1.018
BDVBE   dvbe     0        V = {{nf_npn13g2}}*8.617333e-5*(temper + 273.15)*ln(8)

.control
set num_threads=1
save v(n1l) v(n1r) v(n2l) v(n2r) v(sh1l) v(sh1r) v(sh2l) v(sh2r) v(xptat.wide_emitter) v(dvbe)
op
let core_dvbe_ratio = v(xptat.wide_emitter)/v(dvbe)
echo "core_dvbe_ratio = $&core_dvbe_ratio"

* node 1 driven, node 2 held
ac lin 1 {lag_hz} {lag_hz}
let c1l = imag(1/v(n1l))/(2*pi*{lag_hz})
let c1r = imag(-1/v(n1r))/(2*pi*{lag_hz})
let c1_f = (c1l + c1r)/2
let phi2l = -ph(v(sh2l)/v(n1r))
let phi2r = -ph(v(sh2r)/v(n1l))
let phi2_rad = (phi2l + phi2r)/2
{node1_echo}

* node 2 driven, node 1 held
alter @id1l[acmag] = 0
alter @id1r[acmag] = 0
alter @id2l[acmag] = 1
alter @id2r[acmag] = 1
alter ch1l = 1
alter ch1r = 1
alter ch2l = 1e-15
alter ch2r = 1e-15
ac lin 1 {lag_hz} {lag_hz}
let c2l = imag(1/v(n2l))/(2*pi*{lag_hz})
let c2r = imag(-1/v(n2r))/(2*pi*{lag_hz})
let c2_f = (c2l + c2r)/2
let phi1l = -ph(v(sh1l)/v(n2l))
let phi1r = -ph(v(sh1r)/v(n2r))
let phi1_rad = (phi1l + phi1r)/2
{node2_echo}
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


def parameters(corner, f0_code=NOMINAL_F0_CODE, q_code=NOMINAL_Q_CODE):
    """The model's parameters from the bias and core runs at the corner."""
    bias = batch(corner, "model_bias", BIAS_DECK.format(
        header=corner.header, netlist=corner.netlist, f0_code=f0_code, q_code=q_code,
        bias_echo=echo(BIAS_VALUES)))
    need(bias, BIAS_VALUES, "model_bias")

    # an operating point can leave the reference unstarted
    if abs(bias["dvbe_ratio"] - 1) > 0.05:
        raise BlockError(f"model_bias: PTAT dVBE at {bias['dvbe_ratio']:.3f} of its design value")

    iq = SPLITTER_IQ_RATIO * bias["iq_a"]
    vu = bias["vnode_v"] + bias["vt_v"] * math.log(iq / 16 / 35e-9)
    core = batch(corner, "model_core", CORE_DECK.format(
        header=corner.header, netlist=corner.netlist, lag_hz=LAG_HZ, iq=iq, vu_v=vu,
        f0_code=f0_code, q_code=q_code,
        node1_echo=echo(NODE1_VALUES), node2_echo=echo(NODE2_VALUES), **bias))
    need(core, ["core_dvbe_ratio"] + NODE1_VALUES + NODE2_VALUES, "model_core")
    if abs(core["core_dvbe_ratio"] - 1) > 0.05:
        raise BlockError(f"model_core: PTAT dVBE at {core['core_dvbe_ratio']:.3f} of its design value")

    return Parameters(if1=bias["if1_a"], if2=bias["if2_a"], if3=bias["if3_a"], if4=bias["if4_a"],
                      iq=iq, c1=core["c1_f"], c2=core["c2_f"], vt=bias["vt_v"],
                      phi1=core["phi1_rad"], phi2=core["phi2_rad"],
                      beta=bias["beta_state"], beta_x=bias["beta_cross"]), bias, core
