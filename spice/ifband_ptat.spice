* ----------------------------------------------------------------------
* ifband_ptat.spice  delta-VBE PTAT reference with start-up
* ----------------------------------------------------------------------

* composite resistor
* Short rppd segments fall with temperature through their contact heads and
* the rsil tail rises, so the sum has a TC near zero. The start-up bench
* instantiates this subcircuit too, to compute the designed I_P.
.subckt ifband_ptat_resistor TOP BOTTOM VSS
XR1     TOP           segment_1     VSS rppd w=0.5u l=1u
XR2     segment_1     segment_2     VSS rppd w=0.5u l=1u
XR3     segment_2     segment_3     VSS rppd w=0.5u l=1u
XR4     segment_3     segment_4     VSS rppd w=0.5u l=1u
XR5     segment_4     segment_5     VSS rppd w=0.5u l=1u
XR6     segment_5     segment_6     VSS rppd w=0.5u l=1u
XR7     segment_6     segment_7     VSS rppd w=0.5u l=1u
XR8     segment_7     segment_8     VSS rppd w=0.5u l=1u
XR9     segment_8     segment_9     VSS rppd w=0.5u l=1u
XR10    segment_9     segment_10    VSS rppd w=0.5u l=1u
XR11    segment_10    segment_11    VSS rppd w=0.5u l=1u
XR12    segment_11    segment_12    VSS rppd w=0.5u l=1u
XR13    segment_12    segment_13    VSS rppd w=0.5u l=1u
XR14    segment_13    segment_14    VSS rppd w=0.5u l=1u
XR15    segment_14    segment_15    VSS rppd w=0.5u l=1u
XR16    segment_15    segment_16    VSS rppd w=0.5u l=1u
XR17    segment_16    segment_17    VSS rppd w=0.5u l=1u
XR18    segment_17    segment_18    VSS rppd w=0.5u l=1u
XR19    segment_18    segment_19    VSS rppd w=0.5u l=1u
XR20    segment_19    segment_20    VSS rppd w=0.5u l=1u
XR21    segment_20    segment_21    VSS rppd w=0.5u l=1u
XR22    segment_21    segment_22    VSS rppd w=0.5u l=1u
XRT    segment_22    BOTTOM        VSS rsil w=0.5u l=24u
.ends ifband_ptat_resistor

.subckt ifband_ptat VDD VSS IP VCNH VCNL VST

* pmos mirror, degenerated
XRP1   VDD           source_left   VSS rppd w=0.5u l=80u
XRP2   VDD           source_right  VSS rppd w=0.5u l=80u
XMP1    drain_left    pmos_gate     source_left   VDD  sg13_hv_pmos w=4u   l=4u  ng=1 as=1.60p ad=1.60p ps=8.8u pd=8.8u  ; strong inversion, so threshold mismatch scales with T
XMP2    drain_right   pmos_gate     source_right  VDD  sg13_hv_pmos w=4u   l=4u  ng=1 as=1.60p ad=1.60p ps=8.8u pd=8.8u
XMPC1   nmos_gate     pmos_cascode  drain_left    VDD  sg13_hv_pmos w=4u   l=1u  ng=1 as=1.60p ad=1.60p ps=8.8u pd=8.8u  ; short and wide for headroom at 3.0 V
XMPC2   pmos_gate     pmos_cascode  drain_right   VDD  sg13_hv_pmos w=4u   l=1u  ng=1 as=1.60p ad=1.60p ps=8.8u pd=8.8u
XRB    pmos_gate     pmos_cascode  VSS rppd w=0.5u l=160u  ; keeps XMP2 saturated

* nmos cascodes
XMN1    nmos_gate     nmos_gate     base          VSS  sg13_hv_nmos w=2u   l=1u  ng=1 as=0.80p ad=0.80p ps=4.8u pd=4.8u  ; matched pair sets VCE of the wide array to VBE
XMN2    pmos_cascode  nmos_gate     wide_collector VSS  sg13_hv_nmos w=2u   l=1u  ng=1 as=0.80p ad=0.80p ps=4.8u pd=4.8u

* unit array, 8 units
* Every unit carries under 0.5 uA and heats by millikelvins, so selft=0:
* the thermal nodes gave NaN in the fast corner's operating point.
XQU1    base          base          VSS           VSS npn13G2 Nx=1 selft=0
XQU2    base          base          VSS           VSS npn13G2 Nx=1 selft=0
XQU3    base          base          VSS           VSS npn13G2 Nx=1 selft=0
XQU4    base          base          VSS           VSS npn13G2 Nx=1 selft=0
XQU5    base          base          VSS           VSS npn13G2 Nx=1 selft=0
XQU6    base          base          VSS           VSS npn13G2 Nx=1 selft=0
XQU7    base          base          VSS           VSS npn13G2 Nx=1 selft=0
XQU8    base          base          VSS           VSS npn13G2 Nx=1 selft=0

* wide array, 64 units
XQW1    wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW2    wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW3    wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW4    wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW5    wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW6    wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW7    wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW8    wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW9    wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW10   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW11   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW12   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW13   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW14   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW15   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW16   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW17   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW18   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW19   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW20   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW21   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW22   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW23   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW24   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW25   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW26   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW27   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW28   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW29   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW30   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW31   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW32   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW33   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW34   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW35   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW36   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW37   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW38   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW39   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW40   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW41   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW42   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW43   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW44   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW45   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW46   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW47   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW48   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW49   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW50   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW51   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW52   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW53   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW54   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW55   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW56   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW57   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW58   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW59   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW60   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW61   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW62   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW63   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0
XQW64   wide_collector base         wide_emitter  VSS npn13G2 Nx=1 selft=0

XR     wide_emitter  VSS           VSS ifband_ptat_resistor

* output copy
XRP3   VDD           source_out    VSS rppd w=0.5u l=80u
XMP3    drain_out     pmos_gate     source_out    VDD  sg13_hv_pmos w=4u   l=4u  ng=1 as=1.60p ad=1.60p ps=8.8u pd=8.8u
XMPC3   IP            pmos_cascode  drain_out     VDD  sg13_hv_pmos w=4u   l=1u  ng=1 as=1.60p ad=1.60p ps=8.8u pd=8.8u

* high cascode bias
* VCNH stands one VGS of a cascode's density above VST, which the servo's
* followers of the four state nodes hold one VSG above the lowest node.
* The cross and input devices' collectors, a cascode's VGS below VCNH,
* then sit a fixed VCE above their emitters, the state nodes, also while
* the 10 pF state capacitors charge after power-up: at 0 V they would
* otherwise see VCNH less a VGS, about 1.7 V. XQH1 and XQH2 hold VST at
* two VBE without the servo (a bench of this cell alone); in the macro
* the followers sit lower and leave them under a tenth of the current.
XRP4   VDD           source_high   VSS rppd w=0.5u l=320u
XMP4    VCNH          pmos_gate     source_high   VDD  sg13_hv_pmos w=1u   l=4u  ng=1 as=0.40p ad=0.40p ps=2.8u pd=2.8u  ; quarter current, no cascode: VCNH sits near 2.2 V at typ
XMN3    VCNH          VCNH          VST           VSS  sg13_hv_nmos w=0.5u l=1u  ng=1 as=0.20p ad=0.20p ps=1.8u pd=1.8u  ; current density of a 2u/1u cascode at 4 uA
XQH1   VST           VST           high_middle   VSS npn13G2 Nx=1 selft=0  ; a bias diode heats by mK, and its thermal node stalls slow ramps at zero current
XQH2   high_middle   high_middle   VSS           VSS npn13G2 Nx=1 selft=0

* low cascode bias
* VCNL is a replica of an output cascode standing on a VBE, less the drop
* of XRL, so the output cascodes keep their margin under IOUT's VBE over
* temperature and the MOS corner alike.
XRP5   VDD           source_low    VSS rppd w=0.5u l=320u
XMP5    low_top       pmos_gate     source_low    VDD  sg13_hv_pmos w=1u   l=4u  ng=1 as=0.40p ad=0.40p ps=2.8u pd=2.8u
XMN4    low_top       low_top       low_stack     VSS  sg13_hv_nmos w=2.8u l=0.5u ng=1 as=1.12p ad=1.12p ps=6.4u pd=6.4u  ; XMcoL at its rest current density, a third of XMP5's current
XQL1A  low_stack     low_stack     VSS           VSS npn13G2 Nx=1 selft=0  ; two units, near the density of the next stage's input diode
XQL1B  low_stack     low_stack     VSS           VSS npn13G2 Nx=1 selft=0
XRL    low_top       VCNL          VSS rppd w=0.5u l=615u  ; 0.19 V drop sets about 0.07 V of VDS - VDSAT on XMcoR
XMN5    VCNL          low_top       sink_stack    VSS  sg13_hv_nmos w=5.6u l=0.5u ng=1 as=2.24p ad=2.24p ps=12u  pd=12u   ; twice XMN4, so XRL carries two thirds
XQL3A  sink_stack    sink_stack    VSS           VSS npn13G2 Nx=1 selft=0
XQL3B  sink_stack    sink_stack    VSS           VSS npn13G2 Nx=1 selft=0
XQL3C  sink_stack    sink_stack    VSS           VSS npn13G2 Nx=1 selft=0
XQL3D  sink_stack    sink_stack    VSS           VSS npn13G2 Nx=1 selft=0
XCL    VCNL          VSS           cap_cmim w=36.5u l=36.5u  ; 2 pF, because VCNL is a 0.5 MOhm node and the output cascodes couple YL's swing into it

* start-up
* XMS2 holds sense low while VCNH is still down, so XMS1 feeds the cascode gate.
* Once the cell runs, VCNH rises above pmos_gate less a threshold and the
* copy XMS3 pulls sense to VDD, which leaves the whole branch without current.
XMS1    startup       sense         VDD           VDD  sg13_hv_pmos w=0.5u l=2u  ng=1 as=0.20p ad=0.20p ps=1.8u pd=1.8u
XRS    startup       nmos_gate     VSS rppd w=0.5u l=100u  ; limits the kick, and senses it
XMS2    sense         pmos_gate     VCNH          VSS  sg13_hv_nmos w=0.5u l=20u ng=1 as=0.20p ad=0.20p ps=1.8u pd=1.8u  ; long, so its leakage at the hot corner stays far below the copy
XMS3    sense         pmos_gate     VDD           VDD  sg13_hv_pmos w=0.5u l=8u  ng=1 as=0.20p ad=0.20p ps=1.8u pd=1.8u  ; about I_P/10 when running

.ends ifband_ptat
